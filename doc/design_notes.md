# wacsf design notes

Each design failure met on the way, with its cause and fix. Figures come from the
schematic (leaf netlists with estimated wire loads) unless a note says otherwise.

## Mirror ratios off by up to 90 %

The first bias block set its ratios with devices of different widths and lengths
(a 0.5 um wide leg against a 2 um wide diode, L = 1 against L = 4). At tt the tail sink
gave 7.9 uA for 6 uA in scan mode and 2.9 uA for 1.5 uA in low-power mode, and the input
buffer sources 6.8 uA for 10 uA. Narrow-width and short-channel effects do not scale.
Every mirror now uses one unit device (W = 2, L = 2) with a multiplier, and each mode
switches whole legs of units, so the ratios hold to a few percent (5.8, 1.5 and 9.9 uA).
The 1/8 legs of the output-buffer lines are two units in series.

## Input follower in weak inversion left no room under H

A wide lvt follower (W = 20, L = 0.5) kept the mode change of BUF near 35 mV but put BUF
only about 0.42 V above the input at tt. H then sat at 0.06 V at ff_hot and -FS, inside the
tail stack. A narrower follower (W = 3, L = 0.5) in moderate inversion lifted the whole
chain by about 0.14 V, which kept H at 0.23 V there in scan mode and 0.17 V in low-power
mode on the schematic core of that time. With the present circuit H sits at 0.29 V and
0.25 V there (`signoff sim ... levels --corner ff_hot`, extracted core, -FS in track).
The cost is that a mode change now moves BUF by about 110 mV and H by about 44 mV at tt,
more than the 40 mV the plan allows. This is listed with the levels.

## Signal-dependent pedestal from the steering device and a large sampler

With M_S at W = 16, L = 0.5 and the hold-side steering device at W = 6, L = 0.5, the held
differential H had 61 dB SFDR against 72 dB while tracking, and the held swing was 3.5 %
larger than the tracked one. At the sampling edge the steering device dumps its channel
charge onto H, and that charge depends on H (about 25 fF of gate). On top, G falls to a
clipped floor whose depth depends on BUF, and the sampler's gate-to-body capacitance
(accumulated, on H) couples that fall onto H. M_S became W = 2, L = 0.15 (lvt) and the
hold-side steering device six units of W = 1, L = 0.5, which brought the held H to 73 dB
at 47 kHz and 72 dB near Nyquist at tt (scratch runs of the H node alone, ideal clocks).

## Well junction model stopped the operating point

The kit's parasitic p-well to deep n-well diode, placed on each hold node, drove every
node to NaN in the operating point, and in a transient it made the function bench crawl
(stopped after 17 minutes). The junction is now a fixed 24 fF estimate in the top level,
and its leakage is left out of the droop figure. A scratch operating point of the kit's
pw2dn model alone (60 um2 with 31 um of perimeter, 85 C, tt and ff) gives about 1.2 pA
at any hold level from 0.16 to 0.81 V. That moves each hold node by about 5 uV over the
4 us hold, and by nearly the same on both halves, against the 0.4 mV droop limit.

## Low-power held samples looked 0.58 % off

The first function post script searched the aperture delay only from 0 to 40 ns. In
low-power mode the hold node lags BUF by about 22 ns (6 uA less tail, 1 pF), so the best
fit lay below zero and the search stopped at its edge, which read as 0.58 % tracking error.
The search now runs from -100 to 100 ns. On the schematic core of that time it found
-30 ns with 0.019 % residual. The function bench now reads -35.5 ns and 0.024 % in
low-power mode, and -9.5 ns and 0.021 % in scan mode (`signoff sim ... function --corner
tt`, extracted core). A pure delay is no error of a track-and-hold, and the residual is
still judged in full.

## Low-power droop was the output buffer still settling

At ss_cold and 85 C the droop bench read 0.43 mV at ±FS in low-power mode, against
0.4 mV. The held nodes moved by only 0.06 mV over the window. The rest was the output
buffer, which at 1/8 of its scan current settled from the sampling pedestal (about 2 % of
the held swing, so 8 mV differential at full scale) with a tail that still ran 0.5 us after
the edge. A longer steering device made it worse (0.46 mV), which ruled out its leakage.
The output buffer's bias lines now drop by 4 rather than 8 in low-power mode (two units in
series, twice over), so the droop reads 0.10, 0.13 and 0.09 mV at tt, ss_cold and ff_hot
(85 C), for 32.3 uW in low-power mode at tt. The loop keeps at least 71.5 degrees.

## Gate drop short of 0.9 V at ff_hot

The first level table read I_S R_G = 0.88 V at ff_hot and -FS in scan mode. The low
resistance corner takes 9 % off R_G, and the tail sink gives a little less current at
the bottom of the range, where its drain sits low. A full-scale multiplexer step during
hold needs 0.4 V on top of the 0.5 V that keeps the sampler off, so R_G went from 166 to
175 um (and the low-power segment from 498 to 525 um, R_L from 996 to 1050 um). The
gate_drop row, which then printed I_S R_G, read 0.93 V at ff_hot and 0.96 to 1.07 V at
tt. It now prints the measured drop (see the note on the gate drop in hold below).

## Mode change moves the levels by more than 40 mV

The plan allows a mode change to move the levels by 40 mV. With the input follower in
moderate inversion (see above) the level table at tt reads 110 mV on BUF, 44 mV on H and
119 mV on OUT at mid-scale, and 107 to 112 mV, 41 to 46 mV and 116 to 122 mV from -FS to
+FS (`signoff sim ... levels --corner tt`, extracted core). The follower, the sampler
and the output device each change their current by a different ratio (3, 4 and 4). Every
row holds in both modes at every corner, and m1_headroom covers the output device, so
nothing fails. The converter sees its input common mode move from 0.93 V to 0.81 V,
which it must tolerate or the buffer must be re-centred. Two more attempts follow below
and in the attempt records, and the shift stays open in signoff/pending.

## Follower density moves each mode's H, and its distortion with it

Switching the input follower in units held BUF, and with it OUT, across a mode change,
but each mode's distortion follows where H sits in that mode. With one W = 1 unit in
low-power mode (three in scan mode) OUT moved by 14, 16 and 9 mV at tt, ss_cold and
ff_hot, but the low-power levels rose by about 0.1 V, and sfdr_lp at ff_hot fell from
74.4 to 62.5 dB, the droop at tt, 85 C from 0.14 to 0.22 mV and the pedestal departure at
ss_cold from 0.059 to 0.249 mV. The old follower with the input common mode raised by
0.105 V gave 65.5 dB, 0.229 mV and 0.316 mV, so the level accounts for most of it and
the unit's lower transconductance for the rest. Units of W = 3 kept low-power mode where
it was and moved scan mode down instead, which cost sfdr_scan 11 dB at ss_cold (55.9 dB)
and 12 dB at ff_hot, and at fs, 1.71 V, 85 C the tail sink left saturation at -FS. The
single W = 3 follower stays. The figures are from `signoff sim` and scratch runs of the
extracted core, and both attempts are recorded in Mode level shift, attempts 2 and 3.

## HLD's edge kicked G through a large hold-side device

The hold-side steering device was six units of W = 1, L = 0.5, and HLD was made by
inverting HLDB. HLDB fell 0.15 to 0.22 ns before HLD rose, so M_S had no tail for a
moment, and HLD's edge lifted G by 68 to 149 mV through the device's overlap. M_S, still
unloaded, followed and charged H by up to 11 mV per side, with a square-law part. The
hold-side device is now one W = 0.42, L = 0.15 device, which is enough for 6 uA and lifts G
by about 5 mV (tt, +FS). HLD and HLDB now come from equal final stages driven from hld_n,
HLD through one more stage whose slow NMOS (L = 0.5) keeps the break first, and dummy
gates in the phase generator give both the same load. The phase bench reads a break of
0.047 to 0.21 ns (1 % of the tail current, ±FS, both modes) and a TRK to HLD gap of 3.0 to
4.4 ns over the three corners. With the old L network still in place the pedestal bench
read a departure of 0.088 mV at tt, 0.067 mV at ss_cold and 0.047 mV at ff_hot
(`signoff sim ... pedestal`, schematic core). The device was later doubled to
W = 0.84 um for the pedestal on the extracted core (below).

## A replica the size of the sampler was one overlap too large

M_C has both overlaps on H while M_S has one, so an equal device shows 1.3 to 1.5 times the
sampler's gate-to-H capacitance. An AC run of the two devices alone at tt (H at 0.5 V,
gate 0.8 V to 0 V below H) gave 1.36 fF for M_S and 1.85 fF for an equal M_C at the hold
bias of -0.5 V. M_C is now W = 1.5 um, which matches within 2 % there and within 9 %
from -0.8 to 0 V.

## A full copy of G's network for L cost 20 dB of SFDR

To match L's time constant and clipping to G's in both modes, L was first built as an
exact copy of G's hold network: R_L switched with MODE like R_G, a 24-unit sink on a
mode-scaled VBNL, I_L = I_S, and the input buffers raised to 15 and 4.5 uA. The slopes of
G and L in hold then agreed within 0.013 (levels, tt), but L sits on its sink's floor over
most of the range, so in track its current, drawn from BUF, changed with the signal by
several microamperes. sfdr_scan fell to 59.6 dB at tt and 56.2 dB at ff_hot, and the scan
power rose to 105 uW. L is back to 1 uA through 1050 um of R_L, and its sink runs at the
tail sink's density in both modes instead, with four units on a mode-scaled copy of VBNS in
scan mode and twelve more switched in for low-power mode. sfdr_scan reads 66.0 dB at tt
again with the core extracted. The cost is that R_L C_L stays about five times R_G C_G
in scan mode, and the slopes differ by up to 0.05 (levels, tt: G 0.243 and 0.637, L 0.291
and 0.661 in scan mode).

## Core devices can't be probed after extraction

The phase and levels benches read the steering and tail currents as @m vectors of the
core's devices. With the core extracted, the devices are renumbered, and the runs stopped
with "no such device". Both benches now drive lone copies of those devices from the
core's own node voltages (the internal nets tp and tn keep their names) and read the
copies' channel currents.

## T wiring coupled onto H in the drawn core

In hold, T follows G through the hold-side steering device, so wiring capacitance from T
to its own H acts as direct feed-through that no replica cancels. The first extraction had
0.63 fF from TP to HP and 0.36 fF from TN to HN, from the track-side devices' strips and
the steering tracks. The extracted core read -70.3 dB (scan) and -77.7 dB (low power) at
tt in core_feedthrough, against -78.3 and -89.6 dB for the schematic core at the same
nodes, and -76.7 and -88.2 dB with those capacitors removed from the extracted netlist.
Every corner still met -50 dB.

## Well junction in the extraction

Magic extracts no pw2dn diode, so the operating point is no longer at risk. It carries the
p-well to deep n-well junction as a fixed 0.12 fF/um2, about 7 fF for each 60 um2 sampler
well. The kit's junction model gives roughly 24 fF at this bias, so the top level adds the
other 17 fF to each hold node.

## The multiplexer step moved the output before the droop window

The droop bench stepped the input to the opposite full scale 20 ns after the sampling
edge, but droop_mux read the held output only from 0.5 us after the edge. The held output
moves by up to 0.27 mV (tt, 85 C, schematic) in the first 0.2 us after the step, so the
figure read 0.026 mV. Each step run is now compared with the same run without the step, at
the same 5 ns instants, from the step to the end of the 4 us hold of low-power mode. Both runs are the
same deck up to the step, so an earlier start reads the same figure.

## Gate drop in hold is smaller than I_S R_G

The gate_drop row took I_S R_G from the track current (0.93 to 1.12 V). Near -FS, G
clips at its tail stack's floor in hold, so the real drop BUF - G is smaller. The droop
bench now reads BUF - G at the end of hold in both halves, with -FS, 0 and +FS held and
both full-scale steps, in both modes, and the sampler's worst Vgs - Vth from the step to
the end of hold, with Vth from a lone device at the same drain voltage (ngspice keeps the
operating-point [vth] through a transient). The drop can't exceed BUF itself, and BUF in
hold at -FS is 0.73 V in low-power mode at tt (levels), so the row's 0.9 V is out of reach
there whatever R_G is. Raising R_G and R_L by 30 % in a scratch copy moved the least drop
at tt from about 0.70 to 0.72 V. M_S stays at least 0.38 V below its threshold with the
step (droop, ff_hot, 85 C).

## Held values moved with the simulator's tolerance

At reltol = 1e-4 acq_scan read 0.029 mV, which was the simulator and not the circuit,
because reltol = 1e-5 gives 0.0006 mV. droop, acq_scan, acq_lp, pedestal and phase now run
at reltol = 1e-5, with abstol, vntol, the step limit and the method left as they were.
Against reltol = 1e-6 at tt every figure agrees within 1 uV (droop 0.08404 and 0.08406 mV,
droop_mux 0.27144 and 0.27152 mV, acq_scan 0.00063 and 0.00005 mV, acq_lp 0.00023 and
0.00004 mV, schematic core). The pedestal departure reads 0.0152 mV at reltol = 1e-6 and
the same within 0.01 mV at 1e-5 (tt, extracted core). A droop run takes 103 s instead of
71 s, and acq_scan 31 s instead of 21 s.

## A floating source node slowed acquisition

L's sink first had its twelve low-power units switched at their sources. In scan mode the
switch is off, so the units' common source floated, and through their channels it followed
the L sink's drain with a long time constant. The L current, and with it BUF, kept a memory
of the previous level, and acq_scan read 0.14 mV at tt and 0.35 mV at ss_cold (against
0.4 mV) where it had read microvolts. The switch now sits on the drain side, with the units'
sources on VSS, and acq_scan reads 0.00002 mV at tt (schematic core), while sfdr_scan went
from 66.0 to 69.0 dB at tt (extracted core).

## Extracted core missed the pedestal row

With the core extracted, pedestal_departure read 0.30 mV in scan mode and 0.11 mV in
low-power mode at ss_cold, against 0.053 mV on the schematic core. At the sampling edge
both tail nodes fall by a level-dependent amount, and the tail sink rows ran tp and tn
side by side 1 um apart over the whole array, which gave 17 fF between them. Scratch runs
of the extracted netlist showed that this coupling was the main cause (0.15 mV without
it), while the tail to hold couplings and the imbalance between the halves hardly
mattered. Three drawings were tried, each checked by `signoff sim ... pedestal --corner
ss_cold` on the extracted core:

| Drawing | tp to tn | Departure, scan / low power |
|---|---|---|
| tp and tn side by side along the sink rows | 17.0 fF | 0.305 / 0.112 mV |
| VSS shields between the tail tracks and between tail and gate tracks | 4.5 fF | 0.234 / 0.075 mV |
| one tail track above and one below each sink row, swapped from row to row | 0.8 fF | 0.173 / 0.064 mV |

The last one is kept. It reads 0.015 mV at tt and 0.003 mV at ff_hot, but the ss_cold
row is still missed. The tail nodes still carry about 38 fF to VSS and 0.6 to 0.85 fF to
each G, and the track-side devices' own drain and source strips put 0.36 to 0.63 fF
between T and H.

Scratch runs then showed that the rest followed the tail nodes' wiring capacitance, about
0.066 mV plus 0.0025 mV per fF, and not any coupling onto H. When HLD rises, the
hold-side device joins G, still about 0.68 V above H, to T, and T's 47 fF of wiring takes
its charge from G through that device while the sampler keeps charging H. At ss_cold the
device's overdrive falls to about 0.4 V at the top of the range, so the delay depends on
the level. The hold-side device is now W = 0.84 um (0.190, 0.071 and 0.038 mV at 0.42,
0.84 and 1.68 um in scratch runs). The pedestal bench reads 0.069 and 0.007 mV (scan,
low power) at ss_cold, 0.032 mV at tt and 0.007 mV at ff_hot, and the phase break stays
at least 0.048 ns (`signoff sim`, extracted core). The tries are recorded in
pedestal_departure, attempts 1 to 6.

## The replica also has to cover T

In hold, T follows G through the hold-side steering device, so the 0.36 to 0.63 fF
between T and its own H in the drawn core add to the sampler's own coupling, and nothing
cancelled them. feedthrough read -72.1 dB at ss_cold on the extracted core against
-81 dB on the schematic. M_C is now W = 2.0 um, which covers about 0.5 fF more, and the
same run reads -79.2 dB at ss_cold and -85.1 dB at ff_hot in scan mode
(`signoff sim ... feedthrough`, extracted core, before the final run).

## droop_mux on the extracted core

droop_mux read 0.61 mV at ff_hot, 85 C on the extracted core against 0.31 mV on the
schematic core. In hold, G and L sit near their tail stack's floor, so after a
full-scale step they settle only 37 mV apart, and the replica cancels that. But G is still
falling when the step comes 20 ns after the edge, and for the first microsecond G and T of
each half differ from the no-step run by up to 0.2 V while L moves by 0.04 V. G reaches
its own H through the sampler's gate wiring (0.42 fF) and T through the track-side
device's strips and the H track (0.36 to 0.63 fF), and the replica can't cancel either
while L stands still. Each H now has met4 fingers over the other half's tail and gate
tracks, sized from the extraction so that both halves' G and T reach it equally, and the
coupling cancels in the difference. droop_mux reads 0.32, 0.24 and 0.22 mV at ff_hot, tt
and ss_cold (`signoff sim ... droop`, extracted core). The wiring used to offset the
replica's excess over the sampler, so feedthrough now reads -67.8 dB at tt and -64.8 dB at
ss_cold in scan mode, and a replica of 1.5 um would give -72.7 dB at tt but 0.346 mV of
droop_mux (scratch reruns). The replica stays at 2.0 um. The rest of droop_mux, about
0.3 mV at ff_hot, is in the schematic too and grows over the hold, like the sampler's
leakage at 85 C after G's 37 mV step. The tries are recorded in droop_mux, attempts 1
to 5.

## The level chain bottoms out at fs and 85 C

The kit's fs corner pairs a slow NMOS with a fast PMOS, so the input follower's Vsg
falls while the sampler's Vgs rises. At fs, 1.71 V, 85 C and -FS (make crossings) H sits
at 0.05 to 0.09 V and the output buffer's fold node X rises with the slow NMOS, so M1 has
-0.058 V of Vsd - Vdsat against the 0.05 V of m1_headroom. A scratch run of the SFDR
benches there read 34.5 dB in scan mode and 29.1 dB in low-power mode. The output
buffer's loop still keeps 63 degrees at H = 0.05 V.

For M1 to keep 0.05 V of margin at the crossing, H must reach about 0.20 V at -FS, which
is 0.11 V higher in scan mode and 0.15 V higher in low-power mode. The tail sink alone
would need only 35 and 55 mV. At sf, 1.71 V, -20 C and +FS, BUF is only 0.263 V under
VDD, so with BUF held 0.2 V under VDD the chain can rise by 63 mV. A narrower input
follower lifts scan mode at sf more than it lifts low-power mode at fs, so no single
sizing of the chain fits both ends. X can come down by about 60 mV at the crossing, but
not at sf or ff_hot, where the output buffer's sink has 37 and 44 mV of margin. Three
attempts are recorded in crossing_fs_hot, attempts 1 to 3: a narrower input follower
(-0.043 V, 31.4 dB of sfdr_lp), a narrower M1 (-0.046 V) and a PMOS diode in the fold
bias (the output buffer lost its operating point). None mended the crossing, and it
stays open.

## A boost for the input followers where the PMOS is fast

The chain's offset H - IN is the input follower's Vsg less the sampler's Vgs. Lone devices
at the scan-mode currents (follower 10 uA, sampler 5.5 uA, scratch operating points) put
it at +0.014 V at tt and 25 C, -0.22 V at fs and 85 C, -0.15 V at fs and -20 C and
+0.24 V at sf and -20 C. So the two skews pull the chain apart by 0.46 V, and only the
fs end needs more current. The reference current stays the followers' floor at every
corner, because a follower pinned to an NMOS Vgs starves at ss and sf.

The bias block now senses the offset with two small copies. MBN is an lvt NMOS at about
the sampler's low-power density with its body on its source, and MBP an lvt PMOS
(W = 0.42, L = 1) whose Vsg is MBN's Vgs. MBP's current rises steeply where a fast PMOS
meets a slow NMOS: 0.33 uA at tt and 25 C, 0.50 uA at tt and 85 C, 0.69 uA at ff and
85 C, 0.11 uA or less at ss and sf and -20 C, but 2.1 uA at fs and 85 C and 1.8 uA at
fs and -20 C (scratch operating points at 1.71 V, 1.89 V for ff). Three reference units
(0.75 uA) take it all at every corner but fs. The excess flows in a diode and is copied
1.5 times into the VBPI diode, so each follower gets eight times that on top of its
reference current in either mode. The addition is the same in both modes, which suits
the fs corner, where low-power mode needs about 3.4 times its current and scan mode
about 2.1 times. Every branch hangs from the reference mirror and none feeds back, so
there is no loop to compensate and no second operating point to start from. A first cut
with L = 0.5 and a 1.5 uA threshold worked as well but drew 1.1 uA at tt (2.7 uW), and
L = 1 also widened the ratio between fs and tt from 4.4 to 6.4.

| Corner (levels, extracted core) | Boost into VBPI | H at -FS, scan / low power | M1 margin | VDD - BUF at +FS |
|---|---|---|---|---|
| tt | 0.5 pA | 0.311 / 0.270 V | 0.364 V | 0.550 V |
| ss_cold | 4 fA | 0.354 / 0.316 V | 0.519 V | 0.310 V |
| ff_hot | 6 nA | 0.295 / 0.254 V | 0.225 V | 0.807 V |
| fs, 1.71 V, 85 C | 2.04 uA | 0.264 / 0.281 V (0.089 / 0.049 V before) | 0.116 V (-0.058 V before) | 0.485 V |
| fs, 1.71 V, -20 C | 1.51 uA | 0.266 / 0.269 V | 0.236 V | 0.409 V |
| sf, 1.71 V, -20 C | 17 fA | 0.519 / 0.481 V | 0.796 V | 0.263 V |

At fs, 1.71 V, 85 C sfdr_scan now reads 60.4 dB and sfdr_lp 63.3 dB, where a scratch run
read 34.5 and 29.1 dB before. The sf end is untouched (68.3 and 76.5 dB). tt, 85 C,
ss, 85 C, ff, -20 C and sf, 85 C keep M1 at 0.26 V or more with no boost to speak of.
Power at tt is 88.2 and 32.1 uW, against 87.1 and 30.9 uW, which the two copies draw.
The figures come from `signoff run signoff/wacsf_skew.toml` and `signoff sim` of levels and
power on commit 87e558f, before L got its own follower. The mode shift at tt is what it
was, because the boost is off there.

## A static model missed the SFDR at the corners

The first model took its cubic from the held levels of a staircase and its pedestal as a
line. At tt it read 69.0 dB of SFDR on the 64-point record against 68.4 dB on the
transistors, but at ss_cold it read 74.8 dB against 67.2 dB and at ff_hot 88.9 dB against
74.8 dB (model bench, extracted core). The transistors' third harmonic near Nyquist is
larger than the static curve gives, because the delay of the held samples moves with the
level. A fit of the record's own residual to slope times a quadratic delay left 23 to
26 uV rms, against 0.2 to 0.3 mV before. The model now takes a cubic pedestal and a time
constant quadratic in the level, fitted from 24 held samples of a full-scale sine at 0.31
of the sampling rate, so the record it is judged on is not the one it is fitted to. The
model bench then read 1.44, 0.74 and 1.15 dB of difference at tt, ss_cold and ff_hot
(`signoff sim signoff/wacsf.toml model`, extracted core).

## Output buffer loop at the top of the hold range

The stability bench opened the output buffer's loop at H from 0.15 to 0.7 V, but at +FS
in scan mode H reaches 0.72 V at ss_cold (`make levels`) and 0.88 V at sf, 1.71 V, -20 C
(levels in the sf_cold configuration of `make crossings`). The bench now runs to 0.9 V.
The margins below are from `signoff sim signoff/wacsf.toml stability` at each corner
(output buffer and bias block as schematics), in degrees, the same for both halves:

| H | tt, scan | tt, low power | ss_cold, scan | ss_cold, low power | ff_hot, scan | ff_hot, low power |
|---|---|---|---|---|---|---|
| 0.15 V | 71.0 | 75.0 | 71.2 | 73.8 | 71.8 | 76.7 |
| 0.20 V | 71.2 | 75.2 | 71.4 | 74.0 | 72.0 | 77.0 |
| 0.30 V | 71.6 | 75.7 | 71.7 | 74.4 | 72.3 | 77.3 |
| 0.50 V | 72.3 | 76.5 | 72.5 | 75.3 | 72.8 | 78.0 |
| 0.70 V | 73.0 | 77.4 | 73.5 | 76.2 | 73.3 | 78.6 |
| 0.80 V | 73.4 | 77.9 | 74.6 | 76.8 | 73.6 | 79.0 |
| 0.90 V | 74.0 | 78.4 | 79.9 | 77.7 | 73.8 | 79.3 |

The margin only grows toward the top. Note that the jump at 0.9 V in scan mode is the
loop losing gain and not a better loop. A scratch copy of the deck that also printed
the DC loop gain read 16.6 at 0.8 V and 11.4 at 0.9 V at ss_cold, and at sf, 1.71 V,
-20 C it read 13.4 and 4.5 while the margin went from 75.5 to 94.1 degrees. There OUT
sits 0.18 V under VDD at +FS in track, which leaves little room for the output's current
source from VDD. The bench judges the margin and checks only that the loop gain exceeds
one, so it can't see this.
## The SFDR records moved with the simulator's tolerance

sfdr_scan and sfdr_lp ran at reltol = 1e-4. The third harmonic of a -6 dBFS record in
scan mode then read -74.9 dBc at tt, against -78.0 dBc at 1e-6, and sfdr_lp lost 0.9 dB
at full scale. At 1e-4 ngspice accepts an error of about 1e-4 of each node's voltage,
some 50 to 100 uV on these nodes, while the third harmonic of a -6 dBFS record is about
22 uV. The SFDR decks, and with them the model bench's transistor record, now run at
reltol = 1e-6, which is the first tolerance where every figure moves by less than 0.2 dB
when it is made ten times smaller. The table gives SFDR and the second harmonic (the
third harmonic is the largest spur in every run, so it equals minus the SFDR). Each run
is `signoff sim` of a scratch configuration with copies of the decks at tt, extracted
core, and the low-power rows step at 40 ns as the deck now does.

| Record | reltol = 1e-4 | 1e-5 | 1e-6 | 1e-7 |
|---|---|---|---|---|
| Scan mode, full scale | 68.14 dB, -88.2 dBc | 68.09 dB, -88.8 dBc | 68.00 dB, -88.8 dBc | 67.98 dB, -88.8 dBc |
| Low-power mode, full scale | 67.14 dB, -94.0 dBc (5 ns step) | 68.07 dB, -94.2 dBc | 68.16 dB, -94.1 dBc | 68.16 dB, -94.1 dBc |
| Scan mode, -6 dBFS | 74.85 dB, -95.0 dBc | 78.30 dB, -93.8 dBc | 78.00 dB, -93.8 dBc | 77.97 dB, -93.8 dBc |

At 1e-5 the -6 dBFS record still moved by 0.30 dB, so 1e-5 was not enough. sfdr_scan
now takes 190 s at tt instead of 64 s. The model bench's transistor record reads
67.995 dB at tt instead of 68.143 dB, so sfdr_delta_db goes from 1.34 to 1.19 dB
(`signoff sim signoff/wacsf.toml model --corner tt`, extracted core), and the bench takes
381 s instead of 255 s.

## Bench run times

The SFDR decks' tighter tolerance made sfdr_scan about three times slower, so two benches
were shortened where their figures don't move. The times are user plus system CPU of
`signoff sim signoff/wacsf.toml BENCH --corner CORNER -j 1 --samples 0` (extracted core).

sfdr_lp stepped at 5 ns, the scan record's step, for a record eight times as long. It
now steps at period/200 like sfdr_scan, which is 40 ns in low-power mode. At reltol =
1e-6 and ss_cold, the row's worst corner, the 5 ns and 40 ns steps read 65.657 and
65.654 dB and took 295 and 160 s, and at reltol = 1e-5 and tt they read 68.079 and
68.069 dB. With both changes sfdr_lp takes 189, 160 and 164 s at tt, ss_cold and
ff_hot, against 186, 162 and 183 s before.

levels ran each case twice from the operating point, once to the end of hold and once
to the end of track. It now runs once to the end of track and reads the hold levels
at the end of hold from the same run. m1_margin_v and buf_room_v are unchanged to the
last printed digit at tt, ss_cold and ff_hot, the hold levels move by at most 2 uV, and
the run takes 43, 31 and 37 s instead of 65, 65 and 66 s.

Longer steps were also tried in function and droop. A 20 ns step limit under the 5 ns
print step broke the function bench's held samples (a tracking error of 63 %) and ended
the droop bench's low-power waveforms at 12 us of 28 us without an error, so a step
limit is only ever changed together with the print step. With both at 20 ns, function
read 0.0266 % at tt and 0.0285 % at ss_cold against 0.0263 % and 0.0292 %, but single
held samples moved by up to 0.067 mV, and it kept 5 ns at first. A run ten times tighter
later showed that move to be the error of reltol = 1e-4 itself (below).

About half of CI's CPU time then went to the 64-point SFDR records (sfdr_scan, sfdr_lp,
their skew runs and the model bench's record), and those could not be made cheaper. Of
the roughly 1000 time points in a scan-mode period, about 800 fall in the 5 ns after the
two clock edges, where the phase block switches at steps of 4 to 6 ps, so the step limit
does not bind. On a 10-period copy of sfdr_scan at tt (ngspice alone), the held samples
lie within 0.8 uV of reltol = 1e-7. Every cheaper setting we tried moved them further or
saved nothing:

| Setting, reltol = 1e-6 | Held samples against reltol = 1e-7 | CPU, 10 periods |
|---|---|---|
| As the deck runs (period/200, trapezoidal) | 0.80 uV | 16.4 s |
| KLU | 0.71 uV | 15.3 s |
| Step limit period/50, period/100 or period/400 | 2.27, 0.96 uV, not read | 19.8, 21.8, 19.4 s |
| Gear integration | 1.54 uV | 24.7 s |
| trtol = 20 | 1.72 uV | 18.7 s (22 % fewer iterations) |
| chgtol = 1e-13 or 1e-12 | 6.3, 18.3 uV | 16.3, 8.6 s |
| Device bypass | 2.58 uV | 15.2 s |

The CPU times of these short runs scatter by about 20 % with the load that other runs
put on the machine, so the iteration counts in the run logs were read beside them. KLU
would save about 6 %, too little to repeat the record's checks for, and the SFDR decks
and the model bench's record keep their settings.

Five other decks now take longer steps where their figures don't move. Each was held to
a run at a reltol ten times smaller, as its own note asks, at tt, ss_cold and ff_hot
(scratch configurations with copies of the decks, extracted core, `signoff sim ... -j 1
--samples 0` under load). A step limit only changes together with its print step, except
in phase, which reads the raw points.

| Deck | Change | Against the tighter run (tt, ss_cold, ff_hot) | CPU before | CPU now |
|---|---|---|---|---|
| function | 5 to 20 ns | largest move of a held sample from reltol = 1e-5: 0.050, 0.116, 0.038 mV before, 0.054, 0.116, 0.041 mV now | 49.4, 46.9, 53.1 s | 28.5, 26.0, 31.5 s |
| phase | step limit 0.2 to 5 ns, print step kept | gap and break within 11, 5, 5 ps of reltol = 1e-6 before, 6, 11, 7 ps now | 47.8, 47.7, 40.3 s | 7.1, 8.2, 6.0 s |
| acq_lp (acq_scan keeps 5 ns) | 5 ns to period/200, 40 ns | acq_error_mv 0.043, 0.531, 0.078 uV before, 0.098, 0.120, 0.0003 uV now, against 0.048, 0.020, 0.009 uV at reltol = 1e-6 | 60.5, 51.6, 58.5 s | 29.1, 20.9, 26.7 s |
| feedthrough | 5 to 20 ns | within 0.000, 0.000, 0.001 dB of reltol = 1e-5 before, 0.001, 0.005, 0.005 dB now | 22.2, 19.4, 18.4 s | 10.9, 8.4, 8.3 s |
| pedestal, low-power runs | 5 to 20 ns | low-power departure within 2.1, 0.35, 0.21 uV of reltol = 1e-6 before, 2.1, 2.5, 0.23 uV now (the note holds it to 0.01 mV) | 69.9, 87.7, 78.2 s | 57.9, 57.0, 67.1 s |

In function the 20 ns step itself costs nothing: at reltol = 1e-5 it moves the held
samples by at most 2 uV against 5 ns (tt). The move that kept function at 5 ns is the
error of reltol = 1e-4, which the 5 ns deck has too. The tracking error reads 0.0105 and
0.0085 % at tt against 0.0106 and 0.0078 % before (scan and low power). With the bypass
fault planted, feedthrough still reads -20.3 dB at tt. droop was tried at 10 ns as well.
It stayed within 0.2 uV of reltol = 1e-6 at tt, but droop_mux's smaller step case read
0.18405 mV against 0.18607 mV at ss_cold, 2.0 uV off, so droop keeps 5 ns. acq_scan keeps
its literal 5 ns, and each acq deck now gives its own .tran. Written as period/200, the
same step differs in its last bit, and that alone moved acq_scan from 0.88 to 1.63 uV at
ss_cold, against 0.27 uV at reltol = 1e-6. acq_scan reads 0.00086347 mV at tt as before.
Two more were tried and dropped. At 40 ns function's scan gain moved from 0.8819 to 0.8788 at tt
and its tracking error reached 0.043 % at ff_hot, for no less CPU. The model bench's
staircase deck written as raw points with a period/50 step limit took 28 % fewer
iterations, but its full-scale step then left fewer than three points between 2 % and
0.2 % for the time constant, and the bench stopped.

A CI run has function 13 times (with its mismatch samples), feedthrough 16 times (with
its mismatch samples and the bypass fault), acq_lp 5 times (with the skews), and phase
and pedestal 3 times each, so at these times it saves about 770 s of CPU, if the skews'
acq_lp runs save as much as the locked corners'. The model bench's own changes (see the
model's harmonics below) add no transistor run, and it took 285, 336 and 296 s of CPU at
tt, ss_cold and ff_hot. The tail-bias fault reruns the model bench at tt alone, not at
every corner.

## L's current moved the signal follower's in track

R_L hung from BUF, so in track the signal follower also carried L's current, and L sits
only 0.04 to 0.10 V above its sink's floor at -FS. The sink leaves saturation there, and
L's current moved with the signal: 0.77, 0.88 and 0.91 uA at -FS, 0 and +FS in scan mode
and 0.69, 0.85 and 0.93 uA in low-power mode, so the follower's own current went from
9.14 to 8.93 uA and from 3.39 to 3.12 uA (the levels bench's lone copies of R_L and MFP,
run on the unchanged circuit, tt). Each input buffer now has a second follower for L
alone: MLFP and MLFN, copies of MFP (pfet_01v8_lvt, W = 3, L = 0.5, body on its source)
on the same input, each on 16 units of the VBPI line (4 uA in scan mode, 1.6 uA in
low-power mode). R_L hangs from its output, the new ports RBUFP and RBUFN of wacsf_inbuf
and wacsf_gate. The signal follower keeps its 40 units.

The first sizing, W = 1, put RBUF 0.03 to 0.04 V under BUF in track in scan mode, and
feedthrough read -63.3 dB in scan mode at tt against -67.8 dB before. BUF drops by 0.07
to 0.09 V at the sampling edge in scan mode, when I_S moves onto R_G, but RBUF's current
does not change, so L sat higher in hold than before and the replica covered more. L
matters only in hold, so MLFP is sized for the hold level instead: at W = 1.5, 2 and 3
scan mode read -65.8, -67.5 and -70.2 dB (scratch reruns of the feedthrough deck with
the sizes edited). With W = 3, RBUF sits 0.04 to 0.05 V under BUF's hold level in scan
mode and 0.09 to 0.10 V under it in low-power mode, because L's 0.6 to 0.9 uA is a
larger part of 1.6 uA than of 4 uA. No sizing on the VBPI line fits both modes. L's
hold slopes fall below G's (0.20 and 0.65 against 0.27 and 0.69 in scan mode, 0.09 and
0.24 against 0.13 and 0.48 in low-power mode), and because the replica covers more than
the sampler's coupling, feed-through improves.

In track the signal follower now carries 9.92, 9.88 and 9.84 uA at -FS, 0 and +FS in scan
mode and 4.08, 4.06 and 4.04 uA in low-power mode. L draws 0.68, 0.83 and 0.90 uA and
0.61, 0.77 and 0.90 uA from RBUF (levels, tt). The held output's third harmonic went from
-68.1 to -83.7 dBc in scan mode and from -67.1 to -78.6 dBc in low-power mode, and it is
still the largest spur (sfdr_scan 83.7 dB, sfdr_lp 78.6 dB; the harmonics are read from
sfdr.txt at the post script's 64 instants). At reltol = 1e-5 a scratch rerun of the
sfdr_scan deck reads -85.9 dBc. feedthrough reads -70.2 and -90.9 dB at tt (scan, low
power) against -67.8 and -73.9 dB, and -65.4 and -78.4 dB at ss_cold. The pedestal
departure at tt went from 0.032 to 0.014 mV and acq_scan from 0.0033 to 0.0008 mV. The
follower's extra current lifts BUF, H and OUT by 10 to 13 mV in scan mode and 16 to
25 mV in low-power mode at tt. BUF's least room under VDD at +FS goes from 0.55 to
0.54 V at tt and from 0.31 to 0.30 V at ss_cold, and M1's least margin at ff_hot goes
from 0.224 to 0.238 V. The power reads 101.3 uW in scan mode and 36.8 uW in low-power mode
at tt, against 87.1 and 30.9 uW. Every figure is from `signoff sim signoff/wacsf.toml` at
tt, unless a corner is named, with the core extracted, before and after the change.

With this change alone, droop_mux read 0.446 mV at ff_hot and 85 C against its 0.4 mV
(droop, extracted core), where the unchanged circuit read 0.319 mV. The step case holds
-FS and then steps the input to +FS, so G and L of the half that rises must rise alike
for the two replicas to cancel the step on the other half's H. In low-power mode RBUF sat
0.09 V under BUF's hold level, so L stayed nearer its sink's floor and rose less than G.
Scratch reruns of the droop deck at ff_hot, 85 C, with the netlists edited, tried both
followers and L's sink:

| Change | droop_mux | feedthrough at tt, scan / low power |
|---|---|---|
| as above (signal follower 40 units, MLFP W = 3 on 16 units, L's sink 4 + 12 units) | 0.446 mV | -70.2 / -90.9 dB |
| signal follower on 32, 28 or 24 units | 0.407, 0.415, 0.425 mV | -65.9 dB (28 units) |
| MLFP on 24 units, signal follower on 32 | 0.375 mV | -64.0 / -76.0 dB |
| MLFP W = 1 on 24 units, signal follower on 32 | 0.330 mV | -59.4 / -68.5 dB |
| L's sink 4 + 10 units | 0.363 mV | -70.2 / -68.2 dB |
| L's sink 4 + 9 units | 0.260 mV | -70.2 / -63.2 dB |
| L's sink 4 + 8 units | 0.088 mV | -70.2 / -60.1 dB |
| L's sink 4 + 6 units | 0.466 mV | -70.2 / -57.2 dB |

Fewer low-power units in L's sink lower I_L in low-power mode alone, so L rises against
its follower there and scan mode is left as it was. The sign of the residual turns
between 8 and 6 units. We kept ten units, which leaves droop_mux 10 % under its limit and
the low-power feed-through near where it was before L got its own follower. With them,
droop_mux reads 0.363, 0.247 and 0.214 mV at ff_hot, tt and ss_cold (85 C), and
feedthrough -65.4 and -64.4 dB at ss_cold and -77.2 and -76.7 dB at ff_hot (scratch runs
of the droop and feedthrough decks on the same netlists). A follower whose density tracks
the signal follower's in hold in both modes (a VBNL sink on RBUF) was tried too, but its
own current became a small difference of two larger ones and RBUF lost gain.

## The model overstated the third harmonic once L's knee was gone

With L on its own follower the transistors' sfdr_scan record at tt read 85.3 dB, but the
model read 79.0 dB and model_agreement failed at 6.2 dB (`signoff run
signoff/wacsf.toml` on the circuit of commit 8ded02c, extracted core). The model's cubic
came from the staircase alone, and the static curve's third-order term (-0.00226 in scan
mode) predicts about -79.7 dBc of third harmonic. The held samples of a moving input
carry almost none of it, so something at speed cancels the static curvature, and the
delay fit had no term for an in-phase cubic. The fit of the 24 held samples at 0.31 of
the sampling rate now takes a cubic as well, and the model adds it to the pedestal's
cubic. In scan mode at tt that term is +0.00223, which nearly cancels the static one,
and in low-power mode +0.00059. The model then reads 85.9 dB against 85.3 dB at tt, and
1.5 and 0.1 dB off at ss_cold and ff_hot (`signoff sim signoff/wacsf.toml model` on
commit 9b58315). The record the model is judged on is still not the one it is fitted to.
With the tail-bias fault planted, the same fit reads 48.5 dB against 36.6 dB on the
transistors, and the model's SNDR falls to 48.1 dB, so the fault now fails
sndr_model_scan as well as model_agreement.

## The levels bench read one half through lone copies

The levels bench read M1, the output sink and BUF of the P half alone, so under mismatch
the N half's worst case (M1N at +FS, BUFN at -FS) was never seen. Its currents came from
lone copies of the tail sink, the boost device, R_L and the signal follower, driven from
circuit nodes by behavioural sources, and in a mismatch sample each copy draws its own
mismatch. At fs_skew with ten mismatch samples the circuit's own boost into VBPI spans
1.73 to 2.56 uA, which no copy follows, and in sample 5 the N half's M1 keeps 0.090 V
where the P half keeps 0.127 V.

The bench now runs its own copy of the top level (benches/levels_top.spice) with 0 V
sources on the nets between leaves, and prints every figure for both halves under the
same name, so each row judges the worse half. `make levels` checks that the copy, with
each source's leaf pin joined back to its net, reads as spice/wacsf.spice.

| Current | Read from |
|---|---|
| L's, in track | 0 V source on RBUFP and RBUFN, the only load of L's follower |
| Tail, in hold | 0 V source on GP and GN |
| Tail, in track | 0 V source on the core's VDD pin, both samplers together |
| Signal followers | saved [id] of MFP and MFN, checked against the input buffer's VSS pin |
| Boost, its sensor and the reference | saved [id] of MBO, MBP and MN0, with the VBPI diode checked against its legs |

Two things were found on the way. An unsaved @m...[id] keeps its operating-point value
through a transient: MFP read 5.614 uA at the end of a scan-mode track, its value in
hold at t = 0, where the saved vector reads 9.904 uA (tt, -FS, extracted core). Unsaved
[vds] and [vdsat] do give the last point (the same run), so M1's margin was read right.
Every current is now taken from a saved vector, and each run fails with an error if the
four followers' saved currents differ from the input buffer's VSS current by more than
0.1 % (they agree within 1e-6 at the five corners below). The 0 V sources also carry
each step's charge, so at reltol = 1e-4 the input buffer's VSS current moved by up to 36
nA from one step to the next at the end of track, against 0.1 nA in the saved [id].
Branch currents are therefore averaged over the last 100 ns of hold and of track.

The two samplers' drains share the core's VDD pin, so no net between leaves carries one
half's tail in track. I_S_trk is the mean of the two halves, and dV takes it. At ±FS the
halves' tails differ by about 5 % (5.49 and 5.79 uA at tt in scan mode, from the old
copies), so dV now reads up to 3.8 % away from the P half's own figure there. BUF_hld -
G_hld is the drop itself.

MBT, the boost's threshold, sits in triode while the boost is off and then carries
exactly the sensor's current. The threshold is taken as three quarters of the reference
diode MN0, whose drain sits near MBT's at the onset. A DC sweep of the bias block alone
at ff, 1.89 V shows MBT levelling off at 0.73 to 0.745 uA from 95 to 160 C, where three
quarters of MN0 read 0.750 uA and three times MBK (its drain at 1.2 V) 0.83 uA. The
boost into VBPI is 1.5 nA at 80 C, 6.8 nA at 85 C and 59 nA at 100 C there. Note that
MN0 carries the reference exactly, so the printed threshold does not follow MBT's own
mismatch.

ngspice gives 0 for an average whose window lies outside the run, with no error, so the
bench checks its windows. Copies of the deck with the hold instant past the end of the
run, with either window outside it, and with one follower left out of the check each
ended in an ngspice error, and signoff voided the run.

| Corner (levels, extracted core) | M1 margin, P / N | Sink margin | VDD - BUF, P at +FS / N at -FS | Boost | Sensor / threshold |
|---|---|---|---|---|---|
| tt | 0.380 / 0.380 V | 0.148 V | 0.537 / 0.537 V | 0.5 pA | 0.366 / 0.750 uA |
| ss_cold | 0.535 / 0.535 V | 0.235 V | 0.300 / 0.300 V | 4 fA | 0.124 / 0.750 uA |
| ff_hot | 0.239 / 0.239 V | 0.043 V | 0.792 / 0.792 V | 6.0 nA | 0.728 / 0.750 uA |
| fs, 1.71 V, 85 C | 0.122 / 0.122 V | 0.108 V | 0.477 / 0.477 V | 2.04 uA | 2.10 / 0.750 uA |
| sf, 1.71 V, -20 C | 0.814 / 0.814 V | 0.170 V | 0.252 / 0.252 V | 17 fA | 0.002 / 0.750 uA |

Against the old bench at the same five corners, every P-half voltage and margin reads
the same to the printed digit or one in its last digit, and the hold levels move by up
to 41 uV, because the 0 V sources change the solver's steps. The worst values of
m1_headroom and skew_m1_headroom are unchanged, and skew_buf_room moves by 1 uV at fs
and 2 uV at sf, where the N half now gives it. The currents moved where the copies read
differently: the signal follower by -0.17 to +0.37 %, L's current by -0.35 to +0.24 %
and the tail in hold by up to -0.50 %. The boost reads the same, because without
mismatch the copy was exact. The bench takes 23 to 30 s a corner with -j 1, against 25
to 30 s before.

With ten mismatch samples at fs, 1.71 V, 85 C (a scratch configuration that adds the row
on m1_margin_v with samples = 10 to the skew configuration), the worst case is scan mode
at the half's own -FS in every sample:

| Sample | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| M1 margin, P half (V) | 0.122 | 0.112 | 0.077 | 0.145 | 0.129 | 0.127 | 0.149 | 0.133 | 0.096 | 0.117 | 0.146 |
| M1 margin, N half (V) | 0.122 | 0.104 | 0.086 | 0.174 | 0.141 | 0.090 | 0.150 | 0.118 | 0.105 | 0.133 | 0.153 |

The figures come from `signoff sim` of levels with the bench of commit 78d23d4 (`make
levels` for tt, ss_cold and ff_hot, the skew configuration for fs and sf), and the old
ones from the bench of commit 1aeac49, on the same circuit with the core extracted.

## The fold bias follows the output sink

M1's margin is OUT - X - Vdsat(M1), so at fs, 1.71 V, 85 C, where OUT is lowest, it is
set by how low the fold node X can sit. X is the source of the fold device M3, so X =
ncas - Vgs(M3). With ncas taken from two stacked lvt diodes, X followed the NMOS
threshold and spread by 71 mV between fs and sf, and it could not come down at fs
without starving the output sink (MSKP, MSKN) at sf and ff, where the sink had 36 to 44
mV of Vds - Vdsat at 85 C. M1 had 0.122 V at fs, 1.71 V, 85 C.

The fold bias now puts X a fixed few UT above the sink's own saturation voltage at every
process. MBF feeds about 0.3 I_O into a stack of two devices. MBA is one unit of M3
(nfet_01v8, W = 1, L = 0.5), diode-connected, and it sits on MBR, four sink units (L =
4, W = 2) with their gates on VBNO. MBR would carry about 1.7 times MBF's current in
saturation, so it runs in triode and lifts MBA's source (nfold) by 25 to 40 mV. M3 is
built from 50 of MBA's units and carries I_O, so its density is about 1/15 of MBA's, and

    X = nfold + Vgs(MBA) - Vgs(M3) = nfold + n UT ln(15) (weak inversion)

Both terms grow with absolute temperature, as the sink's Vdsat does in weak inversion,
and neither depends on the threshold. M3 and MBA must be made of units of the same
width, because the kit scales each corner's threshold shift by a factor with a term in
1/W (1.21 at W = 1 against 0.98 at W = 20), which is what spread X over the processes in
the first try below. The sinks and the VBNO diode are eight times wider at the same
currents (48 and 8 units), so the sink's Vdsat is 0.055 to 0.072 V at 85 C instead of
0.090 to 0.147 V.

The clamps MCLP and MCLN keep their own bias on nclamp, from MB2 and MB3 at the old
densities, fed by MB1 and MB1B in series (about 1/8 I_O, which keeps the clamps at 60 to
75 nA idle in scan mode at 85 C). MB1 alone drew about half of I_O before, so MBF's
current comes out of the clamp bias. The compensation capacitor CCP, CCN went from 12.1
to 16 um square (about 0.5 pF), because the wide sink and the 50 units of M3 load X and
Y and the loop lost 16 degrees (see below).

| Device | Size | Role |
|---|---|---|
| MSKP, MSKN | L = 4, W = 2, 48 units | output sink, 6 I_O |
| MDNO (bias block) | L = 4, W = 2, 8 units | VBNO diode at the sinks' density |
| M3P, M3N | L = 0.5, W = 1, 50 units | fold device, I_O |
| MBF | pfet_01v8, L = 16, W = 3 | about 0.3 I_O into ncas |
| MBA | L = 0.5, W = 1, 1 unit | sets ncas one unit Vgs above nfold |
| MBR | L = 4, W = 2, 4 units, gate VBNO | sink units in triode under MBA |
| MB1, MB1B | pfet_01v8, L = 16, W = 2, in series | about 1/8 I_O into the clamp bias |
| MB2, MB3 | lvt, W = 2 and 3 | nclamp, at the old densities |

The scratch levels deck (a copy of the levels bench that also reads M1N, MSKN, X and
ncas) gave the figures below at the 20 points of process, supply and temperature, on
commit bb1083f with the core extracted. Each figure is the least over -FS, 0 and +FS in
both modes. M1P is worst at -FS and M1N at +FS, and both halves read the same without
mismatch.

| Process, supply, temperature | M1P margin | M1N margin | Sink P margin | Sink N margin | X | Boost into VBPI |
|---|---|---|---|---|---|---|
| tt, 1.71 V, -20 C | 0.623 | 0.623 | 0.057 | 0.057 | 0.097 to 0.117 | 0.00 uA |
| tt, 1.89 V, -20 C | 0.636 | 0.636 | 0.057 | 0.057 | 0.096 to 0.117 | 0.00 uA |
| tt, 1.71 V, 85 C | 0.309 | 0.309 | 0.072 | 0.072 | 0.127 to 0.149 | 0.00 uA |
| tt, 1.89 V, 85 C | 0.322 | 0.322 | 0.071 | 0.071 | 0.126 to 0.149 | 0.00 uA |
| ss, 1.71 V, -20 C | 0.729 | 0.729 | 0.059 | 0.059 | 0.098 to 0.119 | 0.00 uA |
| ss, 1.89 V, -20 C | 0.740 | 0.740 | 0.058 | 0.058 | 0.097 to 0.119 | 0.00 uA |
| ss, 1.71 V, 85 C | 0.410 | 0.410 | 0.073 | 0.073 | 0.128 to 0.151 | 0.00 uA |
| ss, 1.89 V, 85 C | 0.421 | 0.421 | 0.072 | 0.072 | 0.128 to 0.151 | 0.00 uA |
| ff, 1.71 V, -20 C | 0.540 | 0.540 | 0.056 | 0.056 | 0.095 to 0.115 | 0.00 uA |
| ff, 1.89 V, -20 C | 0.559 | 0.559 | 0.056 | 0.056 | 0.095 to 0.115 | 0.00 uA |
| ff, 1.71 V, 85 C | 0.232 | 0.232 | 0.070 | 0.070 | 0.125 to 0.147 | 0.00 uA |
| ff, 1.89 V, 85 C | 0.251 | 0.251 | 0.070 | 0.070 | 0.125 to 0.147 | 0.01 uA |
| sf, 1.71 V, -20 C | 0.945 | 0.945 | 0.060 | 0.060 | 0.099 to 0.119 | 0.00 uA |
| sf, 1.89 V, -20 C | 0.959 | 0.959 | 0.059 | 0.059 | 0.099 to 0.119 | 0.00 uA |
| sf, 1.71 V, 85 C | 0.629 | 0.629 | 0.074 | 0.074 | 0.129 to 0.151 | 0.00 uA |
| sf, 1.89 V, 85 C | 0.642 | 0.642 | 0.073 | 0.073 | 0.128 to 0.151 | 0.00 uA |
| fs, 1.71 V, -20 C | 0.447 | 0.447 | 0.055 | 0.055 | 0.094 to 0.115 | 1.51 uA |
| fs, 1.89 V, -20 C | 0.465 | 0.465 | 0.054 | 0.054 | 0.094 to 0.115 | 1.60 uA |
| fs, 1.71 V, 85 C | 0.210 | 0.210 | 0.069 | 0.069 | 0.124 to 0.147 | 2.05 uA |
| fs, 1.89 V, 85 C | 0.228 | 0.228 | 0.068 | 0.068 | 0.124 to 0.147 | 2.13 uA |

The crossings with low or high passives (ss, 1.71 V, -20 C, low; ff, 1.71 V, 85 C, low;
ff, 1.89 V, 85 C, high) read the same as the nominal points to the last digit shown. At
ff, 1.89 V, 85 C the boost stays off (0.01 uA into VBPI, as before), because the bias
block's boost is untouched. X is the range over both halves, levels and modes.

At the locked corners and the skews the sign-off benches read the figures below on
commit bb1083f (`signoff sim` of each bench and corner, `-j 1 --samples 0`, core
extracted; power at fs, 1.71 V, 85 C from a scratch configuration with that corner).

| Figure | tt | ss_cold | ff_hot | fs, 1.71 V, 85 C | sf, 1.71 V, -20 C |
|---|---|---|---|---|---|
| M1P margin, least (levels) | 0.492 V | 0.729 V | 0.251 V (0.24 V) | 0.210 V (0.122 V) | 0.945 V (0.814 V) |
| Sink P margin, least (levels) | 0.063 V | 0.059 V | 0.070 V | 0.069 V | 0.060 V |
| sfdr_scan | 85.9 dB (85.3 dB) | 68.7 dB (68.2 dB) | 71.8 dB | 67.9 dB (60.2 dB) | 67.8 dB (66.4 dB) |
| sfdr_lp | 77.9 dB (76.8 dB) | 73.8 dB | 69.7 dB | 67.4 dB (61.8 dB) | 76.0 dB (76.1 dB) |
| Phase margin, least (stability) | 67.9 deg (71.0 deg) | 65.8 deg | 70.9 deg | | |
| acq_scan | 0.0007 mV | 0.0010 mV | 0.0024 mV | 0.0083 mV (0.0001 mV) | 0.0020 mV (0.0030 mV) |
| Power, scan and low power (power) | 102.36 and 37.93 uW (102.43 and 37.94 uW) | | | 181.77 and 120.74 uW (181.79 and 120.74 uW) | |

The earlier figures in parentheses come from the README's results, except power, which
is from the power bench on commit 1aeac49 at the same corners. On that commit the
scratch deck gave the sink 0.043 V at ff, 1.89 V, 85 C and 0.036 V at sf, 1.89 V, 85 C.
At the seven crossings of make crossings the stability bench reads 61.5 degrees at ss,
1.71 V, -20 C with low passives (67.1 degrees before), 64.2 degrees at fs, -20 C and
65.8 degrees at sf, -20 C, and 70.0 degrees or more at the others.

Under mismatch at fs_skew (the scratch levels deck in a scratch configuration on the
skew configuration, 10 fixed-seed samples, commit bb1083f) M1's margin falls to 0.1495 V
in sample 2 (M1P, 0.159 V for M1N) and 0.151 V in sample 3, both in low-power mode at
-FS. The spread comes mostly from H (0.22 to 0.33 V at that point over the samples, with
the boost between 1.40 and 2.42 uA), and X moves by about 5 mV rms. sfdr_scan, run on
samples 1 to 3 the same way, reads 63.2 dB in sample 2 and 64.0 dB in sample 3 (third
harmonic -63.2 and -64.0 dBc) and 67.1 dB in sample 1, against 67.9 dB without mismatch.
The samples are picked by their index, which is the seed in both decks, and the two
decks place the top level first, but we did not check that their draws match device for
device. Sample 2 misses 0.15 V by 0.5 mV. Lowering X further would take the sink below
0.05 V at -20 C, where it has 0.054 V at fs and 1.89 V, because the fold bias grows with
absolute temperature as the sink's Vdsat does.

### A narrow bias device against a wide M3 spread X over the processes

The first stack put MBA (W = 1) under a single M3 of W = 20. The sink's margin came out
at 29 to 48 mV over tt, ss, ff, sf and fs, lowest at sf and highest at fs, which is the
spread we set out to remove. The kit multiplies each corner's threshold shift by (0.035
* 7 / W + 0.965), so a 1 um device moves 24 % more than a 20 um one. Building M3 from
MBA's own units (W = 1, 50 units) left the margin within 6 mV over the five processes at
each temperature.

### Too small a density ratio left the sink 28 mV

With M3 in 20 units and MBF at 1/4 I_O the spread was gone, but the sink had only 27 to
30 mV at the six points we ran and M1 0.245 V at fs, 1.71 V, 85 C. The density ratio
went from about 4.5 to about 15 (50 units and MBF at about 0.3 I_O) and MBR from three
units to four, which lifted the sink's margin by about 42 mV at 85 C and 30 mV at -20 C.
A long PMOS for the smaller clamp current (L = 32) is outside the kit's model bins and
ngspice stopped on it, and L = 16, W = 1 raised M3's current by 9 % (1.105 against 1.014
uA at fs, 1.71 V, 85 C), which we take to be the clamps' idle current. MB1 and MB1B are
therefore two L = 16, W = 2 devices in series.

### The wide sink and M3 cost the loop 16 degrees

With CC at 0.30 pF the stability bench read 55.2, 53.9 and 57.5 degrees at tt, ss_cold
and ff_hot, all in scan mode, against 71.0 degrees before. Narrower sink units helped a
little and moved the crossing up (48 units of W = 1, L = 2: 60.2 degrees at tt; 24 units
of W = 1, L = 1: 53.9 degrees; two fingers a unit: 56.3 degrees), and a single M3 of W =
10 made it worse (49.6 degrees). A larger CC recovers it with the crossing almost where
it was: 62.1 degrees at 14 um square and 67.9 degrees at 16 um square at tt, with the
scan-mode crossing at 6.6 and 6.4 MHz against 7.0 MHz. The trials of units and CC ran at
tt alone. The levels do not move with CC, which carries no DC current.

## The boost's own mismatch set M1's worst sample at fs

With the fold bias in place M1 kept 0.210 V at fs, 1.71 V, 85 C, but the levels bench
under mismatch at fs_skew (10 fixed-seed samples, both halves, scratch configuration
with a row on levels.m1_margin_v) read 0.1495 V in sample 2, in low-power mode at -FS.
The boost into VBPI spread from 1.40 to 2.42 uA over the samples, and each 0.1 uA of boost
moves H by about 7 mV at fs hot, so most of the spread in H came from the boost. Its
sensor is a minimum-size lvt NMOS copy of the sampler (MBN, W = 0.42, L = 0.15) that sets
the Vsg of a small lvt PMOS copy of the follower (MBP, W = 0.42, L = 1), and in weak
inversion a few millivolts of threshold on either move the sensor's current by tens of
percent. The boost is 1.5 times the sensor's excess over a fixed threshold, so a
sensor that carries little more than its threshold at fs magnifies its own spread.

Three sizings were run, each with levels at tt, ff_hot and fs_skew and then the 10
samples at fs_skew (circuit of commit 342bd0c with the bias block changed, core
extracted).

| MBN | MBP | Threshold | Sensor at tt / ff_hot / fs_skew | Boost at fs_skew | Worst M1, 10 samples | Boost over the samples |
|---|---|---|---|---|---|---|
| 1 unit | W = 0.42 | 0.75 uA | 0.37 / 0.73 / 2.10 uA | 2.04 uA | 0.1495 V (sample 2) | 1.40 to 2.42 uA |
| 4 units | W = 0.42, 4 units | 0.75 uA | 0.73 / 1.65 / 6.10 uA | 7.95 uA | | |
| 4 units | W = 0.42, 2 units | 1.75 uA | 0.39 / 0.88 / 3.08 uA | 1.99 uA | 0.1492 V (sample 3) | 1.40 to 2.41 uA |
| 4 units | W = 0.64 | 0.75 uA | 0.30 / 0.62 / 2.09 uA | 2.02 uA | 0.1612 V (sample 2) | 1.60 to 2.32 uA |

Four units of MBN at the same 0.25 uA lower its Vgs, and four units of MBP more than
make up for it, so the boost came on at ff_hot (1.4 uA) and reached 8 uA at fs. Halving
MBP and raising the threshold to seven reference units put the boost back at 2 uA, but
the sensor then carried only 1.8 times its threshold at fs, and the subtraction gave
back what the larger devices had won. A single MBP of W = 0.64 keeps the sensor near its
old current at fs with the old threshold, so only the smaller spread of MBN's four units
remains. M1's least margin over the samples rose to 0.161 V and the boost's spread
narrowed by about a third. At ff, 1.89 V, 85 C the sensor now carries 0.62 uA against
the 0.75 uA threshold (0.73 uA before), so the boost is further from switching on at
ff_hot, and at tt the sensor draws 0.30 uA instead of 0.37 uA.

A sweep of the levels bench over tt, ss, ff, sf and fs at -20 and 85 C and at 1.71 and
1.89 V on commit e71af78 (scratch configuration, core extracted) gives M1 at least
0.208 V (fs, 1.71 V, 85 C) and the sink at least 0.054 V (fs, 1.89 V, -20 C), and the
boost is on at fs alone (1.57 to 2.11 uA). Power at fs, 1.71 V, 85 C is 180.9 uW in scan
mode and 119.9 uW in low-power mode (power, skew configuration).

On the same commit, sfdr_scan and sfdr_lp at fs_skew read 67.8 and 67.3 dB (60.2 and
61.8 dB on commit 1aeac49), and sfdr_scan on mismatch samples 1 to 3 at fs_skew reads
66.8, 64.0 and 65.1 dB (scratch configuration with the row's samples set to 3, core
extracted). Samples 2 and 3 are the two with the least M1 margin in the levels run
(0.161 and 0.166 V), and their third harmonic sets the SFDR (-64.0 and -65.1 dBc).

## The model's third harmonic fell too fast below full scale

At tt the model bench read 0.67 dB between the two SFDRs on sfdr_scan's record, but the
model's largest spur was HD2 (-85.9 dBc) and the transistors' HD3 (-85.3 dBc). Below full
scale the two parted. We ran the transistors' record at five amplitudes (copies of the
sfdr_scan deck with the sine scaled, reltol = 1e-6, tt, extracted core, circuit of commit
1aeac49) and the model on the same records in Icarus without noise, before with the
parameters of that commit's model run at tt and now with those of the bench run below.

| Amplitude | Transistors, HD2 / HD3 / HD5 | Model before, HD2 / HD3 | Model now, HD2 / HD3 |
|---|---|---|---|
| 0 dBFS | -88.4 / -85.3 / -85.7 dBc | -85.9 / -86.8 dBc | -87.5 / -87.1 dBc |
| -3 dBFS | -90.6 / -87.4 / -93.1 dBc | -88.9 / -92.8 dBc | -90.5 / -86.3 dBc |
| -6 dBFS | -93.0 / -87.5 / -104.7 dBc | -91.9 / -98.8 dBc | -93.5 / -87.6 dBc |
| -9 dBFS | -95.6 / -91.2 / -117.6 dBc | -94.9 / -104.8 dBc | -96.5 / -91.7 dBc |
| -12 dBFS | -98.4 / -96.3 / -129.6 dBc | -97.9 / -110.8 dBc | -99.5 / -96.8 dBc |

The transistors' HD2 falls 3 dB for every 3 dB, as a square law does, but their HD3 stays
near -87 dBc down to -6 dBFS and falls 2 dB per dB only below that. At full scale their
HD5 is as large as HD3, and HD7 reads -95.9 dBc, so the held samples near full scale bend
away from any cubic. Below -6 dBFS the held samples carry a cubic about four times the
one that is left at full scale. Near full scale a fifth-order term, in phase with the
input, and a time constant that bends at both ends of the range add third harmonic of the
opposite sign, so they cancel most of the cubic there. Both grow faster than the cubic
and fade below -6 dBFS, which is why the transistors' HD3 falls so slowly from full scale
and then fast. The old model had only a cubic and a quadratic time constant, fitted at
full scale, so its HD3 fell 18 dB from full scale to -9 dBFS where the transistors' fell
6 dB.

The full-scale sine at 0.31 of the rate already sweeps every level, so its 24 held
samples carry the bend. The fit of those samples (fits::level_delay) now takes the delay
as a polynomial with the first, second, fourth and sixth powers of the level, and the
in-phase part with the second, third and fifth. The model's time constant takes the same
powers (tau_fourth and tau_sixth), and the in-phase terms join the pedestal's polynomial
in the tracked value as before, the fifth as pedestal_fifth. The second-order term turns
the in-phase part of the model's HD2 to the transistors' sign (-13 against -35 ppm of
the fundamental, where it read +25 ppm). In scan mode at tt the fit now leaves 0.75 uV
rms (delay_residual) against 12.4 uV with the old terms (offline fit of the same
samples). No transistor run was added, and the judged record is still not the one the
model is fitted to.

With these terms the model bench reads at tt (`signoff sim signoff/wacsf.toml model
--corner tt` on commit 2d6eac6, extracted core):

| Figure | Model | Transistors | Model minus transistors |
|---|---|---|---|
| HD2, full scale | -87.47 dBc | -88.45 dBc | +0.98 dB |
| HD3, full scale | -87.10 dBc | -85.25 dBc | -1.85 dB |
| SFDR, full scale | 85.25 dB (HD5) | 85.25 dB (HD3) | 0.0002 dB |
| HD2, -9 dBFS | -96.47 dBc | -95.59 dBc | -0.88 dB |
| HD3, -9 dBFS | -91.65 dBc | -91.20 dBc | +0.45 dB |

At ss_cold and ff_hot the same bench reads 1.62 and 0.10 dB between the SFDRs, HD2
-1.94 and +0.66 dB and HD3 -1.62 and -0.10 dB apart, and sndr_scan_db 60.1 and 57.6 dB.
The -9 dBFS row runs the model of that bench run on the record with AMPLITUDE = 0.142 V
(Icarus, no noise) against the scaled sfdr_scan deck above. With the tail-bias fault
planted in a copy of commit 2d6eac6, the bench at tt reads 48.68 dB on the model against
36.55 dB on the transistors (sfdr_delta_db 12.13 dB, HD3 -48.68 against -36.55 dBc) and
sndr_scan_db 48.25 dB, so model_agreement and sndr_model_scan still fail. hd2_delta_db and
hd3_delta_db are printed signed, model minus transistors. The model's HD2 still sits
about 27 ppm too far in quadrature (tau_first), which the magnitudes hide, and HD3 at
full scale is the closest to its 2 dB.

## The output overshoots a full-scale step

The fold node X now carries about five times its old capacitance, most of it the gate of
M3's 50 units, and the compensation capacitor went from 0.3 to 0.5 pF. On a full-scale
step in scan mode at tt the held output's differential now dips about 0.2 V past its
final value, about 100 ns after the step, and comes back within 1 mV about 270 ns after
it, against a monotonic approach within 1 mV in about 260 ns before (the model bench's
staircase record, static_scan, commits 1aeac49 and cf97c5e, core extracted). We take it
to be the heavier X delaying the loop's recovery from slewing. A scratch deck that saves
X, Y and each output on the same step at tt (commit 27f826c, core extracted, reltol 1e-4)
shows it on the falling half: as HN falls 0.36 V in about 30 ns, M1N's Vsg grows and X
rises from 0.13 to 0.94 V, M3N turns off, Y rises and M2N pulls OUTN down to 0.474 V,
0.29 V below its final 0.763 V. X then needs about 60 ns to come back through the sink's
7.5 uA (about 0.7 pF, if the sink alone discharged it), and OUTN climbs back on the pull-
up's current. A diode-connected nfet_01v8 (W = 2, L = 0.5) from each X to VSS, added to
the netlist in a scratch run, held X to 0.72 V and the undershoot to 0.22 V. It was not
kept, because it only trims the overshoot. acq_scan still reads 0.0007 mV at tt and at
most 0.018 mV at the crossings, since the output is settled long before the sampling
edge.

The model bench fits its acquisition time constant to the step from 2 % to 0.2 % of its
size, and its fit took the pass through that window on the way down as the start of the
approach, so it read 274 ns in scan mode at tt instead of about 10 ns, and the model's
held samples of a 0.45 MHz sine came out far from settled (model_agreement 13.4 dB,
model SFDR 72.5 dB against 85.9 dB on the transistors, signoff sim model at tt on commit
cf97c5e). fits::settling_tau now opens its window after the error's last excursion above
it, with tcltest cases for an overshoot in both directions.

## Droop rose with the new output buffer

With the fold bias and the wide sink, the droop bench reads 0.03 to 0.04 mV more at every
corner at 85 C: droop 0.227 mV against 0.192 mV at ff_hot, and droop_mux 0.387 mV
against 0.363 mV there, 13 uV inside its 0.4 mV row (CI run on commit 27f826c against
the baseline run of commit 1aeac49, both with the core extracted). Two scratch runs of
droop at ff_hot and 85 C on commit 27f826c did not bring it back. With the compensation
capacitors at their old 12.1 um square, droop read 0.216 mV and droop_mux 0.403 mV. With
a 1 pF cap_mim_m3_1 from ncas to VSS, against a kick from X through the 50 units of M3,
they read 0.227 and 0.387 mV as before. The held output of the +FS case in low-power mode
at ff_hot and 85 C (the droop bench's waveform, both runs) shows where the extra comes
from. From 2 to 3.75 us after the edge both fall by the same 20 uV/us, so the droop of
the held node is unchanged, but from 0.5 to 1 us the output falls 119 uV where it fell
90 uV before. The output buffer's settling from the sampling pedestal now has a slower
tail in low-power mode, and the droop window, which opens 0.5 us after the edge, takes
the rest of it in. A third scratch run with 1 pF from the clamps' bias node nclamp to VSS
read 0.227 and 0.387 mV too, so the cause in the buffer is not found yet. The thin margin of
droop_mux at ff_hot is listed with the core's turn-off, whose leakage sets most of it.

# wacsf

wacsf is a differential track-and-hold for the shared 10-bit SAR converter of a
multichannel wearable biosignal chip, on SKY130. It samples the analog multiplexer at
1 MS/s in scan mode or 125 kS/s in low-power mode, from a 0.8 V peak-to-peak
differential input around 0.45 V, and drives 2 pF per output.

Each half is three followers in a row. A PMOS source follower buffers the multiplexer,
an NMOS switched source follower in deep n-well tracks onto a 1 pF hold capacitor, and a
folded flipped voltage follower drives the converter. The sampler switches off by
steering its tail current into its own gate resistor, so the gate falls and the hold
node is released by the same edge, the way a switched emitter follower does. A replica of
the sampler's off-state gate capacitance, driven from the other half, cancels the
hold-mode feed-through (equations (1) and (2), section 3.4 of "Circuit design of
Track-And-Hold Amplifier in Ultra-High-speed Folding-Interpolating ADC", Liu, Wang and
Ding). A second, smaller follower on the same input feeds the replicas' gate network, so
the signal follower carries no part of it. A static MODE pin scales the bias between the
two rates, and the bias block adds current to the input followers where a fast PMOS meets
a slow NMOS (the fs process skew), which would otherwise pull the whole level chain down
into the tail sinks. The addition is off at tt, ss, sf and ff.

```
 INP --[inbuf]-+- BUFP --[gate]-- GP ---> M_S --+-- HP --[outbuf]-- OUTP  (2 pF)
               `- RBUFP -[gate]-- LP --.        |
                                        \       C_H, M_C gated by LN
                                         `---> M_C on HN
 INN --[inbuf]-+- BUFN --[gate]-- GN ---> M_S --+-- HN --[outbuf]-- OUTN  (2 pF)
               `- RBUFN -[gate]-- LN ---> M_C on HP
 CLK --[phase]-- TRK TRKB HLD HLDB    IBIAS, MODE --[bias]-- VBPI VBNS VBNL VBPO VBNO
```

## Pins

The benches drive the top level wacsf as the table says (benches/fixture.spice). The
inputs come through 2 kOhm with 0.5 pF to ground, and CLK through 50 Ohm with 1 ns edges.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | 102.3 uW in scan mode and 37.9 uW in low-power mode at tt, reference included |
| VSS | supply | 0 V | ground and substrate |
| INP, INN | input | 0.25 to 0.65 V each, 0.45 V common mode | differential input, 0.8 V peak-to-peak at full scale, still until 20 ns after CLK falls |
| CLK | input | 0 V or VDD | high is track and the falling edge samples, at 1 MHz in scan mode or 125 kHz in low-power mode, 50 % duty |
| MODE | input | 0 V or VDD, static | high is scan mode (1 MS/s), low is low-power mode (125 kS/s) |
| IBIAS | input | 1 uA | reference current into the pin from VDD |
| OUTP, OUTN | output | 0.65 to 1.11 V each at tt | held differential output, same polarity as INP - INN, 2 pF load per pin |

The held gain is 0.883 in scan mode and 0.874 in low-power mode, and the output common
mode is 0.93 V and 0.82 V (function, tt). The output range comes from the levels bench
at tt (OUT in track at -FS and +FS, both modes).

## Results

The circuit figures below come from the run `signoff run signoff/wacsf.toml` in the CI run
on commit 27f826c: the leaf netlists built from the xschem sources, with the sampler core
extracted from its layout (capacitance only) and estimated wire loads between the other
leaves. The model's rows come from the same run, with the model's parameters taken from
transistor runs at each corner. The typical column is tt, 1.8 V, 25 C, and the worst
column names the corner that gave it. The droop rows run at 85 C as the specification
asks. After a run, build/signoff/wacsf/spec/table.md holds every row.

| Figure | Bench | Scan, tt | Low power, tt | Worst, either mode | Limit |
|---|---|---|---|---|---|
| Tracking error of held samples | function | 0.008 % | 0.007 % | 0.019 % (ff_hot, low power) | at most 0.5 % |
| Tracking error, 10 mismatch samples | function | | | 0.014 % (tt, sample 10) | at most 0.5 % (own row) |
| SFDR, 64 points, bin 29 | sfdr_scan, sfdr_lp | 85.9 dB | 77.9 dB | 68.7 dB (ss_cold, scan) | at least 54 dB |
| SNDR of the model, 1024 points, bin 461 | model | 58.9 dB | 60.4 dB | 57.7 dB (ff_hot, scan) | at least 51 dB |
| SFDR of the model against the transistors, sfdr_scan's record | model | 0.4 dB (85.5 against 85.9 dB) | | | at most 2 dB at tt |
| HD2 and HD3 of the model against the transistors, same record | model | +1.2 and -3.0 dB | | | goal 2 dB each (open) |
| Noise at the output, rms differential (estimate) | model | 290 uV | 242 uV | 321 uV (ff_hot, scan) | reported |
| Acquisition error after a full-scale step | acq_scan, acq_lp | 0.0007 mV | 0.00006 mV | 0.0035 mV (ss_cold, scan) | at most 0.4 mV |
| Hold-mode feed-through, 200 kHz | feedthrough | -70.2 dB | -68.3 dB | -64.4 dB (ss_cold, low power) | at most -50 dB |
| Feed-through, worst of 10 mismatch samples | feedthrough | | | -62.9 dB (tt, sample 9) | at most -50 dB |
| Droop over 4 us, 85 C | droop | | 0.17 mV | 0.23 mV (ff_hot) | at most 0.4 mV |
| Held output with a full-scale input step in hold, 20 ns after CLK falls, against no step, 85 C | droop | | 0.26 mV | 0.39 mV (ff_hot) | at most 0.4 mV (own row) |
| Sampling pedestal at full scale | pedestal | 3.8 mV | 1.6 mV | 4.3 mV (ss_cold, scan) | reported |
| Pedestal, departure from its straight line | pedestal | 0.010 mV | 0.016 mV | 0.063 mV (ss_cold, scan) | at most 0.1 mV (own row) |
| Supply power, reference included | power | 102.3 uW | 37.9 uW | | 180 uW and 40 uW at tt |
| Output buffer phase margin, worst of H from 0.15 to 0.9 V | stability | 67.9 deg | 73.3 deg | 65.8 deg (ss_cold, scan) | at least 60 deg |
| TRK falling to HLD rising | phase | 3.49 ns | 3.49 ns | 3.03 ns (ff_hot) | at least 1 ns (own row) |
| Break of the tail current at the sampling edge | phase | 0.109 ns | 0.089 ns | 0.053 ns (ff_hot, low power) | at least 0.02 ns (own row) |
| Output device Vsd - Vdsat, worst of -FS, 0, +FS and both halves | levels | 0.56 V | 0.49 V | 0.25 V (ff_hot, low power) | at least 0.15 V (own row) |
| Output sink Vds - Vdsat, worst of -FS, 0, +FS and both halves | levels | 0.069 V | 0.063 V | 0.059 V (ss_cold, low power) | at least 0.05 V (own row) |
| Gate drop BUF - G in hold, least, with the step cases | droop | 0.72 V (both modes) | | 0.55 V (ff_hot) | at least 0.9 V (own row, out of reach) |
| Sampler Vgs - Vth in hold with a full-scale step, worst | droop | | | -0.37 V (ff_hot, 85 C) | reported |
| Held gain, output over input | function | 0.883 | 0.874 | 0.842 (ff_hot, low power) | reported |
| Offset at the output | function | -0.22 mV | -0.21 mV | | reported |
| Offset, 10 mismatch samples | function | -30.2 to +34.8 mV | -29.7 to +34.8 mV | | reported |
| Output common mode | function | 0.93 V | 0.82 V | 0.60 to 1.15 V (ff_hot low power, ss_cold scan) | reported |

At the process skews, `signoff run signoff/wacsf_skew.toml` in the CI run on commit
27f826c (core extracted) reads the figures below. fs_skew is fs, 1.71 V, 85 C, where the
followers' boost adds 2.02 uA into the VBPI diode, and sf_skew is sf, 1.71 V, -20 C,
where it is off. The mismatch row runs the levels bench on 10 fixed-seed samples at
fs_skew.

| Row | fs_skew | sf_skew | Limit |
|---|---|---|---|
| skew_m1_headroom, output device Vsd - Vdsat, worst of both halves | 0.208 V | 0.945 V | at least 0.2 V |
| skew_m1_headroom_mc, the same over 10 mismatch samples | 0.161 V (sample 2) | | at least 0.15 V |
| skew_sink_headroom, output sink Vds - Vdsat, worst of both halves | 0.069 V | 0.060 V | at least 0.05 V |
| skew_buf_room, VDD - BUF at the top of the range, worst mode | 0.478 V | 0.252 V | at least 0.2 V |
| skew_sfdr_scan | 67.8 dB | 67.8 dB | at least 54 dB |
| skew_sfdr_lp | 67.3 dB | 76.0 dB | at least 54 dB |
| skew_acq_scan | 0.0083 mV | 0.0066 mV | at most 0.4 mV |
| skew_acq_lp | 0.00005 mV | 0.00007 mV | at most 0.4 mV |
| skew_power_scan, skew_power_lp | 180.9 and 119.8 uW | | at most 182 and 121 uW |

Supply power at every locked corner and skew, at both ends of the supply range, is in
doc/power.md (make power-table).

Only gate_drop is missed: BUF - G in hold can't reach 0.9 V at -FS, because BUF itself
sits lower, and three attempts are recorded in its row (out_of_reach). The run's last
line reads SIGNOFF OPEN because that row stands in signoff/pending. Outside the locked
corners, doc/crossings.md lists the crossings (make crossings on the circuit of commit
cf97c5e, the same as 27f826c's), and every row is met there. The model's third harmonic
on sfdr_scan's record is 3.0 dB from the transistors' at tt against a goal of 2 dB, and
stands in signoff/pending with three recorded attempts.

## Drawn core

layout/wacsf_core.tcl draws the sampler core in Magic from the kit's device generators:
the two halves mirrored about one axis, each half's sampler and replica in one p-well in
deep n-well on its hold node, the steering devices and tail sinks interdigitated with
dummies, and each hold capacitor as four cap_mim_m3_1 units in a common-centroid array.
Each replica's L wire is a copy of the G wire it cancels, and each H carries met4 fingers
over the other half's tail and gate tracks, so that both halves' G and T reach it
equally. `signoff run signoff/wacsf_core.toml` checks it in DRC and LVS, extracts it,
and runs core_feedthrough on the extracted core alone. In that run, on the circuit of
commit 0833ea4, the core measures 8032 um2, its four cancelling couplings read C(GP-HP)
0.42, C(LN-HP) 0.45, C(GN-HN) 0.41 and C(LP-HN) 0.45 fF, and core_feedthrough reads
-67.8, -64.8 and -74.2 dB in scan mode at tt, ss_cold and ff_hot (-73.9, -67.9 and
-79.4 dB in low-power mode). The fingers cost about 11 dB of feed-through, because the
replica now covers about 0.9 fF more than the sampler's coupling, but without them
droop_mux read 0.61 mV at ff_hot (droop, extracted core, design notes). Before the
fingers, deleting the replicas from the extracted netlist took feed-through at tt from
-78.5 to -64.7 dB (feedthrough run on the circuit of commit ed45236, extracted core).

![wacsf_core layout](doc/wacsf_core_layout.png)

## Real-number model

model/wacsf.sv models the whole track-and-hold with the top level's ports: INP, INN, OUTP
and OUTN are real, CLK and MODE are logic. IBIAS has no port, because every parameter is
taken with the benches' 1 uA reference. Each mode has its own set of parameters. In track,
the differential output follows

    y(x) = offset + gain x + second x^2 + third x^3

through one pole whose time constant moves with the level,

    tau(x) = tau + tau_first x + tau_second x^2 + tau_fourth x^4 + tau_sixth x^6

The falling edge of CLK samples it and adds the pedestal, a polynomial in the tracked
value v (pedestal + pedestal_gain v + pedestal_second v^2 + pedestal_third v^3 +
pedestal_fifth v^5), and a noise draw. The pedestal's second-, third- and fifth-order terms
also carry what held samples of a moving input show beyond the static curve. In scan mode
at tt the third-order part nearly cancels the tracked cubic at full scale, and the fifth
order and the time constant's bend near both ends of the range make the held record's
third harmonic fall only about 6 dB from full scale to -9 dBFS, as the transistors' does,
where a pure cubic would fall 18 dB (records at five amplitudes in the design notes, on
the circuit of commit 1aeac49). In hold the output drifts
at the droop rate and takes feedthrough times the input's change since the edge. OUTP and
OUTN sit at the output common mode plus and minus half of it. The noise draws come from a
seeded generator inside the model, so a run repeats and Icarus and Verilator give the
same samples (tests/model.test runs both).

The model bench (benches/model.tcl, the bench `model` of signoff/wacsf.toml) takes the
parameters from transistor runs at the corner it is run at, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with the core extracted as in every other bench. In each mode it runs a
staircase of nine levels and a full-scale step (cubic, pedestal, droop, tau), 24 held
samples of a full-scale sine at 0.31 of the sampling rate (the level-dependent delay that
sets tau_first to tau_sixth, and the held samples' own second-, third- and fifth-order
terms), the clock stopped in hold under a 200 kHz full-scale input
(feed-through), and two .noise runs. The fits are in meas/fits.tcl. Icarus then runs the
model on 1024-point coherent records at bin 461 (0.450 MHz at 1 MS/s, 56.3 kHz at
125 kS/s), which give sndr_scan_db and sndr_lp_db. The bench also runs the sfdr_scan record
on the transistors and the model on the same 64 samples, without its noise term because
ngspice's transistors make no noise in a transient, and prints the difference of the two
SFDRs as sfdr_delta_db. Beside it, it prints the second and third harmonics of both
records and their signed differences, model minus transistors (hd2_delta_db,
hd3_delta_db), because the two largest spurs need not be the same harmonic.

The noise term is an estimate. It counts each source once: kT/C of C_H (read from the
core's netlist and sized by an AC run of the same capacitor) for the samplers' own channel
noise, the tail sinks', input buffer's and gate block's .noise at H in track, scaled by the
output buffer's gain, and the output buffer's .noise at OUT with H held on C_H alone. The
tail sinks' current noise reaches H through the sampler in track, so it is sampled like
the rest. The bench prints the core's .noise at H in track beside kT/C (noise core, split
into sampler and tail), and the samplers alone read about kT/C. The multiplexer's 2 kOhm
source resistors are left out, and so is the bias block, whose noise is common to both
halves.

The model can't represent a sampler that stays partly on in hold. Its only path from the
input to the held value is the feed-through, one share of the input's change since the
edge, fitted in phase at 200 kHz, so it takes the size of a leak through the sampler's
channel but not its distortion, which follows the level. The staircase that sets the
droop holds the input still, so a leak toward the input doesn't show there either, and
the sine's cubic takes only the part of the leak's distortion that a cubic can carry. The
planted tail-bias fault shows the gap. With one unit in the scan-mode leg of the tail
mirror the sampler is not turned off in hold, and the transistors read 36.6 dB of SFDR on
sfdr_scan's record against 48.5 dB from the model refitted from them, whose SNDR falls to
48.1 dB (model bench at tt with tests/faults/tail_bias_scan_leg_one_unit.patch applied to
the circuit of commit cc09de2, extracted core). model_agreement, which sets the two side by
side, catches it, and so does sndr_model_scan. The model also
leaves out the following:

| Left out | What the model does instead |
|---|---|
| Input common mode | only INP - INN enters, the output common mode is one constant for each mode, and OUTP and OUTN are exactly symmetric |
| Supply, temperature, IBIAS, source and load | the parameters hold for the corner they were fitted at and the benches' 2 kOhm, 0.5 pF and 2 pF |
| Inputs beyond full scale | the cubics fitted over ±0.4 V are extrapolated, with no clipping and no bottoming of the level chain |
| Slewing and overshoot | one pole, whose time constant is fitted to the last approach of a full-scale step from 2 % to 0.2 % of its size and moves with the level. The output buffer overshoots a full-scale step by about 0.2 V differential before it settles, which the model does not show |
| Sampling delay and jitter | the falling edge of CLK samples, with the track pole as the only delay, so the model does not show an input that changes within the 20 ns after CLK falls in which the input must stay still |
| Droop that follows the level or the temperature | one rate for each mode, the mean over the nine staircase levels at the corner's temperature (25 C at tt, while the droop row runs at 85 C) |
| Feed-through against frequency and level | one share, taken from a full-scale 200 kHz sine with the clock stopped |
| Noise in track, and flicker noise correlated from sample to sample | one white Gaussian draw for each held sample, from the estimate |
| Mismatch | parameters from the nominal circuit, so the offset is the nominal one |
| A MODE change or power-up | the parameters switch at once |

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines
(`signoff help`). It runs every bench and holds each figure to the specification, at
the corners and samples that the locked rows in signoff/wacsf.limits.toml and the
project's own rows in signoff/wacsf.toml name:

| Rows | Where they run |
|---|---|
| function, sfdr_scan, sfdr_lp, acq_scan, acq_lp, feedthrough, stability, the stretch rows, and the project's rows pedestal_departure, phase_gap, phase_break, m1_headroom, sink_headroom and gate_drop | tt, ss_cold and ff_hot |
| droop, droop_mux | tt, ss_cold and ff_hot, each at 85 C |
| function_tt, power_scan, power_lp | tt alone |
| feedthrough_mc, function_mc | tt, in 10 fixed-seed mismatch samples |
| sndr_model_scan, sndr_model_lp | tt, ss_cold and ff_hot, on the model bench |
| model_agreement | tt alone, the model against the transistors on sfdr_scan's record |
| core_feedthrough (signoff/wacsf_core.toml) | tt, ss_cold and ff_hot, on the extracted core alone |
| skew_m1_headroom, skew_sink_headroom, skew_buf_room, skew_sfdr_scan, skew_sfdr_lp, skew_acq_scan, skew_acq_lp (signoff/wacsf_skew.toml, the project's own limits) | fs, 1.71 V, 85 C and sf, 1.71 V, -20 C |
| skew_m1_headroom_mc, skew_power_scan, skew_power_lp (signoff/wacsf_skew.toml) | fs, 1.71 V, 85 C, the first in 10 fixed-seed mismatch samples |

Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the
last line reads SIGNOFF OPEN. Three faults are planted, each in a copy of the project:

| Fault | Kind | Caught by |
|---|---|---|
| The PMOS half of the R_G bypass gated from TRK, a label slip | circuit | feedthrough |
| The scan-mode leg of the sampler tail's bias mirror drawn with one unit instead of four | circuit, moves the model's figures | model_agreement |
| A replica wired to its own half's L | layout | LVS (signoff/wacsf_core.toml) |

## Running it

A fresh machine needs the kit under $PDK_ROOT, make, tclsh with tcllib, ngspice, xschem,
Magic, netgen, KLayout, Icarus Verilog (`iverilog -g2012`) and Verilator, which .ci/run installs
where they are missing. Two commands do everything. The first builds the netlists and
the core's layout, runs the function bench at tt alone on one core (without the 10
mismatch samples, which run the bench ten more times), and prints the held samples.
The second builds the netlists and the core's layout from source, runs the whole
sign-off of every configuration (wacsf, wacsf_core and wacsf_skew) and the measurement
tests, and prints the open items.

```
make function
make check
```

On a fresh clone of commit 05ec22b with an empty HOME, `make function` took 80 s and
`make levels` 119 s (wall clock, `/usr/bin/time`). `.ci/run`, which calls `make check`,
took 854 s of wall clock and 4682 s of user plus system time (78 CPU-minutes) on 8
cores, on a fresh clone of commit 0f30f41 with shared/ beside it, an empty HOME and
nothing else running (`/usr/bin/time bash .ci/run`). It ended with wacsf SIGNOFF OPEN
(gate_drop, out of reach), wacsf_core and wacsf_skew SIGNOFF PASS, and 167 tcltests
passed. Three earlier runs of the same circuit took 1037 s and 95 CPU-minutes (commit
69dbc42, nothing beside it), 893 s and 77 CPU-minutes (commit 27f826c) and 1178 s and
106 CPU-minutes (commit aa58800), the last two with a one-core scratch run beside them
for part of the time, so the CPU time moves by 20 % or more from run to run on this
machine. On a 2-core machine 95 CPU-minutes come to about 50 minutes.

`make levels` also builds the netlists and the core's layout, and prints the level table
of the design notes for both halves (BUF, H, OUT, G and L in hold, the stack floors, the
output device's and sink's margins, I_S R_G, L's follower RBUF, the currents of L and of
the signal follower in track, and the slopes of G and L in hold) at the three corners in
both modes, with the boost into VBPI and its sensor's current beside the threshold. The
currents come from 0 V sources in the bench's own copy of the top level
(benches/levels_top.spice), which make check compares with spice/wacsf.spice, and from
the bias block's and input buffer's own devices. `make layout` draws the core into build/layout, and `make layout-png`
redraws doc/wacsf_core_layout.png. `make crossings`
runs the levels, phase, acq_scan and stability benches at the eight crossings of process,
supply, temperature and passives that the locked corners leave out, two at a time, and
writes doc/crossings.md from its logs. It fails while a row is missed there. `make
power-table` runs the power bench at every locked corner and skew at both supplies and
writes doc/power.md. `make datasheet` reruns the plotted benches at tt and redraws the datasheet's
plots (doc/datasheet_plots.tcl, which installs Debian's gnuplot-nox if gnuplot is
missing). `signoff sim signoff/wacsf.toml BENCH --corner tt` runs one bench while
working. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: wacsf_inbuf, wacsf_gate, wacsf_core, wacsf_outbuf, wacsf_bias, wacsf_phase |
| spice/ | wacsf.spice, the top level with the estimated wire loads |
| layout/ | wacsf_core.tcl, the Magic script of the core, and the script of its picture |
| model/ | wacsf.sv, the real-number model, and its testbench |
| benches/ | ngspice decks and their Tcl post scripts; benches/model/ holds the model bench's decks |
| meas/ | the Tcl measurement package (spectrum, settling, sine and line fits) and the model's parameter fits |
| tests/ | tcltest cases of meas/ and of the model, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, their locked limits and the open items |
| doc/ | datasheet and its plots with their generator, design review, design notes, attempt records, the crossings and power tables with their generators, the core's picture |

The leaf schematics were first placed from the sized netlists by a throwaway placement
script and are kept and edited as schematics.

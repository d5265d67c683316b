# wacsf datasheet

wacsf is a fully differential track-and-hold on SKY130 for a 10-bit SAR converter. It
samples a 0.8 V peak-to-peak differential input around 0.45 V at 1 MS/s in scan mode or
125 kS/s in low-power mode, and drives 2 pF on each output. Each half is three followers
in a row: a PMOS source follower buffers the input (BUF), an NMOS switched source follower
tracks onto a 1 pF hold capacitor (H), and a folded flipped voltage follower drives the
converter (OUT). A replica device on each hold node, driven from the other half, cancels
the hold-mode feed-through. Every bias current comes from a 1 uA reference, so there is
no self-biased block to start up and no bias loop.

## Operation

### Clock phases

CLK high is track and its falling edge samples. The phase generator turns CLK into two
non-overlapping pairs. TRK and TRKB short the sampler's gate resistor R_G while tracking,
and HLD and HLDB steer the sampler's tail current. In track the tail current flows from
H, so H follows BUF one gate-source voltage down. At the sampling edge the same current is
steered into the gate node G, which hangs from BUF through R_G, so G drops by about 1 V
and the sampler turns off. One current both releases H and lowers G, so the sampling
instant needs no separate timing.

When CLK falls, TRK falls first and opens the bypass of R_G. HLDB then falls and HLD
rises, which moves the tail current from H to G and is the real sampling instant. When
CLK rises the order is reversed, so the tail returns to H before the bypass closes. The
sign-off's phase run at tt (extracted core) reads these times after the clock source
falls through half the supply, the same in both modes:

| Edge, at half the supply | Time |
|---|---|
| TRK falls | 0.4 ns |
| HLDB falls | 3.8 ns |
| HLD rises (sampling instant) | 3.9 ns |

The input must stay still until the sampler is off. The multiplexer may move to the next
channel from 20 ns after CLK falls, as in the droop bench's step case; an input that
changes earlier is partly sampled.

The gap from TRK to HLD is 3.49 ns, and the tail current breaks for 0.089 to 0.215 ns
(neither steering device above 1 % of the tail) before it reaches G. The order at the
rising edge is read from the phase generator's netlist and is not measured by a bench.

The converter should take its sample from OUT at the end of hold. The benches read the
held output 10 ns before CLK rises again.

### Modes and currents

MODE is a static pin. High (VDD) is scan mode, low (VSS) is low-power mode. Every bias
current is mirrored from the 1 uA reference into IBIAS, and MODE switches whole legs of
mirror units. The nominal currents below follow from the mirror ratios.

| Branch, each half unless noted | Scan mode | Low-power mode |
|---|---|---|
| Input follower (MFP, 40 VBPI units) | 10 uA | 4 uA |
| L follower (MLFP, 16 VBPI units) | 4 uA | 1.6 uA |
| Sampler tail (from VDD in track, from BUF in hold) | 6 uA | 1.5 uA |
| Replica drive L, from the L follower (4 units, plus 10 in low-power mode) | 1 uA | 0.88 uA |
| Output buffer | 7.5 uA | 1.9 uA |
| Output buffer fold and clamp bias, shared | 0.42 uA | 0.10 uA |
| Bias block, reference included, shared | 7.3 uA | 3.5 uA |
| Boost sense (MBK and MBP), shared | 0.58 uA at tt | 0.58 uA at tt |
| Boost into the VBPI diode (MBO), shared | 0.5 pA at tt | 0.5 pA at tt |

Each input buffer has two followers on the same input. The signal follower drives BUF,
which feeds R_G and the tail in hold, and the L follower drives RBUF, from which R_L
hangs. L's current moves with the signal near -FS, where its sink leaves saturation, and
its own follower keeps that out of BUF. The tail draws from VDD only while tracking.

The boost is there for the fs process skew, where a fast PMOS meets a slow NMOS and the
level chain sits lowest. MBN, four lvt NMOS units on MBK's 0.25 uA, copies the sampler's
Vgs, and MBP, an lvt PMOS with that Vgs as its Vsg, turns it into a current that rises
steeply when the PMOS is fast. MBT sinks up to 0.75 uA of it, and only the excess flows in
MBD and is copied 1.5 times into the VBPI diode. In both modes each signal follower then
gets 8 times the boost and each L follower 3.2 times. Every branch hangs from the
reference, with no loop. MBN is four units so that its mismatch moves the boost less
(1.60 to 2.32 uA over 10 samples at fs, 1.71 V, 85 C, against 1.40 to 2.42 uA with one
unit). The levels bench prints the boost and MBP's current beside the 0.75 uA threshold
at every corner (sign-off, extracted core). MBP carries 0.62 uA at ff, 1.89 V, 85 C, the
nearest a locked corner comes to the threshold, and 2.09 uA at fs, 1.71 V, 85 C, where the
boost is 2.02 uA. MBP's 0.33 uA at tt and the output buffer's bias currents in the table
were read from an ngspice operating point of the bias block and output buffers at tt.
The other currents of the table follow from the mirror ratios.

Averaged over a period the branches add up to 57.3 uA in scan mode and 20.7 uA in
low-power mode, or 103.1 uW and 37.3 uW at 1.8 V. The sign-off's power run measures
102.3 uW and 37.9 uW at tt (extracted core), within 1 % and 2 % of those sums.

A mode change moves the levels, so the converter must allow for it. At mid-scale and tt
the output common mode falls from 0.94 V in scan mode to 0.83 V in low-power mode, a
shift of 110 mV (sign-off, levels, extracted core).

### Level chain

Every stage is a follower, so OUTP follows INP with a gain of about 0.87, and the chain
shifts the level up by a PMOS Vsg, down by the sampler's Vgs and up again by the output
device's Vsg. The sign-off's levels run at tt in scan mode (extracted core) gives, for
one half at the end of track:

| Input INP | BUFP | HP | OUTP |
|---|---|---|---|
| 0.25 V (-FS) | 0.877 V | 0.321 V | 0.761 V |
| 0.45 V (0) | 1.070 V | 0.500 V | 0.935 V |
| 0.65 V (+FS) | 1.263 V | 0.680 V | 1.110 V |

As a worked example take +FS, with INP at 0.65 V and INN at 0.25 V. BUFP sits 0.61 V
above INP, HP 0.58 V below BUFP, and OUTP 0.43 V above HP, at 1.110 V. OUTN sits at
0.761 V, so the differential output is 0.349 V for 0.4 V in, a gain of 0.87 in track
(0.883 for the held samples). In hold at -FS, G sits 0.76 V below BUF at 0.053 V while H
holds about 0.32 V, so the sampler is well off. In low-power mode the same input gives
0.999 V and 0.651 V on the outputs, which is 0.348 V differential around 0.83 V.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | |
| VSS | ground | 0 V | |
| INP, INN | analog input | 0.25 to 0.65 V | 0.45 V common mode, 0.8 V peak-to-peak differential full scale |
| CLK | digital input | 0 to VDD | high is track, the falling edge samples, 50 % duty at 1 MHz or 125 kHz |
| MODE | digital input, static | 0 or VDD | VDD is scan mode, VSS is low-power mode |
| IBIAS | current input | 1 uA | reference current from VDD flowing into the pin, which sinks it to VSS through a diode-connected NMOS |
| OUTP, OUTN | analog output | 0.66 to 1.12 V at tt | OUTP - OUTN has the sign of INP - INN, 2 pF load each |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Input full scale | 0.8 V peak-to-peak differential around 0.45 V |
| Input source (the multiplexer, as in the benches) | 2 kOhm in series and 0.5 pF to VSS on each input |
| Clock source (as in the benches) | 50 Ohm, 1 ns edges |
| Load on each output | 2 pF (cap_mim_m3_1), the converter's sampling array |
| Reference current | 1 uA into IBIAS |

## Results

Every figure below comes from one of these runs. In each of them the sampler core is the
drawn core extracted from its layout (capacitance only), and the other leaves are their
schematics with estimated wire loads.

- Sign-off: `signoff run signoff/wacsf.toml` in the CI run on commit 27f826c, at tt
  (1.8 V, 25 C), ss_cold and ff_hot, with 10 fixed-seed mismatch samples at tt. Droop
  runs at 85 C. The stability bench runs the output buffer and bias block alone, with H
  from 0.15 to 0.9 V. The model's rows come from the same run, with the real-number
  model's parameters taken from transistor runs at the same corner, and the noise is an
  estimate.
- Skew: `signoff run signoff/wacsf_skew.toml` in the same CI run (see Process skews).
- Core: `signoff run signoff/wacsf_core.toml` on the circuit of commit 0833ea4, for the
  area. The drawn core has not changed since.
- Fresh: `make datasheet` on the circuit of commit 27f826c (run on commit ad1f62b, whose
  circuit is the same), the plotted benches at tt (droop at 85 C).

Each corner has a column for scan mode and one for low-power mode. The droop rows hold
in low-power mode alone, whose hold is the longer.

| Figure | Bench | tt, scan | tt, low power | ss_cold, scan | ss_cold, low power | ff_hot, scan | ff_hot, low power | Limit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Tracking error of held samples | function | 0.008 % | 0.007 % | 0.005 % | 0.013 % | 0.014 % | 0.019 % | at most 0.5 % | sign-off, extracted core |
| Tracking error, worst of 10 mismatch samples | function | 0.010 % | 0.014 % | | | | | at most 0.5 % | sign-off, extracted core |
| SFDR, 64 points, bin 29 | sfdr_scan, sfdr_lp | 85.9 dB | 77.9 dB | 68.7 dB | 73.8 dB | 71.8 dB | 69.6 dB | at least 54 dB | sign-off, extracted core |
| Second harmonic, same record | sfdr_scan, sfdr_lp | -88.5 dBc | -92.5 dBc | -89.5 dBc | -91.1 dBc | -93.2 dBc | -101.7 dBc | reported | sign-off, extracted core |
| SNDR, 1024 points, bin 461 | model | 58.9 dB | 60.4 dB | 59.8 dB | 61.1 dB | 57.7 dB | 59.2 dB | at least 51 dB | sign-off, model |
| SFDR of the model against the transistors, sfdr_scan's record | model | 85.5 against 85.9 dB (0.39 dB) | | 70.2 against 68.7 dB (1.48 dB) | | 72.0 against 71.8 dB (0.26 dB) | | at most 2 dB at tt | sign-off, model and extracted core |
| HD2 and HD3 of the model minus the transistors', same record | model | +1.2 and -3.0 dB | | -1.0 and -1.5 dB | | +1.0 and -0.3 dB | | goal 2 dB each at tt (open) | sign-off, model and extracted core |
| Noise at the output, rms differential | model | 290 uV | 242 uV | 257 uV | 225 uV | 321 uV | 259 uV | reported | sign-off, estimate from .noise and kT/C |
| Acquisition error after a full-scale step | acq_scan, acq_lp | 0.0007 mV | 0.00006 mV | 0.0035 mV | 0.0008 mV | 0.0024 mV | 0.00006 mV | at most 0.4 mV | sign-off, extracted core |
| Hold-mode feed-through, 200 kHz full scale | feedthrough | -70.2 dB | -68.3 dB | -65.4 dB | -64.4 dB | -77.1 dB | -77.1 dB | at most -50 dB | sign-off, extracted core |
| Feed-through, worst of 10 mismatch samples | feedthrough | -64.2 dB | -62.9 dB | | | | | at most -50 dB | sign-off, extracted core |
| Droop over the 4 us hold, 85 C | droop | | 0.17 mV | | 0.17 mV | | 0.23 mV | at most 0.4 mV | sign-off, extracted core |
| Held output after a full-scale input step in hold, 20 ns after CLK falls, 85 C | droop | | 0.26 mV | | 0.23 mV | | 0.39 mV | at most 0.4 mV (project's own row) | sign-off, extracted core |
| Sampling pedestal at full scale | pedestal | 3.8 mV | 1.6 mV | 4.3 mV | 2.0 mV | 3.6 mV | 1.2 mV | reported | sign-off, extracted core |
| Pedestal, departure from its straight line | pedestal | 0.010 mV | 0.016 mV | 0.063 mV | 0.018 mV | 0.009 mV | 0.002 mV | at most 0.1 mV (project's own row) | sign-off, extracted core |
| Supply power, reference included | power | 102.3 uW | 37.9 uW | | | | | at most 180 uW and 40 uW at tt | sign-off, extracted core |
| Output buffer phase margin, H from 0.15 to 0.9 V | stability | 67.9 deg | 73.3 deg | 65.8 deg | 68.4 deg | 70.9 deg | 79.7 deg | at least 60 deg | sign-off, schematic (output buffer and bias block) |
| TRK falling to HLD rising | phase | 3.49 ns | 3.49 ns | 4.41 ns | 4.41 ns | 3.03 ns | 3.03 ns | at least 1 ns (project's own row) | sign-off, extracted core |
| Break of the tail current at the sampling edge, least | phase | 0.109 ns | 0.089 ns | 0.191 ns | 0.171 ns | 0.068 ns | 0.053 ns | at least 0.02 ns (project's own row) | sign-off, extracted core |
| Output device Vsd - Vdsat, least of -FS, 0, +FS, both halves | levels | 0.56 V | 0.49 V | 0.80 V | 0.73 V | 0.32 V | 0.25 V | at least 0.15 V (project's own row) | sign-off, extracted core |
| Output sink Vds - Vdsat, least, both halves | levels | 0.069 V | 0.063 V | 0.067 V | 0.059 V | 0.075 V | 0.070 V | at least 0.05 V (project's own row) | sign-off, extracted core |
| Gate drop BUF - G in hold, least, with the step cases | droop | 0.76 V | 0.72 V | 0.88 V | 0.86 V | 0.61 V | 0.55 V | at least 0.9 V (project's own row, out of reach) | sign-off, extracted core |
| Sampler Vgs - Vth in hold with a full-scale step, worst | droop | -0.49 V | -0.50 V | -0.58 V | -0.58 V | -0.37 V | -0.38 V | reported | sign-off, extracted core |
| Held gain, output over input | function | 0.883 | 0.874 | 0.902 | 0.894 | 0.852 | 0.842 | reported | sign-off, extracted core |
| Held gain, 10 mismatch samples | function | 0.882 to 0.884 | 0.873 to 0.875 | | | | | reported | sign-off, extracted core |
| Offset at the output, untrimmed | function | -0.22 mV | -0.21 mV | -0.19 mV | -0.19 mV | -0.26 mV | -0.23 mV | reported | sign-off, extracted core |
| Offset, 10 mismatch samples | function | -30.2 to +34.8 mV | -29.7 to +34.8 mV | | | | | reported | sign-off, extracted core |
| Output common mode | function | 0.93 V | 0.82 V | 1.15 V | 1.04 V | 0.72 V | 0.60 V | reported | sign-off, extracted core |
| Core area (samplers, replicas, steering, tail sinks, hold capacitors) | wacsf_core | 8032 um2 | | | | | | reported | core run, layout |

The gate drop and the sampler's turn-off come from the droop bench at each corner's own
temperature, which for tt and ss_cold is not the 85 C of the droop rows. The third
harmonic (bin 23) is the largest spur in every SFDR run but one, so it equals minus the
SFDR. In sfdr_scan at tt the fifth harmonic (bin 17) is the largest, at -85.9 dBc, with
the third at -87.5 dBc.

One row of the specification's plan is missed. The gate drop in hold (BUF - G) reaches
only 0.55 V at ff_hot against the 0.9 V the plan asks for, because BUF itself sits low at
-FS. The sampler still stays 0.37 V below its threshold with a full-scale input step in
hold, and the droop with that step meets its limit. A mode change moves OUT by 110 mV at
tt, so the converter must take a common mode that moves with MODE.

### Process skews

The kit's fs corner pairs a fast PMOS with a slow NMOS, so the input follower's Vsg falls
while the sampler's Vgs rises and the level chain sits lowest. The sf corner does the
reverse and puts BUF nearest VDD. A separate configuration runs the level, SFDR and
acquisition benches at both ends, each with the low supply, with 10 mismatch samples of
the levels bench at fs (the skew configuration in the CI run on commit 27f826c, extracted
core; power at sf from make power-table on the same circuit).

| Figure | fs, 1.71 V, 85 C, scan | fs, low power | sf, 1.71 V, -20 C, scan | sf, low power | Limit |
|---|---|---|---|---|---|
| Output device Vsd - Vdsat, least of -FS, 0, +FS, both halves (skew_m1_headroom) | 0.225 V | 0.208 V | 1.012 V | 0.945 V | at least 0.2 V |
| The same, least over 10 mismatch samples at fs (skew_m1_headroom_mc) | | 0.161 V (sample 2) | | | at least 0.15 V |
| Output sink Vds - Vdsat, least, both halves (skew_sink_headroom) | 0.075 V | 0.069 V | 0.067 V | 0.060 V | at least 0.05 V |
| VDD - BUF in track at the top of the range (skew_buf_room) | 0.478 V | 0.534 V | 0.252 V | 0.336 V | at least 0.2 V |
| SFDR, 64 points, bin 29 (skew_sfdr_scan, skew_sfdr_lp) | 67.8 dB | 67.3 dB | 67.8 dB | 76.0 dB | at least 54 dB |
| Acquisition error after a full-scale step (skew_acq_scan, skew_acq_lp) | 0.0083 mV | 0.00005 mV | 0.0066 mV | 0.00007 mV | at most 0.4 mV |
| Supply power, reference included (skew_power_scan, skew_power_lp) | 180.9 uW | 119.8 uW | 93.1 uW | 34.4 uW | at most 182 and 121 uW at fs |
| Boost into VBPI | 2.02 uA | 2.02 uA | 17 fA | 17 fA | |
| Signal follower's current in track, -FS | 26.0 uA | 20.2 uA | 9.6 uA | 3.9 uA | |

At fs the boost raises each signal follower's current from 10 and 4 uA to about 26 and
20 uA, which lifts H at -FS to 0.27 V in scan mode and 0.29 V in low-power mode. The
output buffer's fold bias holds X a few UT above its sink's own Vdsat (0.12 to 0.15 V
at 85 C at every process), so the output device keeps 0.2 V there. The third harmonic
is again the largest spur (-67.8 and -67.3 dBc at fs). The other crossings of process,
supply, temperature and passives that the locked corners leave out are tabulated in
wacsf at the crossings (`make crossings` on the circuit of commit cf97c5e, extracted
core), and every row is met there.

### Supply power

Power at every locked corner and skew, at both ends of the supply range and in both
modes, is in doc/power.md (`make power-table` on commit 41ef0c0, whose circuit is 27f826c's, extracted
core). At 1.89 V it is 112.8 and 42.0 uW at ff, 85 C, and 206.8 and 137.4 uW at fs, 85 C,
where the boost is on. Low-power mode at fs draws about three times its typical power,
because the boost adds the same current in both modes (a boost that followed the mode
would move BUF by about 0.24 V at a mode change there).

### Spectra

Each spectrum is taken from the held samples of a full-scale sine at bin 29 of a 64-point
record, read 10 ns before the end of each hold (fresh run). In scan mode the largest
spur is the fifth harmonic (bin 17) at -85.9 dBc, with the third (bin 23) at -87.5 dBc
and the second (bin 6) at -88.5 dBc. In low-power mode the third harmonic is the largest
at -77.9 dBc, with the second at -92.5 dBc.

![Held output spectrum, scan mode](datasheet_sfdr_scan.png)

![Held output spectrum, low-power mode](datasheet_sfdr_lp.png)

### Acquisition

The input steps from -FS to +FS at the start of a track phase, and the output is shown
against its held value four periods later (fresh run). The held sample is within 0.7 uV
of its settled value after one track phase in scan mode and 0.06 uV in low-power mode.
The output overshoots the step by about 0.2 V differential about 100 ns after it and is
back within 1 mV some 270 ns after it in scan mode, because the falling half's fold node
X swings high while the sampler slews and takes time to return through the output sink
(design notes). The steps of about 3.8 mV (scan) and 1.6 mV (low power) at each edge are
the sampling pedestal, whose straight-line part over the input range is a gain error.

![Acquisition of a full-scale step](datasheet_acq.png)

### Feed-through

The clock is stopped in hold at 20 us while a 200 kHz full-scale sine drives the input
(fresh run). The held output carries about 107 uV of the input in scan mode and 134 uV
in low-power mode (amplitude), which is the feed-through row's -70.2 and -68.3 dB of the
tracked output's 0.349 and 0.348 V in the same runs. The replica covers a little more
than the sampler's own coupling, because the drawn core also couples each half's gate
and tail tracks onto both hold nodes equally, which keeps a full-scale input step in
hold off the held value. Low-power mode couples more than scan mode, because L's sink
was cut to ten low-power units so that droop_mux meets its limit at ff_hot, and that
moves L's hold level in low-power mode alone.

![Hold-mode feed-through](datasheet_feedthrough.png)

### Droop

The plot shows the three held levels in the 4 us hold of low-power mode at 85 C (fresh
run). The first 0.5 us is the output buffer settling from the pedestal, and the droop
figure is read from 0.5 us to the end of hold, scaled to 4 us.

![Droop in low-power mode](datasheet_droop.png)

### Noise and the model

ngspice has no periodic noise analysis and its devices make no noise in a transient, so
the noise of the held output is an estimate. The model bench counts each source once:
kT/C of the hold capacitor for the samplers, the tail sinks' and steering devices',
input buffer's and gate block's .noise at H in track (scaled by the output buffer's gain
of about 0.97), and the output buffer's .noise at OUT with H held. The tail's devices are
counted on top of kT/C because in track their current noise flows into H through the
sampler. From the sign-off's model bench at tt, differential rms, all but the output buffer's
referred to H (they reach the output through the output buffer's gain):

| Source | Scan | Low power |
|---|---|---|
| kT/C of C_H (0.99 pF per side) | 91 uV | 91 uV |
| Tail sinks and steering devices, .noise at H in track | 106 uV | 98 uV |
| Input buffer, .noise at H in track | 147 uV | 100 uV |
| Gate block, .noise at H in track | 64 uV | 44 uV |
| Output buffer, .noise at OUT with H held | 203 uV | 175 uV |
| Total at the output | 290 uV | 242 uV |
| Samplers and replicas, .noise at H in track (not in the total) | 99 uV | 91 uV |
| Whole core, same run (not in the total) | 145 uV | 134 uV |

The total is 58.6 dB below a full-scale sine at the output (0.35 V peak) in scan mode.
At ff_hot it rises to 321 uV in scan mode, with kT/C at 107 uV. The output buffer's share
rose from 191 to 203 uV at tt with its wider sink and fold bias. The samplers' own .noise
comes within 10 % of kT/C, so it is not counted again, and the whole core's row is
printed for comparison only.

The SNDR rows come from the real-number model (model/wacsf.sv), whose gain, second- and
third-order terms, pedestal, level-dependent time constant, feed-through, droop and noise
are taken from transistor runs at the same corner, with the core extracted. Held samples
of a moving input carry second-, third- and fifth-order terms beyond the static curve,
because their delay moves with the level. The model bench fits them, and a time constant
with first to sixth powers of the level, from 24 held samples of a full-scale sine at
0.31 of the sampling rate. The model runs 1024-point coherent records at bin 461, which
is 0.450 MHz at 1 MS/s and 56.3 kHz at 125 kS/s. On the sfdr_scan record the model gives
85.5 dB against the transistors' 85.9 dB at tt, 70.2 against 68.7 dB at ss_cold and 72.0
against 71.8 dB at ff_hot (sign-off). Its HD2 is 1.2 dB above the transistors' at tt and
its HD3 3.0 dB below, against a goal of 2 dB for each, which stays open.

The model can't represent a sampler that stays partly on in hold. Its only path from the
input to the held value is one feed-through share, fitted in phase at 200 kHz, so it
takes the size of a leak through the sampler's channel but not the distortion that comes
with it. With one unit in the scan-mode leg of the tail mirror (a planted fault) the
sampler is not turned off in hold, and at tt the transistors read 36.7 dB of SFDR on the
sfdr_scan record against 48.8 dB from the model refitted from them (the sign-off's fault
run with the fault applied, extracted core). The fault is caught twice, by
model_agreement at 12.1 dB (at most 2 dB) and by sndr_model_scan, whose model reads
48.3 dB (at least 51 dB). The model also takes no input common mode, supply, temperature, reference
current, source or load of its own, and it holds only for the corner and the benches it
was fitted at. It doesn't clip beyond full scale or slew, samples at the falling edge of
CLK without the phase generator's delay or jitter, shows none of the output's overshoot
on a full-scale step, and uses one droop rate and one
feed-through share for each mode at every level and frequency. Its droop is fitted at
the corner's own temperature (25 C at tt), not at the 85 C of the droop row. Its noise
is one white draw for each held sample, and its parameters carry no mismatch.

## Layout

The core holds both samplers with their replicas, the steering devices, the tail sinks
and the hold capacitors, mirrored about one axis, with each hold capacitor drawn as four
common-centroid units. It is clean in DRC and LVS and measures 8032 um2 (core run). The
input buffers, gate networks, output buffers, bias block and phase generator are not drawn
and are simulated as schematics.

![wacsf core layout](wacsf_core_layout.png)

The plots are made by `make datasheet` (doc/datasheet_plots.tcl), here on commit ad1f62b
at tt with the core extracted, and the layout picture by `make layout-png`.

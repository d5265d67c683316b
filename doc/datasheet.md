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
| Output buffer cascode bias, shared | 0.5 uA | 0.13 uA |
| Bias block, reference included, shared | 7.3 uA | 3.5 uA |
| Boost sense (MBK and MBP), shared | 0.62 uA at tt | 0.62 uA at tt |
| Boost into the VBPI diode (MBO), shared | 0.5 pA at tt | 0.5 pA at tt |

Each input buffer has two followers on the same input. The signal follower drives BUF,
which feeds R_G and the tail in hold, and the L follower drives RBUF, from which R_L
hangs. L's current moves with the signal near -FS, where its sink leaves saturation, and
its own follower keeps that out of BUF. The tail draws from VDD only while tracking.

The boost is there for the fs process skew, where a fast PMOS meets a slow NMOS and the
level chain sits lowest. MBN, an lvt NMOS on MBK's 0.25 uA, copies the sampler's Vgs, and
MBP, an lvt PMOS with that Vgs as its Vsg, turns it into a current that rises steeply when
the PMOS is fast. MBT sinks up to 0.75 uA of it, and only the excess flows in MBD and is
copied 1.5 times into the VBPI diode. In both modes each signal follower then gets 8
times the boost and each L follower 3.2 times. Every branch hangs from the reference,
with no loop. The levels bench prints the boost as 0.5 pA at tt, 4 fA at ss_cold and
6 nA at ff_hot (sign-off, extracted core), and 2.04 uA at fs, 1.71 V, 85 C (skew run,
see Process skews below). MBP's 0.37 uA at tt was read from an ngspice operating point
of the sign-off's power netlist at tt (extracted core). The other currents of the table
follow from the mirror ratios.

Averaged over a period the branches add up to 57.4 uA in scan mode and 20.8 uA in
low-power mode, or 103.4 uW and 37.4 uW at 1.8 V. The sign-off's power run measures
102.4 uW and 37.9 uW at tt (extracted core), within 1 % and 2 % of those sums.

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
| 0.25 V (-FS) | 0.877 V | 0.321 V | 0.767 V |
| 0.45 V (0) | 1.070 V | 0.500 V | 0.941 V |
| 0.65 V (+FS) | 1.263 V | 0.680 V | 1.116 V |

As a worked example take +FS, with INP at 0.65 V and INN at 0.25 V. BUFP sits 0.61 V
above INP, HP 0.58 V below BUFP, and OUTP 0.44 V above HP, at 1.116 V. OUTN sits at
0.767 V, so the differential output is 0.349 V for 0.4 V in, a gain of 0.87 in track
(0.882 for the held samples). In hold at -FS, G sits 0.76 V below BUF at 0.053 V while H
holds about 0.32 V, so the sampler is well off. In low-power mode the same input gives
1.005 V and 0.658 V on the outputs, which is 0.347 V differential around 0.83 V.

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
schematics with estimated wire loads. The model's figures come from the real-number model
with its parameters taken from transistor runs at the same corner, and the noise is an
estimate.

- Sign-off: `signoff run signoff/wacsf.toml` on the circuit of commit 0833ea4, at tt
  (1.8 V, 25 C), ss_cold and ff_hot, with 10 fixed-seed mismatch samples at tt. Droop
  runs at 85 C.
- Core: `signoff run signoff/wacsf_core.toml` on the same circuit, for the area.
- Fresh: `make datasheet` on the same circuit, the plotted benches at tt (droop at
  85 C), which repeat the sign-off's typical figures.
- Stability: `signoff sim signoff/wacsf.toml stability --corner CORNER` at tt, ss_cold
  and ff_hot on commit 3cba187, with the loop opened at H from 0.15 to 0.9 V. The
  stability bench runs the output buffer and bias block alone, and neither has changed
  since commit 0833ea4.

Typical is tt, 1.8 V, 25 C. The worst column gives the worse of the two modes and names
its corner.

| Figure | Bench | Scan, tt | Low power, tt | Worst | Limit | Source |
|---|---|---|---|---|---|---|
| SFDR, 64 points, bin 29 | sfdr_scan, sfdr_lp | 68.1 dB | 67.1 dB | 65.5 dB (ss_cold, low power) | at least 54 dB | extracted core, sign-off and fresh |
| SNDR, 1024 points, bin 461 | model | 59.0 dB | 60.0 dB | 58.2 dB (ff_hot, scan) | at least 51 dB | model, sign-off |
| SFDR of the model against the transistors, sfdr_scan's record | model | 66.8 against 68.1 dB | | 1.3 dB (tt) | at most 2 dB at tt | model and extracted core, sign-off |
| Noise at the output, rms differential | model | 266 uV | 228 uV | 300 uV (ff_hot, scan) | reported | estimate from .noise and kT/C, sign-off |
| Acquisition error after a full-scale step | acq_scan, acq_lp | 0.0033 mV | 0.0001 mV | 0.0033 mV (tt, scan) | at most 0.4 mV | extracted core, sign-off and fresh |
| Hold-mode feed-through, 200 kHz full scale | feedthrough | -67.8 dB | -73.9 dB | -64.8 dB (ss_cold, scan) | at most -50 dB | extracted core, sign-off and fresh |
| Feed-through, worst of 10 mismatch samples | feedthrough | | | -63.7 dB (tt, sample 6) | at most -50 dB | extracted core, sign-off |
| Droop over the 4 us hold, 85 C | droop | | 0.11 mV | 0.20 mV (ff_hot) | at most 0.4 mV | extracted core, sign-off and fresh |
| Held output after a full-scale input step in hold, 85 C | droop | | 0.24 mV | 0.32 mV (ff_hot) | at most 0.4 mV (project's own row) | extracted core, sign-off and fresh |
| Sampling pedestal at full scale | pedestal | 3.9 mV | 1.6 mV | 4.2 mV (ss_cold, scan) | reported | extracted core, sign-off |
| Pedestal, departure from its straight line | pedestal | 0.032 mV | 0.019 mV | 0.069 mV (ss_cold, scan) | at most 0.1 mV (project's own row) | extracted core, sign-off |
| Supply power, reference included | power | 87.1 uW | 30.9 uW | | at most 180 uW and 40 uW at tt | extracted core, sign-off |
| Output buffer phase margin, H from 0.15 to 0.9 V | stability | 71.0 deg | 75.0 deg | 71.0 deg (tt, scan) | at least 60 deg | schematic (output buffer and bias block), stability |
| Offset at the output, untrimmed | function | -0.23 mV | -0.22 mV | | reported | extracted core, sign-off |
| Offset, 10 mismatch samples | function | -18.6 to +24.2 mV | -18.4 to +24.3 mV | | reported | extracted core, sign-off |
| Gain error against a gain of 1, untrimmed | function | -12.2 % | -14.4 % | -18.2 % (ff_hot, low power) | reported | extracted core, sign-off |
| Gain error, 10 mismatch samples | function | -12.5 to -12.1 % | -14.8 to -14.1 % | | reported | extracted core, sign-off |
| Output common mode | function | 0.93 V | 0.81 V | 0.58 V (ff_hot, low power) to 1.15 V (ss_cold, scan) | reported | extracted core, sign-off |
| Core area (samplers, replicas, steering, tail sinks, hold capacitors) | wacsf_core | 8032 um2 | | | reported | layout, core run |

One row of the specification's plan is missed: the gate drop in hold (BUF - G) reaches
only 0.53 V at ff_hot against the 0.9 V the plan asks for, because BUF itself sits low at
-FS. The sampler still stays 0.38 V below its threshold with a full-scale input step in
hold, and the droop with that step meets its limit. Outside the locked corners, at fs,
1.71 V and 85 C, the level chain bottoms out at -FS and the output device leaves
saturation, and sfdr_lp read 29.1 dB there. No single sizing of the chain fits that
corner and the top of the range at sf, 1.71 V, -20 C. A mode change moves OUT by 119 mV
at tt, so the converter must take a common mode that moves with MODE.

### Spectra

Each spectrum is taken from the held samples of a full-scale sine at bin 29 of a 64-point
record, read 10 ns before the end of each hold (fresh run). The third harmonic (bin 23)
is the largest spur, 68 dB below the signal in scan mode and 67 dB in low-power mode.

![Held output spectrum, scan mode](datasheet_sfdr_scan.png)

![Held output spectrum, low-power mode](datasheet_sfdr_lp.png)

### Acquisition

The input steps from -FS to +FS at the start of a track phase, and the output is shown
against its held value four periods later (fresh run). The held sample is within 3.3 uV
of its settled value after one track phase in scan mode and 0.1 uV in low-power mode.
The steps of about 4 mV (scan) and 1.6 mV (low power) at each edge are the sampling
pedestal, whose straight-line part over the input range is a gain error.

![Acquisition of a full-scale step](datasheet_acq.png)

### Feed-through

The clock is stopped in hold at 20 us while a 200 kHz full-scale sine drives the input
(fresh run). The held output carries about 143 uV of the input in scan mode and 69 uV in
low-power mode (amplitude), which is the feed-through row's -67.8 and -73.9 dB of the
full-scale output, 0.351 and 0.342 V at the held gains of 0.878 and 0.856. The replica
covers a little more than the sampler's own coupling, because the drawn core also
couples each half's gate and tail tracks onto both hold nodes equally, which keeps a
full-scale input step in hold off the held value.

![Hold-mode feed-through](datasheet_feedthrough.png)

### Droop

The plot shows the three held levels in the 4 us hold of low-power mode at 85 C (fresh
run). The first 0.5 us is the output buffer settling from the pedestal, and the droop
figure is read from 0.5 us to the end of hold, scaled to 4 us.

![Droop in low-power mode](datasheet_droop.png)

### Noise and the model

ngspice has no periodic noise analysis and its devices make no noise in a transient, so
the noise of the held output is an estimate. The model bench counts each source once:
kT/C of the hold capacitor for the sampler, the input buffer's and gate block's .noise at
H in track (scaled by the output buffer's gain of about 0.97), and the output buffer's
.noise at OUT with H held. From the sign-off's model bench at tt, differential rms, all
but the output buffer's referred to H (they reach the output through the output buffer's
gain):

| Source | Scan | Low power |
|---|---|---|
| kT/C of C_H (0.99 pF per side) | 91 uV | 91 uV |
| Core, .noise at H in track (not in the total) | 146 uV | 134 uV |
| Samplers alone, same run (not in the total) | 99 uV | 91 uV |
| Tail sinks and steering devices, same run (not in the total) | 107 uV | 98 uV |
| Input buffer, .noise at H in track | 151 uV | 108 uV |
| Gate block, .noise at H in track | 70 uV | 46 uV |
| Output buffer, .noise at OUT with H held | 191 uV | 177 uV |
| Total at the output | 266 uV | 228 uV |

The total is 59.4 dB below a full-scale sine at the output (0.35 V peak) in scan mode.
At ff_hot it rises to 300 uV in scan mode, with kT/C at 107 uV.

The three core rows come from the .noise run in track that gives the input buffer's and
gate block's rows, with the core's devices read apart, in `signoff sim signoff/wacsf.toml
model --corner tt` on commit 671d476 (extracted core, the same circuit as the sign-off,
whose other rows it repeats). The estimate counts kT/C for the core. The samplers alone
come within 10 % of it, but the tail's devices add about as much again, because in track
their current noise flows into H through the sampler, and the estimate leaves that out.
With the core's row in place of kT/C the total at the output would be 288 uV in scan mode
and 247 uV in low-power mode at tt.

The SNDR rows come from the real-number model (model/wacsf.sv), whose gain, second- and
third-order terms, pedestal, level-dependent time constant, feed-through, droop and noise
are taken from transistor runs at the same corner, with the core extracted. It runs
1024-point coherent records at bin 461, which is 0.450 MHz at 1 MS/s and 56.3 kHz at
125 kS/s. On the sfdr_scan record the model gives 66.8 dB against the
transistors' 68.1 dB at tt, 68.5 against 67.7 dB at ss_cold and 75.7 against 74.7 dB at
ff_hot.

The model can't represent a sampler that stays partly on in hold. Its only path from the
input to the held value is one feed-through share, fitted in phase at 200 kHz, so it
takes the size of a leak through the sampler's channel but not the distortion that comes
with it. With one unit in the scan-mode leg of the tail mirror (a planted fault) the
sampler is not turned off in hold, and at tt the transistors read 36.9 dB of SFDR on the
sfdr_scan record against 61.6 dB from the model refitted from them (model bench on
commit 671d476 with the fault applied, extracted core). The model also takes no input
common mode, supply, temperature, reference current, source or load of its own, and it
holds only for the corner and the benches it was fitted at. It doesn't clip beyond full
scale or slew, samples at the falling edge of CLK without the phase generator's delay or
jitter, and uses one droop rate and one feed-through share for each mode at every level
and frequency. Its droop is fitted at the corner's own temperature (25 C at tt), not at
the 85 C of the droop row. Its noise is one white draw for each held sample, and its
parameters carry no mismatch.

## Layout

The core holds both samplers with their replicas, the steering devices, the tail sinks
and the hold capacitors, mirrored about one axis, with each hold capacitor drawn as four
common-centroid units. It is clean in DRC and LVS and measures 8032 um2 (core run). The
input buffers, gate networks, output buffers, bias block and phase generator are not drawn
and are simulated as schematics.

![wacsf core layout](wacsf_core_layout.png)

The plots are made by `make datasheet` (doc/datasheet_plots.tcl) and the layout picture by
`make layout-png`.

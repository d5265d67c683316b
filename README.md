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
Ding). A static MODE pin scales the bias between the two rates.

```
 INP --[inbuf]-- BUFP --[gate]-- GP ---> M_S --+-- HP --[outbuf]-- OUTP  (2 pF)
                  |               LP --.       |
                  |                     \      C_H, M_C gated by LN
                  |                      `---> M_C on HN
 INN --[inbuf]-- BUFN --[gate]-- GN ---> M_S --+-- HN --[outbuf]-- OUTN  (2 pF)
                                  LN ---> M_C on HP
 CLK --[phase]-- TRK TRKB HLD HLDB    IBIAS, MODE --[bias]-- VBPI VBNS VBNL VBPO VBNO
```

## Results at the typical corner

Every figure below comes from the schematic (leaf netlists built from the xschem
sources, estimated wire loads in the top level) at tt, 1.8 V, 25 C, in the run
`signoff run signoff/wacsf.toml`, from the bench named in the second column. The droop
rows run at 85 C as the specification asks. The worst corner of each row is in
build/signoff/wacsf/spec/table.md after a run.

| Figure | Bench | Scan (1 MS/s) | Low power (125 kS/s) | Limit |
|---|---|---|---|---|
| Tracking error of held samples | function | 0.026 % | 0.021 % | at most 0.5 % |
| SFDR, 64 points, bin 29 | sfdr_scan, sfdr_lp | 67.0 dB | 67.5 dB | at least 54 dB |
| Acquisition error after a full-scale step | acq_scan, acq_lp | 0.008 mV | 0.055 mV | at most 0.4 mV |
| Hold-mode feed-through, 200 kHz | feedthrough | -93.9 dB | -85.0 dB | at most -50 dB |
| Feed-through, worst of 10 mismatch samples | feedthrough | -72.9 dB (both modes) | | at most -50 dB |
| Droop over 4 us, 85 C | droop | | 0.096 mV | at most 0.4 mV |
| Droop with a full-scale input step in hold, 85 C | droop | | 0.014 mV | at most 0.4 mV (own row) |
| Supply power, reference included | power | 87.2 uW | 32.3 uW | 180 uW and 40 uW |
| Output buffer phase margin, worst | stability | 71.6 deg (both modes) | | at least 60 deg |
| Output device Vsd - Vdsat, worst of -FS, 0, +FS | levels | 0.36 V (both modes) | | at least 0.05 V (own row) |
| Gate drop I_S R_G in hold, least | levels | 0.96 V | 1.01 V | at least 0.9 V (own row) |
| Gain, held output over input | function | 0.883 | 0.862 | reported |
| Output common mode | function | 0.93 V | 0.81 V | reported |

Every transistor row is met at tt, ss_cold and ff_hot on the schematic. The real-number
model, the drawn core and the planted faults are not built yet, so the model rows and
those parts stand open in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines
(`signoff help`). It runs every bench at the locked corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending the last line reads SIGNOFF OPEN.

## Running it

On a fresh machine with the kit under $PDK_ROOT, two commands do everything. The
first builds the netlists and runs the function bench at tt, printing the held samples.
The second builds everything from source, runs the whole sign-off and the measurement
tests, and prints the open items.

```
make function
make check
```

`make levels` prints the level table of the design notes (BUF, H, OUT, G and L in hold,
the stack floors, the output device's margin and the gate drop) at the three corners in
both modes. `signoff sim signoff/wacsf.toml BENCH --corner tt` runs one bench while
working. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: wacsf_inbuf, wacsf_gate, wacsf_core, wacsf_outbuf, wacsf_bias, wacsf_phase |
| spice/ | wacsf.spice, the top level with the estimated wire loads |
| benches/ | ngspice decks and their Tcl post scripts |
| meas/ | the Tcl measurement package (spectrum, settling, sine and line fits) |
| tests/ | tcltest cases of meas/, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design notes |

The leaf schematics were first placed from the sized netlists by a throwaway placement
script and are kept and edited as schematics.

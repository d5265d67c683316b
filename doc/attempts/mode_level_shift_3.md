# Mode level shift, attempt 3: input follower in W = 3 units

Attempt 2 held OUT across a mode change but cost low-power mode 12 dB of SFDR at ff_hot
and raised its droop and pedestal departure. Before changing the circuit again we looked
for the cause in scratch runs of the extracted core (each corner's models, the benches'
own stimuli, low-power mode).

## Where attempt 2's low-power losses came from

The single W = 1 unit does have less transconductance. When the tail current lands on BUF
at the sampling edge, BUF steps down about twice as far as with the old follower (ff_hot,
low-power mode, BUF at the end of hold against the end of track):

| Follower | -FS | 0 | +FS |
|---|---|---|---|
| one W = 3 device | -25 mV | -36 mV | -48 mV |
| attempt 2, one W = 1 unit on | -47 mV | -63 mV | -80 mV |

This turned out to be the smaller part, though. Attempt 2 also lifted every level of
low-power mode by about 0.1 V (BUF and H), and that lift alone does most of the damage. To
separate the two, the input common mode was moved instead of the circuit: +0.105 V puts
the old follower at attempt 2's low-power levels, and -0.105 V puts attempt 2's follower
at the old levels.

| Low-power figure | Old follower | Old follower, levels raised | Attempt 2, levels lowered | Attempt 2 |
|---|---|---|---|---|
| sfdr_lp, ff_hot | 74.4 dB | 65.5 dB | 70.0 dB | 62.5 dB |
| droop, tt, 85 C | 0.143 mV | 0.229 mV | 0.131 mV | 0.220 mV |
| pedestal departure, ss_cold | 0.059 mV | 0.316 mV | 0.041 mV | 0.249 mV |

The first and last columns come from `signoff sim`, the middle two from scratch runs.
Scratch runs of attempt 2 read the same 62.5 dB and 0.249 mV as `signoff sim`. The largest
spur is the third harmonic in every case. It is already on H while H tracks (65.5, 76.9
and 62.7 dB for the last three columns, H sampled in mid-track), so it comes from the
level chain in track and not from the sampling edge or the output buffer.

The droop and the pedestal departure follow the level and not the follower. In low-power
hold G sits on the tail stack's floor (0.03 to 0.08 V at tt, 85 C) over most of the range,
so H - G grows with H one to one, and the held nodes leak faster. Which device carries the
extra leakage was not found. Attempt 2's follower at the old levels droops less than the
old circuit does and departs less (0.131 against 0.143 mV, 0.041 against 0.059 mV), so the
two switched-out units, their floating drains and the drain switches add nothing that
shows there. For SFDR the level costs about 9 dB and the weaker follower the other 4 dB. A
lone W = 1 follower without the idle units, at the old levels, reads 70.1 dB against 70.0
dB with them, so those 4 dB are the single unit's transconductance and nothing else.

## The change

If the low-power levels have to stay where they were, the follower can only keep equal
density across the modes by running scan mode at the old low-power density. Each unit is
now W = 3, L = 0.5 (lvt, body on source). One is always on and the other two are switched
in for scan mode at their drains, as in attempt 2. Low-power mode therefore runs on
exactly the old follower, and scan mode moves down by the old mode shift.

Low-power mode minus scan mode at mid-scale, in mV (levels, extracted core):

| Corner | BUF | H | OUT |
|---|---|---|---|
| tt | +5.5 | +64.1 | -14.6 |
| ss_cold | +3.9 | +55.1 | -17.3 |
| ff_hot | +8.3 | +75.8 | -10.3 |

Scan mode pays for it at the bottom of the range. At ff_hot and -FS, H in scan mode sits
at 0.174 V with the tail node at 0.171 V (0.29 V with the old follower), and m1_margin_v
reads at least 0.310, 0.479 and 0.152 V at tt, ss_cold and ff_hot. At the crossing fs,
1.71 V, 85 C (a scratch configuration as `make crossings` writes it, levels run once) scan
mode runs out of room: at -FS H falls to 0.016 V, the tail sink gives 1.76 uA of its 5.4
uA, and m1_margin_v reads -0.097 V (-0.058 V with the old follower, which is also this
attempt's low-power figure there). At mid-scale scan mode reads -0.005 V.

## Figures

Each figure comes from `signoff sim signoff/wacsf.toml BENCH --corner C` on the extracted
core. The old figures are those of the single W = 3 follower.

| Row | Corner | Old | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| sfdr_lp | ff_hot | 74.4 dB | 62.5 dB | 74.8 dB |
| sfdr_scan | tt | 68.4 dB | 68.2 dB | 71.4 dB |
| sfdr_scan | ss_cold | 67.2 dB | 65.6 dB | 55.9 dB |
| sfdr_scan | ff_hot | | 73.3 dB | 61.1 dB |
| pedestal_departure, scan / low power | tt | 0.022 / 0.011 mV | | 0.078 / 0.014 mV |
| pedestal_departure, scan / low power | ss_cold | 0.18 / 0.059 mV | 0.171 / 0.249 mV | 0.099 / 0.060 mV |
| pedestal_departure, scan / low power | ff_hot | | | 0.034 / 0.004 mV |
| droop, 85 C | tt | 0.14 mV | 0.220 mV | 0.144 mV |
| droop, 85 C | ss_cold | 0.16 mV | 0.255 mV | 0.163 mV |
| droop, 85 C | ff_hot | 0.23 mV | 0.208 mV | 0.233 mV |
| droop_mux, 85 C | tt | 0.50 mV | 0.564 mV | 0.500 mV |
| droop_mux, 85 C | ss_cold | 0.47 mV | 0.514 mV | 0.467 mV |
| droop_mux, 85 C | ff_hot | 0.61 mV | 0.652 mV | 0.615 mV |
| gate_drop, least | ff_hot | 0.53 V | 0.563 V | 0.496 V |
| m1_headroom | ff_hot | 0.224 V | 0.242 V | 0.152 V |

The old sfdr_scan at ff_hot was not recorded on its own (its worst corner was ss_cold at
67.2 dB). The acq, power, phase and stability benches were not run for this attempt,
because the sfdr_scan loss already decided it.

## Result

Not kept. The target of 40 mV is met and low-power mode is back to its old figures, but
sfdr_scan falls by 11 dB at ss_cold (against the old follower) and by 12 dB at ff_hot
(against attempt 2), the scan pedestal departure at tt rises from 0.022 to 0.078 mV, and
the least gate drop at ff_hot falls to 0.50 V. The scan-mode loss is the mirror image of
attempt 2's. The old follower with the input common mode lowered by 0.1 V reads 56.5 dB in
scan mode at ss_cold (scratch), against 55.9 dB for this attempt, and the third harmonic
is again on H while it tracks. At the crossing fs, 1.71 V, 85 C the tail sink leaves
saturation at -FS in scan mode. The input buffer, the Makefile and the top level are back
to the single W = 3 follower. After the return, `signoff sim` reads 74.4 dB for sfdr_lp at
ff_hot and 0.184 and 0.059 mV for the pedestal departure at ss_cold, and the level table
at tt moves BUF, H and OUT by 110, 44 and 119 mV again.

## Two other sizings

Units of W = 2 run both modes at 1.5 uA/um, against 3 and 1 uA/um for the old follower.
Most of the change lands on scan mode, where the follower is further into inversion. BUF
moves down in scan mode by 88, 74 and 104 mV at tt, ss_cold and ff_hot and up in low-power
mode by 29, 27 and 30 mV, and OUT moves across a mode change by 14, 17 and 10 mV. A second
sizing keeps one W = 2 unit always on and switches one W = 3 unit in for scan mode, which
moves scan mode down less (52 mV at ss_cold) and OUT by 37 mV at ss_cold. Scratch runs
only, extracted core:

| Figure | Old follower | W = 2 units | W = 2 on, W = 3 switched |
|---|---|---|---|
| sfdr_lp, ff_hot | 74.4 dB | 83.6 dB (H 75.3 dB) | |
| droop, tt, 85 C | 0.143 mV | 0.163 mV | |
| sfdr_scan, ss_cold | 67.2 dB | 58.2 dB | 60.8 dB |

Low-power mode takes its 30 mV well, but scan mode at ss_cold loses 6 to 9 dB. Neither
sizing was taken further.

## Why the follower alone can't give the 40 mV

A mode change moves OUT by the sum of three Vgs shifts: the follower's, the sampler's and
the output device's. The sampler and the output device both scale by 4 and nearly cancel
(OUT - BUF changes by -9, -13 and -2 mV at tt, ss_cold and ff_hot), so OUT moves with BUF.
The follower is the one term to set, and it moves H by as much as it moves OUT. Holding
OUT within 40 mV needs low-power mode lifted against scan mode by at least 79, 70 and 87
mV at tt, ss_cold and ff_hot.

The runs above show that each mode's distortion, and the low-power droop and pedestal, are
tied to where H sits in that mode, and the two modes have no room in the directions they
would have to go:

- Scan mode can't go down. At ss_cold, 52 mV lower costs 6 dB of sfdr_scan, 74 mV costs 9
  dB and 0.1 V costs 11 dB, with the third harmonic on H in track. At fs, 1.71 V, 85 C the
  tail sink already leaves saturation at -FS when scan mode is 0.12 V lower.
- Low-power mode can go up by about 30 mV. Its droop at tt, 85 C rises by 0.02 mV for 30
  mV and by 0.09 mV for 0.1 V, so the 79 to 87 mV needed with scan mode held would put the
  droop about 0.06 mV above the old figure, and sfdr_lp at ff_hot falls from 83.6 to 65.5
  dB between a lift of about 30 mV and one of 0.1 V.
- The W = 2 and W = 3 sizing is about the least scan-mode drop that still holds OUT within
  40 mV at ss_cold with low-power mode at +30 mV, and it costs 6 dB.

So no sizing of the follower, with or without switched units, holds OUT without losing one
of the modes. A route that leaves H alone in both modes is to hold the output device's
density instead, with its own units switched by MODE in the output buffer. OUT would then
move only as much as H does, which is 44 mV at tt with the old follower, so a small change
on top would still be needed. That has not been tried.

# Mode level shift, attempt 2: input follower in switched units

The input follower was one lvt device (W = 3, L = 0.5). In track it carries 9 uA in scan
mode and 3 uA in low-power mode (the input buffer's 10 and 4 uA, less the 1 uA of L), so
its Vsg, and with it BUF, moved by 110 mV at tt. It is now three units of W = 1, L = 0.5.
One unit is always on, and the other two have their drains switched to VSS by an NMOS on
MODE, so one unit carries the 3 uA of low-power mode and three carry the 9 uA of scan mode
at the same density. The switch is on the drain side because a switched source would
float. The sampler and the output buffer's input device keep their ratio of 4, and their
two shifts now nearly cancel (H rises and OUT - H falls in low-power mode).

Low-power mode minus scan mode at mid-scale, in mV (levels, extracted core):

| Corner | BUF before | BUF after | H before | H after | OUT before | OUT after |
|---|---|---|---|---|---|---|
| tt | -110.2 | +6.7 | -43.7 | +65.2 | -119.2 | -13.8 |
| ss_cold | -97.3 | +5.3 | -40.6 | +56.3 | -110.2 | -16.2 |
| ff_hot | -124.5 | +10.2 | -44.5 | +77.3 | -126.7 | -9.0 |

The W = 1 units sit lower than the W = 3 device at the same current, so BUF in scan mode is
25 mV lower at tt (20 mV at ss_cold, 33 mV at ff_hot). Low-power mode now sits about 70 mV
higher, so the lowest H at ff_hot and -FS is 0.266 V (scan mode) against 0.253 V
(low-power mode) before, and m1_margin_v reads at least 0.393, 0.554 and 0.242 V at tt,
ss_cold and ff_hot (0.364, 0.519 and 0.224 V before).

The other rows, each from `signoff sim signoff/wacsf.toml BENCH --corner C` on the
extracted core:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sfdr_scan | 68.2 dB | 65.6 dB | 73.3 dB |
| sfdr_lp | 71.5 dB | 79.1 dB | 62.5 dB |
| acq_scan | 0.0003 mV | 0.0023 mV | 0.0003 mV |
| acq_lp | 0.0002 mV | 0.0023 mV | 0.0001 mV |
| power, scan / low power | 87.1 / 30.9 uW | | |
| stability | 71.0 deg | | |
| droop, 85 C | 0.220 mV | 0.255 mV | 0.208 mV |
| droop_mux, 85 C | 0.564 mV | 0.514 mV | 0.652 mV |
| gate_drop | 0.718 V | 0.731 V | 0.563 V |
| pedestal_departure, scan / low power | | 0.171 / 0.249 mV | |
| phase_gap, phase_break | | | 3.02 ns, 0.059 ns |

The stability bench holds only the output buffer and the bias block, so it is unchanged by
this attempt and was run at tt alone. function, feedthrough and the mismatch rows were not
run.

Low-power mode paid for it. sfdr_lp at ff_hot fell from 74.4 to 62.5 dB (the same bench
on the circuit before this attempt), with the third harmonic as the largest spur. The
pedestal departure at ss_cold in low-power mode rose from 0.059 to 0.249 mV, the droop at
85 C from 0.14 to 0.22 mV at tt and from 0.16 to 0.26 mV at ss_cold, and droop_mux from 0.50, 0.47 and 0.61 mV to 0.56, 0.51
and 0.65 mV at tt, ss_cold and ff_hot. The least gate drop at ff_hot went from 0.53 to
0.56 V. A likely cause is the single unit's lower transconductance in low-power mode
(BUF then moves more with the current that G and L draw), but no run has tested it yet.

Kept: OUT moves by 16 mV or less at the three corners, and every row that held still
holds. pedestal_departure and droop_mux were missed before and are missed by more now.

This circuit was later returned to the single W = 3 follower. Most of the low-power loss
came from the low-power levels, which sit about 0.1 V higher, and not from the single
unit's transconductance (Mode level shift, attempt 3, first section).

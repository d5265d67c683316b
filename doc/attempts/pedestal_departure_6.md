# Pedestal departure, attempt 6: hold-side device doubled to 0.84 um

Attempt 4 put the departure on the charge that T's capacitance takes from G through
the hold-side device at the sampling edge, and on that device's overdrive, which
shrinks towards the top of the range. In a scratch copy of the extracted netlist at
ss_cold, the departure in scan mode read 0.190 mV with the device at 0.42 um, 0.071 mV
at 0.84 um and 0.038 mV at 1.68 um. Deleting T's wiring altogether had given 0.066 mV,
so a stronger device does what a smaller T can't, and the tail sink stays as drawn.

MTGP and MTGN are now W = 0.84 um, L = 0.15 in the schematic and the drawing, and the
lone copies in the phase bench follow. The taller device sits 0.23 um lower in the
steering row so that its strips stay clear of the HLDB rail, and the cross-coupling
fingers of droop_mux attempt 5 still balance within 1 % (extraction). The wider device
lifts G at HLD's edge through twice the overlap, which is why it was once made small.
That lift was not measured on its own, but the benches below include it. On the
extracted core (`signoff sim`, mismatch samples only where the table says) it read:

| Bench, corner | Figure | Before | Now | Limit |
|---|---|---|---|---|
| pedestal, ss_cold | departure, scan / low power | 0.190 / 0.065 mV | 0.069 / 0.007 mV | 0.1 mV |
| pedestal, tt | departure, worst mode | 0.022 mV | 0.032 mV | 0.1 mV |
| pedestal, ff_hot | departure, worst mode | 0.003 mV | 0.007 mV | 0.1 mV |
| droop, ff_hot, 85 C | droop_mux | 0.317 mV | 0.320 mV | 0.4 mV |
| droop, tt, 85 C | droop_mux | 0.237 mV | 0.240 mV | 0.4 mV |
| droop, ss_cold, 85 C | droop_mux | 0.220 mV | 0.225 mV | 0.4 mV |
| feedthrough, tt | worst mode | -67.5 dB | -67.8 dB | -50 dB |
| feedthrough, ss_cold | worst mode | -64.6 dB | -64.8 dB | -50 dB |
| feedthrough, tt, 10 mismatch samples | worst sample | -68.4 dB | -63.7 dB | -50 dB |
| core_feedthrough | worst | | -64.8 dB | -50 dB |
| sfdr_scan, tt / ss_cold | SFDR | 68.4 / 67.2 dB | 68.1 / 67.7 dB | 54 dB |
| sfdr_lp, tt / ss_cold | SFDR | 67.3 dB / above 67.2 dB | 67.1 / 65.5 dB | 54 dB |
| acq_scan, tt | error | 0.0003 mV | 0.0033 mV | 0.4 mV |
| acq_lp, tt | error | 0.0019 mV | 0.0001 mV | 0.4 mV |
| phase, ff_hot | gap, break | 3.02, 0.048 ns | 3.03, 0.048 ns | 1, 0.02 ns |
| phase, tt | gap, break | 3.48, 0.086 ns | 3.49, 0.084 ns | 1, 0.02 ns |
| function, tt | tracking error, worst mode | 0.024 % | 0.026 % | 0.5 % |
| levels, ff_hot | m1_headroom | 0.22 V | 0.224 V | 0.05 V |

The "before" figures are those of the README's table, or of attempt 5 where the fingers
had moved them. sfdr_lp at ss_cold fell by at least 1.7 dB. It was not run between the
two changes, so we don't know which of them moved it. `signoff run
signoff/wacsf_core.toml` passed DRC, LVS, the fault and core_feedthrough. Kept.

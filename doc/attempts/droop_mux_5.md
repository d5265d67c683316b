# droop_mux, attempt 5: each hold node coupled to the other half's G and T

Each hold node now has met4 fingers over the other half's tail track and gate track in
the channel below the steering row (layout/wacsf_core.tcl, "Cross couplings onto H").
Their lengths were set from the extraction, so that both halves' T and G reach each H
equally:

| Coupling | Own half | Other half, before | Other half, now |
|---|---|---|---|
| T onto HP | 0.627 fF | 0.041 fF | 0.653 fF |
| T onto HN | 0.356 fF | 0.037 fF | 0.383 fF |
| G onto HP | 0.420 fF | 0.016 fF | 0.420 fF |
| G onto HN | 0.410 fF | 0.016 fF | 0.407 fF |

The droop bench (extracted core, 85 C) then read 0.317 mV at ff_hot, 0.237 mV at tt and
0.220 mV at ss_cold, against 0.4 mV, where it had read 0.614 mV (and 0.50 and 0.47 mV
as recorded before). The droop row read 0.199, 0.109 and 0.124 mV.

The cost is in the static feed-through. The wiring of G and T onto H used to offset
the replica's excess over the sampler, and now cancels itself, so the replica covers
about 0.9 fF more than it should. feedthrough read -67.5 dB at tt and -64.6 dB at
ss_cold, against -78.5 and -79.2 dB before and the limit of -50 dB. A replica of
1.5 um would take the excess back to about 0.5 fF, but droop_mux would read about
0.344 mV at ff_hot (attempt 4), so M_C stays at 2.0 um. Kept.

With the wider hold-side device of the pedestal departure's attempt 6, droop_mux reads
0.320, 0.240 and 0.225 mV at ff_hot, tt and ss_cold.

The replica width trades the two rows. Hand reruns of the final extracted netlist with
M_C edited (feedthrough at tt, scan mode, through the bench's own post script, and the
droop step case at ff_hot, 85 C) read:

| M_C | feedthrough, tt, scan | droop_mux, ff_hot |
|---|---|---|
| 2.0 um (drawn) | -67.8 dB | 0.309 mV |
| 1.75 um | -69.9 dB | 0.327 mV |
| 1.5 um | -72.7 dB | 0.346 mV |

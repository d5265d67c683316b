# droop_mux, attempt 4: single couplings edited in the extracted netlist

We reran the low-power step case (-FS held, step to +FS) and its still case by hand at
ff_hot, 85 C, from the droop bench's own deck, with single capacitances of the
extracted core deleted or set in a copy of its netlist, and saved G, L, T and H as
well. The figure is the largest difference of the held output between the two runs
from the step to the end of hold, as droop_mux reads it.

In this case both G and L sit near their tail stack's floor in hold, so a full-scale
step moves them by only 0.037 V once settled, and the replica cancels that. But G is
still falling towards the floor when the step comes 20 ns after the edge, and the
step changes its path. At 0.2 us after the step GP and GN differ from the still run by
+0.150 and -0.176 V, with T following, while L differs by only 0.04 V. Every
femtofarad that couples G or T onto its own H then reaches H uncancelled.

| Netlist of the core | droop_mux |
|---|---|
| extracted, as drawn | 0.596 mV |
| schematic | 0.310 mV |
| every G, T and L coupling onto H deleted | 0.346 mV |
| G's and T's wiring to VSS deleted | 0.488 mV |
| T to own H deleted (0.63 and 0.36 fF) | 0.444 mV |
| G to own H deleted (0.42 and 0.41 fF) | 0.451 mV |
| tn to HP set equal to tp to HP, and tp to HN equal to tn to HN | 0.437 mV |
| as above, and G of the other half equal to own G onto each H | 0.307 mV |
| as above, and each H also coupled to its own half's L like the other half's | 0.344 mV |
| T and G crossed, M_C at 1.5 um | 0.344 mV |
| T, G and L crossed, M_C at 1.5 um | 0.381 mV |

The couplings of G and T onto their own H (0.36 to 0.63 fF each, of which the
sampler's own gate to source gives only 0.04 fF) are the cause, and the extra wiring
capacitance of G and T to VSS is a smaller part. Coupling the other half's G and T equally onto each H
brings the figure back to the schematic's. The rest, about 0.3 mV at the end of the
hold, is in the schematic too and grows with time. It is the sampler's leakage, which
changes with the step because G moves by 37 mV. The replica's excess over the
sampler offsets part of it (the last rows of the table), so M_C stays at 2 um. Nothing
was changed in the drawing here.

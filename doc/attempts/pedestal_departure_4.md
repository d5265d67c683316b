# Pedestal departure, attempt 4: single capacitances edited in the extracted netlist

We reran the scan-mode part of the pedestal bench by hand at ss_cold, from its own deck,
with single capacitances of the extracted core deleted, scaled or set in a copy of its
netlist. The same drawing as attempt 3 read 0.184 mV here (the circuit had moved on
since), and the schematic core 0.063 mV.

| Netlist of the core | Departure, scan |
|---|---|
| extracted, as drawn | 0.184 mV |
| schematic | 0.063 mV |
| every G, T and L coupling onto H deleted | 0.191 mV |
| G's and T's wiring to VSS and VBNS deleted | 0.064 mV |
| G's wiring to VSS deleted (12.5 fF each) | 0.166 mV |
| T's wiring to VSS and VBNS deleted (47 fF each) | 0.066 mV |
| T's wiring to VSS and VBNS halved | 0.135 mV |
| T's wiring to VSS and VBNS at a quarter | 0.102 mV |
| T and G of the other half coupled onto each H like its own | 0.195 mV |

The departure follows the tail nodes' wiring capacitance, about 0.066 mV plus
0.0025 mV for each femtofarad, and hardly depends on any coupling onto H. Node
waveforms at the third edge (-FS, scan mode, ss_cold) show why. When HLD rises, the
hold-side device joins G, still at about H + 0.68 V, to T, which sits near H, and T's
capacitance takes its charge from G through that device. The sampler keeps charging H
until G has fallen (most of the 5 mV pedestal reaches the high half between 2 and 8 ns
after the clock edge). The hold-side device is a W = 0.42 um device with T, near the
top of the range, as its source, so at ss_cold and 1.71 V its overdrive falls from
about 0.8 to 0.4 V over the input range, and with it the speed at which it can move
T's charge. Both the charge (C_T) and the device's strength set the level-dependent
part. Nothing was changed in the drawing here.

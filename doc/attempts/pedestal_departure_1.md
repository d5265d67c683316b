# Pedestal departure, attempt 1: tail tracks side by side

The first drawing ran the tp and tn tracks side by side, 1 um apart, along the tail
sink rows, which put 17 fF between the two tail nodes. At the sampling edge both tail
nodes fall by a level-dependent amount, and that coupling carried one half's fall into
the other. The pedestal bench read 0.305 mV in scan mode and 0.112 mV in low-power
mode at ss_cold on the extracted core, against 0.1 mV. Not kept.

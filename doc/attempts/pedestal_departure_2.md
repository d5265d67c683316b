# Pedestal departure, attempt 2: VSS shields between the tail tracks

VSS shields were drawn between the tail tracks and between the tail and gate tracks,
which took the coupling between tp and tn from 17.0 to 4.5 fF. The pedestal bench read
0.234 mV in scan mode and 0.075 mV in low-power mode at ss_cold on the extracted core.
The shields of the steering row were kept, the drawing of the sink rows was replaced by
the next attempt.

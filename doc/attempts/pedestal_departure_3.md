# Pedestal departure, attempt 3: one tail track on each side of a sink row

One tail track now runs above and one below each sink row, and they swap from row to
row, so that facing tracks of neighbouring rows belong to the same half. tp to tn fell
to 0.8 fF. The pedestal bench read 0.173 mV in scan mode and 0.064 mV in low-power mode
at ss_cold on the extracted core, 0.015 mV at tt and 0.003 mV at ff_hot. This drawing
was kept, and the ss_cold row stayed missed. The tail nodes still carry about 38 fF
to VSS and 8.5 fF to VBNS.

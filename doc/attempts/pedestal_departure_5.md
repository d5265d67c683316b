# Pedestal departure, attempt 5: the cross couplings of droop_mux

The met4 fingers that couple each hold node to the other half's G and T (droop_mux,
attempt 5) were checked on the pedestal bench at ss_cold on the extracted core. The
departure read 0.190 mV in scan mode and 0.065 mV in low-power mode, against 0.184
and 0.059 mV before, so they neither caused nor mended this row. The fingers were kept
for droop_mux.

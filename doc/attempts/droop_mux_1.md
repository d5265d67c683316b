# droop_mux, attempt 1: tail wiring redrawn

The tail sink rows were redrawn three times for the pedestal row (tp and tn side by
side, then VSS shields, then one tail track above and one below each sink row, swapped
from row to row). With the last drawing, the droop bench read 0.65 mV at ff_hot, 85 C,
on the extracted core, against 0.4 mV. The tail drawing was kept for the pedestal row,
but it did not move droop_mux.

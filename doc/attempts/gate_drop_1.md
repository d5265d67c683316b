# Gate drop, attempt 1: longer R_G and R_L

R_G went from 166 to 175 um of res_high_po (the low-power segment from 498 to 525 um, R_L
from 996 to 1050 um), so I_S R_G read 0.93 V or more at ff_hot in the first circuit's
levels run. The drop measured in hold, BUF - G at the end of hold with the multiplexer
step cases (droop bench, schematic), read 0.53 V at ff_hot, -FS, low-power mode, because
G sits on its tail stack's floor there.

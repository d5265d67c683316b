# Gate drop, attempt 3: R_G and R_L 30 % longer

In a scratch copy, R_G and R_L were made 30 % longer (228 and 683 um). The droop bench
read a least drop of 0.72 V at tt, against 0.70 V before (schematic). The drop can't
exceed BUF itself, and BUF in hold at -FS is 0.73 V at tt in low-power mode (levels), so
no length of R_G reaches 0.9 V there. Meeting the row would need the whole level chain
about 0.25 V higher, which the top of the range at ss_cold (BUF 1.43 V under 1.71 V) does
not allow.

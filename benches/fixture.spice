* wacsf bench fixture: multiplexer source, reference, converter load
IREF vdd ibias 1u
RCLK clksrc clk 50
RSP sp inp 2k
CSP inp 0 0.5p
RSN sn inn 2k
CSN inn 0 0.5p
XDUT vdd 0 inp inn clk mode ibias outp outn wacsf
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

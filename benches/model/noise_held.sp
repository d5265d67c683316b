* wacsf model parameters: .noise of the output buffer at OUT with H held
.include @HEADER@
.include @NETLIST@
@PARAMETERS@

VDD vdd 0 {vdd}
VMODE mode 0 {mode_level}
IREF vdd ibias 1u
XBIAS vdd 0 ibias mode vbpi vbns vbnl vbpo vbno wacsf_bias
XOUTBUF vdd 0 hp hn outp outn vbpo vbno xp xp xn xn wacsf_outbuf
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* H held on C_H alone. The DC path is noiseless and far slower than the band, so it
* adds neither noise nor a pole that matters.
VHP hp_level 0 {h_positive}
VHN hn_level 0 {h_negative} ac 1
RHP hp_level hp 1e12 noisy=0
RHN hn_level hn 1e12 noisy=0
XCHP hp 0 sky130_fd_pr__cap_mim_m3_1 W={hold_w} L={hold_l} m={hold_count}
XCHN hn 0 sky130_fd_pr__cap_mim_m3_1 W={hold_w} L={hold_l} m={hold_count}

* a lone copy of C_H, for its value at this corner
VCH ch 0 dc 0.5 ac 1
XCH ch 0 sky130_fd_pr__cap_mim_m3_1 W={hold_w} L={hold_l} m={hold_count}

.control
ac lin 1 1meg 1meg
let hold_capacitance = abs(imag(i(vch)))/(2*pi*1e6)
print hold_capacitance > @NAME@_capacitance.txt
noise v(outp,outn) VHN dec 20 1k 100G 1
setplot noise2
print all > @NAME@.txt
.endc
.end

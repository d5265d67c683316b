* Shared body of the sfdr benches
.param fin={29/64/period}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 sin(0.45 0.2 {fin} 0 0 0)
VSN sn 0 sin(0.45 -0.2 {fin} 0 0 0)

.options reltol=1e-4 interp
.tran 5n {67*period} 0 5n
.control
save v(outp) v(outn)
run
let out_diff = v(outp)-v(outn)
wrdata sfdr.txt out_diff
.endc

* Shared body of the sfdr benches
.param fin={29/64/period}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 sin(0.45 0.2 {fin} 0 0 0)
VSN sn 0 sin(0.45 -0.2 {fin} 0 0 0)

* Run at reltol = 1e-6, because coarser tolerances move the held samples (a -6 dBFS
* record still moved by 0.3 dB at 1e-5). The step limit follows the period.
.options reltol=1e-6 interp
.tran {period/200} {67*period} 0 {period/200}
.control
save v(outp) v(outn)
run
let out_diff = v(outp)-v(outn)
wrdata sfdr.txt out_diff
.endc

* Shared body of the acq benches
VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* Full-scale input steps
VSP sp 0 pulse(0.25 0.65 {8.5*period} 1n 1n {8*period-1n} {100*period})
VSN sn 0 pulse(0.65 0.25 {8.5*period} 1n 1n {8*period-1n} {100*period})

* Run at reltol = 1e-5, because at 1e-4 a settled chain held 0.03 mV off.
* It agrees with 1e-6 within 1 uV. Each deck gives its own .tran.
.options reltol=1e-5 interp
.control
save v(outp) v(outn)
run
let out_diff = v(outp)-v(outn)
wrdata acq.txt out_diff
.endc

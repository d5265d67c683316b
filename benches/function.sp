* wacsf function: power-up, held samples in scan mode, MODE change, held samples in low-power mode
.include spice/wacsf.spice
.include benches/fixture.spice

* Supply ramp and mode change
VDD vdd 0 pwl(0 0 10u {vdd})
VMODE mode 0 pwl(0 0 10u {vdd} 31u {vdd} 31.01u 0)
* Scan clock, then low-power clock
VCLKA clksrc clkmid pulse(0 {vdd} 0.5u 1n 1n 499n 1u 31)
VCLKB clkmid 0 pulse(0 {vdd} 33u 1n 1n 3999n 8u)
VSP sp 0 sin(0.45 0.2 57.3k 0 0 0)
VSN sn 0 sin(0.45 -0.2 57.3k 0 0 0)

.options reltol=1e-4 interp
.tran 20n 146u 0 20n
.control
save v(sp) v(sn) v(outp) v(outn)
run
let in_diff = v(sp)-v(sn)
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
wrdata function.txt in_diff out_diff out_cm
.endc
.end

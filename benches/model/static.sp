* wacsf model parameters: static levels, pedestal, droop and a settling step
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wacsf.spice
.include @ROOT@/benches/fixture.spice
@PARAMETERS@

VDD vdd 0 {vdd}
VMODE mode 0 {mode_level}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* nine levels, two periods each, then a full-scale step down
VSP sp 0 @POSITIVE@
VSN sn 0 @NEGATIVE@

.options reltol=1e-5 interp
.tran {period/500} {21*period} 0 {period/500}
.control
save v(outp) v(outn) v(xdut.hp) v(xdut.hn)
run
let out_diff = v(outp)-v(outn)
let out_common = (v(outp)+v(outn))/2
let hold_diff = v(xdut.hp)-v(xdut.hn)
wrdata @NAME@.txt out_diff out_common hold_diff
.endc
.end

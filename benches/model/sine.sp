* wacsf model parameters: a full-scale sine record on the transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wacsf.spice
.include @ROOT@/benches/fixture.spice
@PARAMETERS@

VDD vdd 0 {vdd}
VMODE mode 0 {mode_level}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 sin(0.45 0.2 {fin} 0 0 0)
VSN sn 0 sin(0.45 -0.2 {fin} 0 0 0)

.options reltol=1e-5 interp
.tran {period/200} {periods*period} 0 {period/200}
.control
save v(outp) v(outn)
run
let out_diff = v(outp)-v(outn)
wrdata @NAME@.txt out_diff
.endc
.end

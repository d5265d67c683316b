* wacsf model parameters: hold-mode feed-through with the clock stopped in hold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wacsf.spice
.include @ROOT@/benches/fixture.spice
@PARAMETERS@

VDD vdd 0 {vdd}
VMODE mode 0 {mode_level}

* three periods of track and hold, then hold from the edge at 3 periods on
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period} 3)
VSP sp 0 sin(0.45 0.2 200k 0 0 0)
VSN sn 0 sin(0.45 -0.2 200k 0 0 0)

.options reltol=1e-5 interp
.tran 10n {3*period+settle+10u} 0 10n
.control
save v(outp) v(outn) v(inp) v(inn)
run
let out_diff = v(outp)-v(outn)
let in_diff = v(inp)-v(inn)
wrdata @NAME@.txt in_diff out_diff
.endc
.end

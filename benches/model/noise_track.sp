* wacsf model parameters: .noise at H in track, the clock held high
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wacsf.spice
.include @ROOT@/benches/fixture.spice
@PARAMETERS@

VDD vdd 0 {vdd}
VMODE mode 0 {mode_level}
VCLK clksrc 0 {vdd}
VSP sp 0 dc 0.45 ac 0.5
VSN sn 0 dc 0.45 ac -0.5

* KLU breaks .noise, so the solver is left at its default.
.control
op
print v(xdut.trk) v(xdut.hp) v(xdut.hn) > @NAME@_levels.txt
noise v(xdut.hp,xdut.hn) VSP dec 20 1k 100G 1
setplot noise2
print all > @NAME@.txt
.endc
.end

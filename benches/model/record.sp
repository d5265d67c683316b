* wacsf model comparison: the sfdr_scan record on the transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wacsf.spice
.include @ROOT@/benches/fixture.spice
@PARAMETERS@
.include @ROOT@/benches/sfdr_body.spice
.end

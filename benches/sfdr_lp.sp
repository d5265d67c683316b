* wacsf sfdr_lp: 64-point coherent record, bin 29, 125 kS/s, low-power mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param period=8u scan=0
.include benches/sfdr_body.spice
.end

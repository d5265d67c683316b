* wacsf sfdr_scan: 64-point coherent record, bin 29, 1 MS/s, scan mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param period=1u scan=1
.include benches/sfdr_body.spice
.end

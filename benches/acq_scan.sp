* wacsf acq_scan: full-scale steps at the start of track, 1 MS/s, scan mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param period=1u scan=1
.include benches/acq_body.spice
.tran 5n {22*period} 0 5n
.end

* wacsf acq_lp: full-scale steps at the start of track, 125 kS/s, low-power mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param period=8u scan=0
.include benches/acq_body.spice
* The step follows the period, as in sfdr_lp.
.tran {period/200} {22*period} 0 {period/200}
.end

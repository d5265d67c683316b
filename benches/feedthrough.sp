* wacsf feedthrough: clock stopped in hold, 200 kHz full-scale input, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
* Hold from 20 us
VCLK clksrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VSP sp 0 sin(0.45 0.2 200k 0 0 0)
VSN sn 0 sin(0.45 -0.2 200k 0 0 0)

.options reltol=1e-4 interp
.tran 20n 41u 0 20n
.control
save v(outp) v(outn)
foreach mode 1 0
  alterparam scan=$mode
  reset
  run
  let out_diff = v(outp)-v(outn)
  wrdata feedthrough_{$mode}.txt out_diff
end
.endc
.end

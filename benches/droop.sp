* wacsf droop: low-power mode, held -FS, 0 and +FS, and a multiplexer step during hold
.include spice/wacsf.spice
.include benches/fixture.spice
.param case=1
.param held={0.4*(case-2)*(case<=3) + (0.8*case-3.6)*(case>3)}
.param next={held*(3.5-case)/abs(3.5-case)}

VDD vdd 0 {vdd}
VMODE mode 0 0
VCLK clksrc 0 pulse(0 {vdd} 4u 1n 1n 3999n 8u)
* the sampling edge is at 24 us; the input may move to its next level 20 ns later
VSP sp 0 pwl(0 {0.45+held/2} 24.02u {0.45+held/2} 24.021u {0.45+next/2})
VSN sn 0 pwl(0 {0.45-held/2} 24.02u {0.45-held/2} 24.021u {0.45-next/2})

.options reltol=1e-4 interp
.tran 5n 28u 0 5n
.control
save v(outp) v(outn)
* cases 1 to 3 hold -FS, 0 and +FS; 4 and 5 step to the opposite full scale
foreach case 1 2 3 4 5
  alterparam case=$case
  reset
  run
  let out_diff = v(outp)-v(outn)
  wrdata droop_{$case}.txt out_diff
end
.endc
.end

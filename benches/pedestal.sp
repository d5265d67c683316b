* wacsf pedestal: differential step of H at the sampling edge, five input levels, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1 level=0 period={scan*1u + (1-scan)*8u}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 {0.45+level/2}
VSN sn 0 {0.45-level/2}

.options reltol=1e-5 interp
.control
save v(xdut.hp) v(xdut.hn) v(outp) v(outn)
foreach mode 1 0
  foreach level -0.4 -0.2 0 0.2 0.4
    alterparam scan=$mode
    alterparam level=$level
    reset

    * Through the third sampling edge
    if $mode = 1
      tran 1n 3.3u 0 1n
    else
      tran 20n 26.4u 0 20n
    end
    let hold_diff = v(xdut.hp)-v(xdut.hn)
    let out_diff = v(outp)-v(outn)
    wrdata pedestal_{$mode}_{$level}.txt hold_diff out_diff
  end
end
.endc
.end

* wacsf sink margin: Vds - Vdsat of the output buffer's sink MSKP at the end of track
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1 level=0 period={scan*1u + (1-scan)*8u}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 {0.45+level/2}
VSN sn 0 {0.45-level/2}

.options reltol=1e-4
.control
save v(xdut.hp) v(xdut.xoutbuf.xp)
echo "mode  input  H_trk  X_trk  MSKP_vdsat  MSKP_margin"
foreach mode 1 0
  foreach level -0.4 0 0.4
    alterparam scan=$mode
    alterparam level=$level
    reset

    * same end of track as the levels bench
    if $mode = 1
      tran 2n 3.99u
    else
      tran 10n 31.9u
    end
    let last = length(time) - 1
    let h_trk = v(xdut.hp)[last]
    let x_trk = v(xdut.xoutbuf.xp)[last]
    let vds = @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
    let margin = vds - vdsat
    echo "$mode  $level  $&h_trk  $&x_trk  $&vdsat  $&margin"
    echo "sink_margin_v = $&margin"
  end
end
.endc
.end

* wacsf levels: node voltages at the end of hold and of track, -FS, 0 and +FS, each mode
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
save v(xdut.bufp) v(xdut.hp) v(xdut.gp) v(xdut.lp) v(outp) v(xdut.xcore.tp) v(xdut.xgate.tlp)
* The tail current in hold flows through R_G, which gives R_G, and I_S R_G is the drop dV.
* T_trk is the tail sink's drain under H, TL_hld the L sink's drain, M1_margin is Vsd - Vdsat.
echo "mode  input  BUF_trk  H_trk  OUT_trk  T_trk  M1_margin  I_S_uA  BUF_hld  G_hld  L_hld  TL_hld  dV"
foreach mode 1 0
  foreach level -0.4 0 0.4
    alterparam scan=$mode
    alterparam level=$level
    reset

    * Each run ends where the level is read: 3.5 periods is the end of a hold, 4 the end of a track
    if $mode = 1
      tran 2n 3.49u
    else
      tran 10n 27.9u
    end
    let last = length(time) - 1
    let buf_hld = v(xdut.bufp)[last]
    let g_hld = v(xdut.gp)[last]
    let l_hld = v(xdut.lp)[last]
    let tl_hld = v(xdut.xgate.tlp)[last]
    let resistance = (buf_hld - g_hld)/@m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[id]
    set hold_levels = "$&buf_hld  $&g_hld  $&l_hld  $&tl_hld"
    set gate_resistance = "$&resistance"

    if $mode = 1
      tran 2n 3.99u
    else
      tran 10n 31.9u
    end
    let last = length(time) - 1
    let buf_trk = v(xdut.bufp)[last]
    let h_trk = v(xdut.hp)[last]
    let out_trk = v(outp)[last]
    let t_trk = v(xdut.xcore.tp)[last]
    let m1vds = @m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]
    let m1vdsat = @m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let m1 = abs(m1vds) - abs(m1vdsat)
    let drop = @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[id]*$gate_resistance
    let tail = @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[id]*1e6
    echo "$mode  $level  $&buf_trk  $&h_trk  $&out_trk  $&t_trk  $&m1  $&tail  $hold_levels  $&drop"
    echo "m1_margin_v = $&m1"
    echo "gate_drop_v = $&drop"
  end
end
.endc
.end

* wacsf levels: node voltages at the end of hold and of track, -FS, 0 and +FS, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1 level=0 period={scan*1u + (1-scan)*8u}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 {0.45+level/2}
VSN sn 0 {0.45-level/2}

* Probe a lone copy of the tail sink at the sink's own voltages, because the
* extraction renumbers the core's devices.
BTAILD tail_drain 0 v=v(xdut.xcore.tp)
BTAILG tail_gate 0 v=v(xdut.vbns)
XTAIL tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=24 m=24

* The same for the bias block's boost into VBPI
BBOOSTD boost_drain 0 v=v(xdut.vbpi)
BBOOSTG boost_gate 0 v=v(xdut.xbias.boost)
XBOOST boost_drain boost_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=3 m=3

* L's current through a lone copy of R_L from RBUFP to LP, and the signal follower's
* through a lone copy of MFP at BUFP and INP, each read at a 0 V source.
BLTOP l_top 0 v=v(xdut.rbufp)
BLBOT l_bottom 0 v=v(xdut.lp)
XRL l_top l_probe 0 sky130_fd_pr__res_high_po_0p35 L=1050 mult=1 m=1
VRL l_probe l_bottom 0
BFSRC follower_source 0 v=v(xdut.bufp)
BFGATE follower_gate 0 v=v(inp)
XFOL follower_drain follower_gate follower_source follower_source sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
VFOL follower_drain 0 0

.options reltol=1e-4
.control
* T_trk is the tail sink's drain under H and TL_hld the L sink's drain. The margins are
* Vsd - Vdsat of the output device and Vds - Vdsat of the output buffer's sink, and dV is
* I_S R_G with R_G taken from the tail current in hold. RBUF_trk is L's follower, I_L_uA
* L's current and I_F_uA the signal follower's, both in track.
echo "mode  input  BUF_trk  H_trk  OUT_trk  T_trk  M1_margin  sink_margin  I_S_uA  BUF_hld  G_hld  L_hld  TL_hld  dV  RBUF_trk  I_L_uA  I_F_uA"
foreach mode 1 0
  foreach level -0.4 0 0.4
    alterparam scan=$mode
    alterparam level=$level
    reset

    * One run to the end of track, read at the end of hold too. Saved again after each
    * reset, with the lone sink's current.
    save v(vdd) v(xdut.bufp) v(xdut.hp) v(xdut.gp) v(xdut.lp) v(outp) v(xdut.xcore.tp) v(xdut.xgate.tlp)
    save v(xdut.rbufp) vrl#branch vfol#branch @m.xtail.msky130_fd_pr__nfet_01v8[id]
    if $mode = 1
      tran 2n 3.99u
      let hold_end = 3.49e-6
    else
      tran 10n 31.9u
      let hold_end = 27.9e-6
    end
    let tail_current = @m.xtail.msky130_fd_pr__nfet_01v8[id]
    let buffer_p = v(xdut.bufp)
    let gate_p = v(xdut.gp)
    let replica_p = v(xdut.lp)
    let replica_sink_p = v(xdut.xgate.tlp)
    meas tran buffer_hold find buffer_p at=$&hold_end
    meas tran gate_hold find gate_p at=$&hold_end
    meas tran replica_hold find replica_p at=$&hold_end
    meas tran replica_sink find replica_sink_p at=$&hold_end
    meas tran tail_hold find tail_current at=$&hold_end
    let resistance = (buffer_hold - gate_hold)/tail_hold
    set hold_levels = "$&buffer_hold  $&gate_hold  $&replica_hold  $&replica_sink"
    set gate_resistance = "$&resistance"
    set buffer_$level = "$&buffer_hold"
    set gate_$level = "$&gate_hold"
    set replica_$level = "$&replica_hold"

    * End of track
    let last = length(time) - 1
    let buffer_track = v(xdut.bufp)[last]
    let hold_track = v(xdut.hp)[last]
    let output_track = v(outp)[last]
    let tail_track = v(xdut.xcore.tp)[last]
    let m1_margin = abs(@m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let sink_margin = @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
    let drop = tail_current[last]*$gate_resistance
    let tail = tail_current[last]*1e6
    let replica_buffer_track = v(xdut.rbufp)[last]
    let replica_current = i(vrl)[last]*1e6
    let follower_current = i(vfol)[last]*1e6
    echo "$mode  $level  $&buffer_track  $&hold_track  $&output_track  $&tail_track  $&m1_margin  $&sink_margin  $&tail  $hold_levels  $&drop  $&replica_buffer_track  $&replica_current  $&follower_current"
    echo "m1_margin_v = $&m1_margin"
    echo "sink_margin_v = $&sink_margin"
    echo "l_current_ua = $&replica_current"
    echo "follower_current_ua = $&follower_current"
    let boost = @m.xboost.msky130_fd_pr__nfet_01v8[id]*1e6
    echo "boost_ua = $&boost"
    if $level = 0.4
      let buffer_room = v(vdd)[last] - buffer_track
      echo "buf_room_v = $&buffer_room"
    end
  end

  * Slopes in hold
  let gate_lower = ($gate_0 - $gate_-0.4)/($buffer_0 - $buffer_-0.4)
  let gate_upper = ($gate_0.4 - $gate_0)/($buffer_0.4 - $buffer_0)
  let replica_lower = ($replica_0 - $replica_-0.4)/($buffer_0 - $buffer_-0.4)
  let replica_upper = ($replica_0.4 - $replica_0)/($buffer_0.4 - $buffer_0)
  echo "mode $mode slopes in hold: G $&gate_lower $&gate_upper, L $&replica_lower $&replica_upper"
  echo "gate_slope_lower = $&gate_lower"
  echo "gate_slope_upper = $&gate_upper"
  echo "replica_slope_lower = $&replica_lower"
  echo "replica_slope_upper = $&replica_upper"
end
.endc
.end

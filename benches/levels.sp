* wacsf levels: node voltages at the end of hold and of track, -FS, 0 and +FS, each mode
.include benches/levels_top.spice
.include benches/fixture.spice
.param scan=1 level=0 period={scan*1u + (1-scan)*8u}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 {0.45+level/2}
VSN sn 0 {0.45-level/2}

.options reltol=1e-4
.control
* Each row is one half. T_trk is the tail sink's drain under H and TL_hld the L sink's
* drain. The margins are Vsd - Vdsat of the output device and Vds - Vdsat of the output
* buffer's sink. I_S_trk is the mean tail current of the two samplers in track, I_S_hld
* this half's tail current in hold, and dV is I_S_trk R_G with R_G taken from the hold.
* RBUF_trk is L's follower, I_L_uA L's current and I_F_uA the signal follower's, both in
* track.
echo "mode  input  half  BUF_trk  H_trk  OUT_trk  T_trk  M1_margin  sink_margin  I_S_trk  I_S_hld  BUF_hld  G_hld  L_hld  TL_hld  dV  RBUF_trk  I_L_uA  I_F_uA"
foreach mode 1 0
  foreach level -0.4 0 0.4
    alterparam scan=$mode
    alterparam level=$level
    reset

    * Saved again after each reset. Device currents are read from saved vectors only,
    * because an unsaved [id] keeps its operating-point value.
    save v(vdd) v(outp) v(outn)
    save v(xdut.bufp) v(xdut.hp) v(xdut.gp) v(xdut.lp) v(xdut.rbufp) v(xdut.xcore.tp) v(xdut.xgate.tlp)
    save v(xdut.bufn) v(xdut.hn) v(xdut.gn) v(xdut.ln) v(xdut.rbufn) v(xdut.xcore.tn) v(xdut.xgate.tln)
    save v.xdut.vcore#branch v.xdut.vfollowers#branch v.xdut.vgp#branch v.xdut.vgn#branch
    save v.xdut.vrbufp#branch v.xdut.vrbufn#branch
    save @m.xdut.xinbuf.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xinbuf.xmfn.msky130_fd_pr__pfet_01v8_lvt[id]
    save @m.xdut.xinbuf.xmlfp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xinbuf.xmlfn.msky130_fd_pr__pfet_01v8_lvt[id]
    save @m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xoutbuf.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xdut.xoutbuf.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xoutbuf.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutbuf.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xdut.xoutbuf.xmskn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutbuf.xmskn.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xdut.xbias.xmdi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmlia.msky130_fd_pr__nfet_01v8[id]
    save @m.xdut.xbias.xmlib.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbo.msky130_fd_pr__nfet_01v8[id]
    save @m.xdut.xbias.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[id]

    * One run to the end of track, read at the end of hold too
    if $mode = 1
      tran 2n 3.99u
      let hold_end = 3.49e-6
    else
      tran 10n 31.9u
      let hold_end = 27.9e-6
    end
    let last = length(time) - 1
    let track_end = time[last]

    * The 0 V sources also carry each step's charge, so branch currents are averaged
    * over the last 100 ns of hold and of track.
    let hold_start = hold_end - 100e-9
    let track_start = track_end - 100e-9

    * ngspice averages a window outside the run to 0 without an error
    if hold_start <= 0 or hold_start >= hold_end or hold_end >= track_start or track_start >= track_end
      echo "Error: the averaging windows do not lie in the run, hold $&hold_start to $&hold_end, track $&track_start to $&track_end"
    end

    * Saved follower currents against the input buffer's own supply
    let follower_sum = @m.xdut.xinbuf.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinbuf.xmfn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinbuf.xmlfp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinbuf.xmlfn.msky130_fd_pr__pfet_01v8_lvt[id]
    meas tran followers_saved avg follower_sum from=$&track_start to=$&track_end
    meas tran followers_supply avg i(v.xdut.vfollowers) from=$&track_start to=$&track_end
    let follower_error = abs(followers_saved - followers_supply)/followers_supply
    if follower_error > 1e-3
      echo "Error: the followers' saved currents and the input buffer's supply current differ by $&follower_error"
    end

    * Both samplers' tails in track, drawn from VDD into the core
    meas tran core_track avg i(v.xdut.vcore) from=$&track_start to=$&track_end
    let tail_track = -core_track/2

    * Boost into VBPI, with the VBPI diode's current as a check
    let boost = @m.xdut.xbias.xmbo.msky130_fd_pr__nfet_01v8[id][last]
    let vbpi_diode = @m.xdut.xbias.xmdi.msky130_fd_pr__pfet_01v8[id][last]
    let vbpi_legs = @m.xdut.xbias.xmlia.msky130_fd_pr__nfet_01v8[id][last] + @m.xdut.xbias.xmlib.msky130_fd_pr__nfet_01v8[id][last] + boost
    let vbpi_error = abs(vbpi_legs - vbpi_diode)/vbpi_diode
    if vbpi_error > 1e-3
      echo "Error: the VBPI diode's saved current and its legs' differ by $&vbpi_error"
    end

    * The boost's sensor against its threshold, the three reference units of MBT.
    * MBT sits in triode while the boost is off, so the threshold is taken as three
    * quarters of the reference diode MN0, whose drain is near MBT's at the onset.
    let sensor = @m.xdut.xbias.xmbp.msky130_fd_pr__pfet_01v8_lvt[id][last]*1e6
    let threshold = 0.75*@m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[id][last]*1e6

    let side = 0
    foreach half p n
      let side = side + 1

      * End of hold
      meas tran buffer_hold_{$half} find v(xdut.buf{$half}) at=$&hold_end
      meas tran gate_hold_{$half} find v(xdut.g{$half}) at=$&hold_end
      meas tran replica_hold_{$half} find v(xdut.l{$half}) at=$&hold_end
      meas tran replica_sink_{$half} find v(xdut.xgate.tl{$half}) at=$&hold_end
      meas tran tail_hold_{$half} avg i(v.xdut.vg{$half}) from=$&hold_start to=$&hold_end
      let buffer_hold = buffer_hold_{$half}
      let gate_hold = gate_hold_{$half}
      let replica_hold = replica_hold_{$half}
      let replica_sink = replica_sink_{$half}
      let tail_hold = tail_hold_{$half}
      let drop = tail_track*(buffer_hold - gate_hold)/tail_hold
      set buffer_{$half}_$level = "$&buffer_hold"
      set gate_{$half}_$level = "$&gate_hold"
      set replica_{$half}_$level = "$&replica_hold"

      * End of track
      let buffer_track = v(xdut.buf{$half})[last]
      let hold_track = v(xdut.h{$half})[last]
      let output_track = v(out{$half})[last]
      let tail_node_track = v(xdut.xcore.t{$half})[last]
      let replica_buffer_track = v(xdut.rbuf{$half})[last]
      let m1_margin = abs(@m.xdut.xoutbuf.xm1{$half}.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xoutbuf.xm1{$half}.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
      let sink_margin = @m.xdut.xoutbuf.xmsk{$half}.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xoutbuf.xmsk{$half}.msky130_fd_pr__nfet_01v8[vdsat][last]
      meas tran replica_current_{$half} avg i(v.xdut.vrbuf{$half}) from=$&track_start to=$&track_end
      let follower = @m.xdut.xinbuf.xmf{$half}.msky130_fd_pr__pfet_01v8_lvt[id]
      meas tran follower_current_{$half} avg follower from=$&track_start to=$&track_end
      let replica_current = replica_current_{$half}*1e6
      let follower_current = follower_current_{$half}*1e6
      let tail_track_ua = tail_track*1e6
      let tail_hold_ua = tail_hold*1e6

      echo "$mode  $level  $half  $&buffer_track  $&hold_track  $&output_track  $&tail_node_track  $&m1_margin  $&sink_margin  $&tail_track_ua  $&tail_hold_ua  $&buffer_hold  $&gate_hold  $&replica_hold  $&replica_sink  $&drop  $&replica_buffer_track  $&replica_current  $&follower_current"
      echo "m1_margin_v = $&m1_margin"
      echo "sink_margin_v = $&sink_margin"
      echo "l_current_ua = $&replica_current"
      echo "follower_current_ua = $&follower_current"

      * BUF is highest in track at +FS in the P half and at -FS in the N half
      if (side = 1 and $level = 0.4) or (side = 2 and $level = -0.4)
        let buffer_room = v(vdd)[last] - buffer_track
        echo "buf_room_v = $&buffer_room"
      end
    end

    let boost_ua = boost*1e6
    echo "boost_ua = $&boost_ua"
    echo "boost_sensor_ua = $&sensor"
    echo "boost_threshold_ua = $&threshold"
  end

  * Slopes in hold, each half from its own lowest BUF
  let gate_lower = ($gate_p_0 - $gate_p_-0.4)/($buffer_p_0 - $buffer_p_-0.4)
  let gate_upper = ($gate_p_0.4 - $gate_p_0)/($buffer_p_0.4 - $buffer_p_0)
  let replica_lower = ($replica_p_0 - $replica_p_-0.4)/($buffer_p_0 - $buffer_p_-0.4)
  let replica_upper = ($replica_p_0.4 - $replica_p_0)/($buffer_p_0.4 - $buffer_p_0)
  echo "mode $mode half p slopes in hold: G $&gate_lower $&gate_upper, L $&replica_lower $&replica_upper"
  echo "gate_slope_lower = $&gate_lower"
  echo "gate_slope_upper = $&gate_upper"
  echo "replica_slope_lower = $&replica_lower"
  echo "replica_slope_upper = $&replica_upper"

  let gate_lower = ($gate_n_0 - $gate_n_0.4)/($buffer_n_0 - $buffer_n_0.4)
  let gate_upper = ($gate_n_-0.4 - $gate_n_0)/($buffer_n_-0.4 - $buffer_n_0)
  let replica_lower = ($replica_n_0 - $replica_n_0.4)/($buffer_n_0 - $buffer_n_0.4)
  let replica_upper = ($replica_n_-0.4 - $replica_n_0)/($buffer_n_-0.4 - $buffer_n_0)
  echo "mode $mode half n slopes in hold: G $&gate_lower $&gate_upper, L $&replica_lower $&replica_upper"
  echo "gate_slope_lower = $&gate_lower"
  echo "gate_slope_upper = $&gate_upper"
  echo "replica_slope_lower = $&replica_lower"
  echo "replica_slope_upper = $&replica_upper"
end
.endc
.end

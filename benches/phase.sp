* wacsf phase: clock phases and the break of the tail current at the sampling edge, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1 period={scan*1u + (1-scan)*8u}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
* Opposite full scales
VSP sp 0 0.65
VSN sn 0 0.25

* Probe lone copies of the steering devices at their own voltages, because the
* extraction renumbers the core's devices.
BTRKP track_drain_p 0 v=v(xdut.hp)
BHLDP hold_drain_p 0 v=v(xdut.gp)
BTAILP tail_p 0 v=v(xdut.xcore.tp)
BTRKN track_drain_n 0 v=v(xdut.hn)
BHLDN hold_drain_n 0 v=v(xdut.gn)
BTAILN tail_n 0 v=v(xdut.xcore.tn)
BHLDB hldb_gate 0 v=v(xdut.hldb)
BHLD hld_gate 0 v=v(xdut.hld)
XTRACKP track_drain_p hldb_gate tail_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XHOLDP hold_drain_p hld_gate tail_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XTRACKN track_drain_n hldb_gate tail_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XHOLDN hold_drain_n hld_gate tail_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.options reltol=1e-5
.control
foreach mode 1 0
  alterparam scan=$mode
  reset

  * Saved again after each reset
  save v(vdd) v(xdut.trk) v(xdut.hld) v(xdut.hldb)
  save @m.xtrackp.msky130_fd_pr__nfet_01v8[id] @m.xholdp.msky130_fd_pr__nfet_01v8[id]
  save @m.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xholdn.msky130_fd_pr__nfet_01v8[id]

  * First sampling edge. Steps of up to 5 ns lead up to it, because the edge takes far
  * finer steps of its own and the measures read the raw points.
  if $mode = 1
    let edge = 1u
    tran 0.2n 1.02u 0.9u 5n
  else
    let edge = 8u
    tran 0.2n 8.02u 7.9u 5n
  end
  let stop = edge + 20n
  let half = v(vdd)[0]/2
  let trk = v(xdut.trk)
  let hld = v(xdut.hld)
  let hldb = v(xdut.hldb)
  meas tran trk_fall when trk=$&half fall=1 from=$&edge to=$&stop
  meas tran hldb_fall when hldb=$&half fall=1 from=$&edge to=$&stop
  meas tran hld_rise when hld=$&half rise=1 from=$&edge to=$&stop
  let gap = (hld_rise - trk_fall)*1e9
  let skew = (hld_rise - hldb_fall)*1e9
  echo "gap_ns = $&gap"
  echo "hold_skew_ns = $&skew"

  * Judge the break by the steering currents, because their gates swing rail to rail.
  * The track side must fall below 1 % of the tail before the hold side rises above it.
  foreach side p n
    let track = @m.xtrack{$side}.msky130_fd_pr__nfet_01v8[id]
    let hold = @m.xhold{$side}.msky130_fd_pr__nfet_01v8[id]
    meas tran tail find track at=$&edge
    let threshold = 0.01*tail
    meas tran track_off when track=$&threshold fall=1 from=$&edge to=$&stop
    meas tran hold_on when hold=$&threshold rise=1 from=$&edge to=$&stop
    let break = (hold_on - track_off)*1e9
    echo "break_ns = $&break"

    * Clear the measures, because a failed measure keeps its old value.
    unlet tail threshold track_off hold_on break
  end
end
.endc
.end

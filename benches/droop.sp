* wacsf droop: held -FS, 0 and +FS and a multiplexer step during hold, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=0 case=1 period={scan*1u + (1-scan)*8u} edge={scan*8u + (1-scan)*24u}

* Cases 1 to 3 hold -FS, 0 and +FS. Cases 4 and 5 step to the opposite full scale
* 20 ns after the sampling edge, at 24 us (8 us in scan mode).
.param held={0.4*(case-2)*(case<=3) + (0.8*case-3.6)*(case>3)}
.param next={held*(3.5-case)/abs(3.5-case)}

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 pwl(0 {0.45+held/2} {edge+20n} {0.45+held/2} {edge+21n} {0.45+next/2})
VSN sn 0 pwl(0 {0.45-held/2} {edge+20n} {0.45-held/2} {edge+21n} {0.45-next/2})

* Read Vth from a lone copy of the sampler, because the sampler's own [vth] keeps
* its operating-point value through a transient.
VLONED lone_drain 0 1.5
VLONEG lone_gate 0 0
XLONE lone_drain lone_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Run at reltol = 1e-5 as the acq benches do. It agrees with 1e-6 within 1 uV here.
.options reltol=1e-5 interp
.control
save v(outp) v(outn) v(vdd) v(xdut.bufp) v(xdut.bufn) v(xdut.gp) v(xdut.gn) v(xdut.hp) v(xdut.hn)
* Each mode and case
foreach scan 0 1
  foreach case 1 2 3 4 5
    alterparam scan=$scan
    alterparam case=$case
    reset
    if $scan = 1
      tran 5n 8.5u 0 5n
    else
      tran 5n 28u 0 5n
    end
    let out_diff = v(outp)-v(outn)
    let vgs_p = v(xdut.gp)-v(xdut.hp)
    let vgs_n = v(xdut.gn)-v(xdut.hn)
    let vds_p = v(vdd)-v(xdut.hp)
    let vds_n = v(vdd)-v(xdut.hn)
    let drop_p = v(xdut.bufp)-v(xdut.gp)
    let drop_n = v(xdut.bufn)-v(xdut.gn)
    wrdata droop_{$scan}_{$case}.txt out_diff vgs_p vgs_n vds_p vds_n drop_p drop_n
  end
end

* Threshold against drain voltage
foreach vds 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alter vloned dc = $vds
  op
  let vth = @m.xlone.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "$vds $&vth" >> threshold.txt
end
.endc
.end

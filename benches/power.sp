* wacsf power: supply current over whole periods, reference included, each mode
.include spice/wacsf.spice
.include benches/fixture.spice
.param scan=1 period=1u

VDD vdd 0 {vdd}
VMODE mode 0 {scan*vdd}
VCLK clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
VSP sp 0 sin(0.45 0.2 {1.1/(64*period)} 0 0 0)
VSN sn 0 sin(0.45 -0.2 {1.1/(64*period)} 0 0 0)

.options reltol=1e-4
.control
save i(VDD)
let supply = {vdd}

alterparam scan=1
alterparam period=1u
reset
tran 1n 8u
meas tran current avg i(VDD) from=4u to=8u
let power = -current*supply*1e6
echo "power_scan_uw = $&power"

alterparam scan=0
alterparam period=8u
reset
tran 5n 40u
meas tran current avg i(VDD) from=24u to=40u
let power = -current*supply*1e6
echo "power_lp_uw = $&power"
.endc
.end

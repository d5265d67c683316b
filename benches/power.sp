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
save i(VDD) v(vdd)

* Scan mode
alterparam scan=1
alterparam period=1u
reset
tran 1n 8u
let draw = -i(VDD)*v(vdd)*1e6
meas tran power avg draw from=4u to=8u
echo "power_scan_uw = $&power"

* Low-power mode
alterparam scan=0
alterparam period=8u
reset
tran 5n 40u
let draw = -i(VDD)*v(vdd)*1e6
meas tran power avg draw from=24u to=40u
echo "power_lp_uw = $&power"
.endc
.end

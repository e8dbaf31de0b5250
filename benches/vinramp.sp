TOUNA wake-up with PD low and VIN rising at 1 V/ms through the lockout thresholds
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_uvlo.spice
.include $ROOT/cells/touna_pgood.spice
.include $ROOT/cells/touna_softstart_body.spice
.include $ROOT/cells/touna_softstart.spice
.include $ROOT/cells/touna_ota.spice
.include $ROOT/cells/touna_comp.spice
.include $ROOT/cells/touna_buffer.spice
.include $ROOT/cells/touna_pass.spice
.include $ROOT/cells/touna_core.spice
.include $ROOT/cells/touna.spice

* VIN rises at 1 V/ms from 2.2 V, below both lockout thresholds, to the corner's input
* At 2.2 V the bias runs and the lockout holds; the lockout bench ramps the blocks from 0 V.
.param t_top = {(vdd - 2.2)*1m}
VIN vin 0 pwl(0 2.2 5u 2.2 {5u + t_top} {vdd})
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* clock and power-down through 10 kOhm, enable at 5 us as VIN starts to rise
VCLK clksrc 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
RCLK clksrc clk 10k
VPD pdsrc 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0)
RPD pdsrc pd 10k

XDUT vin 0 dvdd vref clk pd vout ready pgood touna

* load as a resistor, so it draws its current only as the output rises
COUT vout cesr 1u
RESR cesr 0 0.01
RLOAD vout 0 {1.2/iload}

* as in the wake bench
.option method=gear reltol=1e-3 rshunt=1e13
.option noopalter
.csparam logic = {dvdd}
.control
tran 20n 760u
let half = logic/2

* input at the sequencer's steps
meas tran t_ramp when v(xdut.ramp_en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_pgood when v(pgood)=half rise=1
meas tran vin_ramp_v find v(vin) at=t_ramp
meas tran vin_ready_v find v(vin) at=t_ready

* READY and PGOOD against the last time outside 2% of the final output or outside 1.176 V to 1.224 V
meas tran vout_v avg v(vout) from=740u to=760u
let low = 0.98*vout_v
let high = 1.02*vout_v
let outside = (v(vout) lt low) or (v(vout) gt high) or (v(vout) lt 1.176) or (v(vout) gt 1.224)
let t_regulated = vecmax(time*outside)
let ready_margin_us = (t_ready - t_regulated)*1e6
let pgood_margin_us = (t_pgood - t_regulated)*1e6
meas tran iin_min min i(VIN) from=0 to=760u
let iin_peak_ma = -iin_min*1e3

echo "vout_v = $&vout_v"
echo "ready_margin_us = $&ready_margin_us"
echo "pgood_margin_us = $&pgood_margin_us"
echo "vin_ramp_v = $&vin_ramp_v"
echo "vin_ready_v = $&vin_ready_v"
echo "iin_peak_ma = $&iin_peak_ma"
.endc
.end

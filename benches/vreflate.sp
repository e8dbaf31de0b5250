TOUNA wake-up with VIN, DVDD and the enable first and VREF 300 us late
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

* supplies; VREF rises over 20 us from 300 us, through its 10 kOhm source
VIN vin 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 pwl(0 0 300u 0 320u 0.6)
RREF vrefsrc vref 10k

* clock and power-down through 10 kOhm, enable at 5 us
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
tran 20n 660u
let half = logic/2

* the sequencer before VREF, and READY against the last time outside 2%
meas tran t_vref when v(vref)=0.3 rise=1
meas tran ready_before_vref_v max v(ready) from=0 to=t_vref
meas tran ramp_before_vref_v max v(xdut.ramp_en) from=0 to=t_vref
meas tran t_ready when v(ready)=half rise=1
meas tran vout_v avg v(vout) from=640u to=660u
let low = 0.98*vout_v
let high = 1.02*vout_v
let outside = (v(vout) lt low) or (v(vout) gt high) or (v(vout) lt 1.176) or (v(vout) gt 1.224)
let t_regulated = vecmax(time*outside)
let ready_margin_us = (t_ready - t_regulated)*1e6

* input current peak
meas tran iin_min min i(VIN) from=0 to=660u
let iin_peak_ma = -iin_min*1e3

echo "vout_v = $&vout_v"
echo "ready_margin_us = $&ready_margin_us"
echo "iin_peak_ma = $&iin_peak_ma"
echo "ready_before_vref_v = $&ready_before_vref_v"
echo "ramp_en_before_vref_v = $&ramp_before_vref_v"
.endc
.end

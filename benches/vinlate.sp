TOUNA wake-up with DVDD first and VIN 300 us late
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

* supplies and reference
VIN vin 0 pwl(0 0 300u 0 320u {vdd})
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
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

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it the operating point in
* power-down, where the amplifier's and the soft-start's idle nodes are held only by leakage, failed at tt
* after small edits to the cells; reltol 1e-3 gives the figures of 1e-4 within 0.02 us and 0.001 mV (wake and
* restart at tt) in two thirds of the time
.option method=gear reltol=1e-3 rshunt=1e13
* At ss, -40 C the operating point stops on too many analog and event-driven alternations,
* so we keep the first analog solution and let the transient settle the logic.
.option noopalter
.csparam logic = {dvdd}
.control
tran 20n 660u
let half = logic/2

* READY against the last time outside 2% of the final output or outside 1.176 V to 1.224 V
meas tran t_ready when v(ready)=half rise=1
meas tran vout_v avg v(vout) from=640u to=660u
let low = 0.98*vout_v
let high = 1.02*vout_v
let outside = (v(vout) lt low) or (v(vout) gt high) or (v(vout) lt 1.176) or (v(vout) gt 1.224)
let t_regulated = vecmax(time*outside)
let ready_margin_us = (t_ready - t_regulated)*1e6

* input current peak and the sequencer before VIN
meas tran iin_min min i(VIN) from=0 to=660u
let iin_peak_ma = -iin_min*1e3
meas tran ramp_before_vin max v(xdut.ramp_en) from=0 to=300u

echo "vout_v = $&vout_v"
echo "ready_margin_us = $&ready_margin_us"
echo "iin_peak_ma = $&iin_peak_ma"
echo "ramp_en_before_vin_v = $&ramp_before_vin"
.endc
.end

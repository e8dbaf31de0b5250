TOUNA wake-up waveform of the whole circuit for the datasheet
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
VIN vin 0 {vdd}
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

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage, and the transient fallback
* stopped on some corners
.option method=gear reltol=1e-4 rshunt=1e13
* At ss, -40 C the operating point stops on too many analog and event-driven alternations,
* so we keep the first analog solution and let the transient settle the logic.
.option noopalter
.csparam logic = {dvdd}
.control
tran 20n 300u
let half = logic/2

* enable and READY
meas tran t_enable when v(pd)=half fall=1
meas tran t_ready when v(ready)=half rise=1
let t_ready_us = (t_ready - t_enable)*1e6

* final output and the 2% band
meas tran vout_v avg v(vout) from=290u to=300u
let low = 0.98*vout_v
let high = 1.02*vout_v
let outside = (v(vout) lt low) or (v(vout) gt high)
let t_regulated = vecmax(time*outside)
let t_wake_us = (t_regulated - t_enable)*1e6

echo "vout_v = $&vout_v"
echo "t_wake_us = $&t_wake_us"
echo "t_ready_us = $&t_ready_us"
wrdata wake.dat v(vout) v(ready) v(pd)
.endc
.end

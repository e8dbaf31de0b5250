TOUNA lockout thresholds on the regulator, and the input at which the output leaves 2% at 10 mA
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

* supplies and reference
VIN vin 0 2.8
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* enables held high through the level shifters, as in ON
VEN en 0 {dvdd}
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* load
COUT vout cesr 1u
RESR cesr 0 0.01
ILOAD vout 0 1e-2

* as in the error bench
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.csparam logic = {dvdd}
.control
optran 1 1 1 0 0 0
let half = logic/2

* VIN down from 2.8 V: the falling threshold, and where the output leaves 2% of its level at 2.7 V
dc VIN 2.8 1.3 -5m
let vout_top = v(vout)[20]
let low = 0.98*vout_top
* The DC solver can hop between the lockout's two states at a point and back, so each threshold is the
* step past the last point of the state that the sweep leaves, not its first point of the other.
let vin_fall_v = vecmin(v(vin)*(v(uv_ok) gt half) + 10*(v(uv_ok) le half)) - 5m
let vin_leave_v = vecmax(v(vin)*(v(vout) lt low))
let uv_low_end_v = v(uv_ok)[length(v(uv_ok))-1]
* the next sweep starts a new plot, so the figures carry over as strings
set fall = "$&vin_fall_v"
set leave = "$&vin_leave_v"
set top = "$&vout_top"
set low_end = "$&uv_low_end_v"

* VIN up from 1.3 V: the rising threshold
dc VIN 1.3 2.8 5m
let vin_rise_v = vecmax(v(vin)*(v(uv_ok) lt half)) + 5m
let vin_fall_v = $fall
let vin_leave_v = $leave
let vout_top = $top
let uv_low_end_v = $low_end

let hysteresis_mv = (vin_rise_v - vin_fall_v)*1e3
let fall_margin_mv = (vin_fall_v - vin_leave_v)*1e3
echo "vin_rise_v = $&vin_rise_v"
echo "vin_fall_v = $&vin_fall_v"
echo "vin_leave_v = $&vin_leave_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "fall_margin_mv = $&fall_margin_mv"
echo "vout_top_v = $&vout_top"
echo "uv_ok_at_1v3 = $&uv_low_end_v"
.endc
.end

TOUNA power-good comparator through the load step of 100 uA to 10 mA in 1 us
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
VIN vin 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* enables held high through the level shifters, as in ON
VEN en 0 {dvdd}
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* load steps 100 uA to 10 mA at 10 us, 1 us edge
COUT vout cesr 1u
RESR cesr 0 0.01
ILOAD vout 0 pwl(0 100u 10u 100u 11u 10m)

* as in the error bench
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.csparam logic = {dvdd}
.control
optran 1 1 1 0 0 0
op
echo "vout_op_v = $&v(vout)"
tran 10n 40u 0 50n
meas tran vout_min_v min v(vout) from=10u to=40u
meas tran out_ok_min_v min v(out_ok) from=0 to=40u
meas tran uv_ok_min_v min v(uv_ok) from=0 to=40u
let out_ok_min_ratio = out_ok_min_v/logic
let undershoot_mv = (v(vout)[0] - vout_min_v)*1e3
echo "out_ok_min_ratio = $&out_ok_min_ratio"
echo "undershoot_mv = $&undershoot_mv"
echo "vout_min_v = $&vout_min_v"
echo "uv_ok_min_v = $&uv_ok_min_v"
.endc
.end

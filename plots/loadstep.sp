TOUNA load step from the regulating state for the datasheet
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

* enables held high through the level shifters, as after the wake-up
VEN en 0 {dvdd}
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* load steps 100 uA to 10 mA at 50 us and back at 250 us, 1 us edges
COUT vout cesr 1u
RESR cesr 0 0.01
VLOAD vout load 0
ILOAD load 0 pwl(0 100u 50u 100u 51u 10m 250u 10m 251u 100u)

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage, and the transient fallback
* stopped on some corners
.option method=gear reltol=1e-4 rshunt=1e13
.control
* Where Newton fails at the operating point, ngspice falls back to a short transient, and 10 us
* leaves the loop unsettled behind Rz and Cc; 2 ms settles it. Steps of up to 10 us give the same
* operating point as 100 ns steps, in a fifth of the time.
optran 1 1 1 10u 2m 0
op
echo "vout_op_v = $&v(vout)"
tran 10n 650u 0 50n
meas tran vout_light_v avg v(vout) from=40u to=50u
meas tran vout_heavy_v avg v(vout) from=240u to=250u
meas tran vout_end_v avg v(vout) from=640u to=650u
echo "vout_light_v = $&vout_light_v"
echo "vout_heavy_v = $&vout_heavy_v"
echo "vout_end_v = $&vout_end_v"
wrdata loadstep.dat v(vout) i(VLOAD)
.endc
.end

TOUNA quiescent current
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

* enables held high through the level shifters
VEN en 0 {dvdd}
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* load
COUT vout cesr 1u
RESR cesr 0 0.01
ILOAD vout 0 {iload}

* idle current from a transient that starts at the operating point
* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage
* itl2 and gminfactor give gmin stepping 400 Newton iterations a step, not 50, and steps of 3, not 10:
* nodes held only by leakage sag under gmin, and the kit's devices have no voltage limiting
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.csparam load = {iload}
.control
* no transient fallback, which ngspice runs by default: an operating point that Newton misses stops the run
optran 1 1 1 0 0 0
tran 100n 40u
meas tran iin_avg avg i(VIN) from=20u to=40u
meas tran vout_v avg v(vout) from=20u to=40u
let iq_ua = (-iin_avg - load)*1e6
echo "iq_ua = $&iq_ua"
echo "vout_v = $&vout_v"
.endc
.end

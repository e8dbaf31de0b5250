TOUNA PSRR from VIN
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
VIN vin 0 dc {vdd} ac 1
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* enables held high through the level shifters
VEN en 0 {dvdd}
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* load, ESR at its upper end
COUT vout cesr 1u
RESR cesr 0 0.1
ILOAD vout 0 {iload}

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage
* itl2 and gminfactor give gmin stepping 400 Newton iterations a step, not 50, and steps of 3, not 10:
* nodes held only by leakage sag under gmin, and the kit's devices have no voltage limiting
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.control
* no transient fallback, which ngspice runs by default: an operating point that Newton misses stops the run
optran 1 1 1 0 0 0
op
echo "vout_op_v = $&v(vout)"
ac dec 40 10 10meg
let psrr = -db(v(vout))
meas ac psrr_1k_db find psrr at=1e3
meas ac psrr_100k_db find psrr at=1e5
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end

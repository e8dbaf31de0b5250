TOUNA PSRR from VIN for the datasheet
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

* load
COUT vout cesr 1u
RESR cesr 0 {esr}
ILOAD vout 0 {iload}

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
ac dec 40 10 10meg
let psrr = -db(v(vout))
meas ac psrr_1k_db find psrr at=1e3
echo "psrr_1k_db = $&psrr_1k_db"
wrdata psrr.dat psrr
.endc
.end

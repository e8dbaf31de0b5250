TOUNA model parameters: output level and quiescent current at the operating point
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

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage, and the transient fallback
* stopped on some corners
.option method=gear reltol=1e-4 rshunt=1e13
.csparam load = {iload}
.control
set num_threads=1
* Where Newton fails, ngspice falls back to a transient; 2 ms settles the loop behind Rz and Cc,
* and steps of up to 10 us give the same operating point as 100 ns steps, in a fifth of the time.
optran 1 1 1 10u 2m 0
op
let iq_ua = (-i(VIN) - load)*1e6
let vout_v = v(vout)
let vref_v = v(vref)
echo "vout_v = $&vout_v"
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
.endc
.end

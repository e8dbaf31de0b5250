TOUNA output noise density for the datasheet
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
RESR cesr 0 0.01
ILOAD vout 0 {iload}

* keep the default sparse solver, since KLU breaks .noise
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
noise v(vout) VIN dec 40 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end

TOUNA model parameters: pass device current at the buffer's full drive, and its dropout resistance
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
* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage, and the transient fallback
* stopped on some corners
.option method=gear reltol=1e-4 rshunt=1e13
VIN vin 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFSRC vref 0 0.6
VEN en 0 {dvdd}
* the amplifier's FB input held at ground, so EAO and PG go as low as the amplifier and buffer take them
VSENSE sense 0 0
XDUT vin 0 dvdd vref vout fb sense en en en bias_ok uv_ok out_ok touna_core
VOUT vout 0 1.2
.control
set num_threads=1
op
let i_pass_max_ma = (i(VOUT) + v(vout)/30e3)*1e3
let pg_v = v(xdut.pg)
let eao_v = v(xdut.eao)
echo "i_pass_max_ma = $&i_pass_max_ma"
echo "pg_v = $&pg_v"
echo "eao_v = $&eao_v"
let vdrop = v(vin) - 0.05
alter VOUT dc = $&vdrop
op
let r_pass_ohm = (v(vin) - v(vout))/(i(VOUT) + v(vout)/30e3)
echo "r_pass_ohm = $&r_pass_ohm"
.endc
.end

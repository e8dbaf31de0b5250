TOUNA untrimmed output error over line and load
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
ILOAD vout 0 1e-4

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
let iin_op_ua = -@vin[i]*1e6
echo "iin_op_ua = $&iin_op_ua"
echo "eao_op_v = $&v(xdut.eao)"

* terms of the error at the operating point
* The amplifier's offset is its input difference, SENSE less SS, which the loop settles; the divider's term
* is VOUT against twice SENSE, and HANDOVER's drop is SS against VREF.
let offset_op_mv = (v(fb) - v(xdut.ss))*1e3
let divider_op_pct = (v(vout)/(2*v(fb)) - 1)*100
let handover_op_uv = (v(xdut.ss) - v(vref))*1e6
echo "offset_op_mv = $&offset_op_mv"
echo "divider_op_pct = $&divider_op_pct"
echo "handover_op_uv = $&handover_op_uv"

* whole input range against the whole load range
dc ILOAD 1e-4 1e-2 1.1e-3 VIN 2.7 3.6 0.15
let error = (v(vout)/1.2 - 1)*100
let err_max_pct = vecmax(error)
let err_min_pct = vecmin(error)
echo "err_max_pct = $&err_max_pct"
echo "err_min_pct = $&err_min_pct"

* EAO against the amplifier's window, 0.8 V to VIN - 0.9 V, over the same sweep
let eao_low_margin_v = vecmin(v(xdut.eao) - 0.8)
let eao_high_margin_v = vecmin(v(vin) - 0.9 - v(xdut.eao))
echo "eao_low_margin_v = $&eao_low_margin_v"
echo "eao_high_margin_v = $&eao_high_margin_v"
.endc
.end

TOUNA output noise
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
* the 10 kOhm reference source is part of the noise budget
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
* failed on the whole regulator, whose idle nodes are held only by leakage
* itl2 and gminfactor give gmin stepping 400 Newton iterations a step, not 50, and steps of 3, not 10:
* nodes held only by leakage sag under gmin, and the kit's devices have no voltage limiting
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.control
* no transient fallback, which ngspice runs by default: an operating point that Newton misses stops the run
optran 1 1 1 0 0 0
op
echo "vout_op_v = $&v(vout)"
* the summary argument makes ngspice keep each noise source's total, which benches/noise_shares.py sums
noise v(vout) VIN dec 40 10 100k 1
setplot noise1
let density = onoise_spectrum
let index = 0
while frequency[index] < 1e4
  let index = index + 1
end
let vn_10k_nv = density[index]*1e9
echo "vn_10k_nv = $&vn_10k_nv"
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
set filetype = ascii
write noise_totals.raw
.endc
.end

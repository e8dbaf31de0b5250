TOUNA loop gain by Tian's method at FB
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
XDUT vin 0 dvdd vref vout fb sense en en en bias_ok uv_ok out_ok touna_core

* probe between the divider tap and the amplifier input
VPROBE sense fb dc 0 ac 0
IPROBE 0 fb dc 0 ac 0

* load
COUT vout cesr 1u
RESR cesr 0 {esr}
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

* EAO against the amplifier's window, 0.8 V to VIN - 0.9 V
let eao_low_margin_v = v(xdut.eao) - 0.8
let eao_high_margin_v = v(vin) - 0.9 - v(xdut.eao)
echo "eao_low_margin_v = $&eao_low_margin_v"
echo "eao_high_margin_v = $&eao_high_margin_v"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 100meg
let tv = -v(fb)/v(sense)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
let is = -i(vprobe)
let ti = (1 - is)/is

* Middlebrook's combination of the two
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac dc_gain find tdb at=10
let pm = 180 + phc
let fck = fc/1e3
echo "pm_deg = $&pm"
echo "fc_khz = $&fck"
echo "t_10hz_db = $&dc_gain"

* gain margin where the phase first falls through -180 deg above the crossover
* Below the Rz-Cc zero the phase nears -180 deg with the loop gain far above 0 dB, so the search starts at fc;
* a phase already below -180 deg at fc reads 0 dB.
let points = length(frequency)
let k = 0
while frequency[k] <= fc
  let k = k + 1
end
let fa = fc
let pa = phc
let da = 0
let found = 0
if phc < -180
  let found = 1
  let f180 = fc
  let gm = 0
end
while found = 0 & k < points
  if tph[k] < -180
    let found = 1
    let x = (-180 - pa)/(tph[k] - pa)
    let gm = -(da + x*(tdb[k] - da))
    let f180 = 10^(log10(fa) + x*(log10(real(frequency[k])) - log10(fa)))
  end
  let fa = real(frequency[k])
  let pa = tph[k]
  let da = tdb[k]
  let k = k + 1
end
* With no fall before the sweep's end the bench prints no gain margin, and the row fails.
if found
  let f180mhz = f180/1e6
  echo "gm_db = $&gm"
  echo "gm_f_mhz = $&f180mhz"
else
  echo "no gain margin: the phase stays above -180 deg up to 100 MHz"
end
.endc
.end

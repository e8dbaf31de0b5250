TOUNA loop gain by Tian's method at FB for the datasheet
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
let pm_deg = 180 + phc
let fc_khz = fc/1e3
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
wrdata loop.dat tdb tph
.endc
.end

TOUNA soft-start amplifier loop gain by Tian's method at SENSE
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_softstart_body.spice

* supplies and reference through its 10 kOhm source
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}
* a 10 mV step at 50 us for the closed-loop transient; the small-signal runs see 0.6 V
VREFS vrefsrc 0 pwl(0 0.6 50u 0.6 50.01u 0.61)
RREF vrefsrc vref 10k

* RAMP_EN high and HANDOVER low, from DVDD-level pins
VRAMP ramppin 0 {dvdd}
RRAMP ramppin ramppad 10k
XBR dvdd 0 ramppad rampbuf touna_inbuf
XLR dvdd vin 0 rampbuf rampen rampenb touna_levelshift
VHAND handpin 0 0
RHAND handpin handpad 10k
XBH dvdd 0 handpad handbuf touna_inbuf
XLH dvdd vin 0 handbuf hand handb touna_levelshift
XSS vin 0 vref ss rampen rampenb hand handb sense feedback touna_softstart_body

* probe between the resistor node and the amplifier input
VPROBE feedback sense dc 0 ac 0
IPROBE 0 sense dc 0 ac 0

* load: OTA input PMOS and wire
VCM tail 0 1.6
VDR drn 0 0.3
XIN drn ss tail vin sg13_hv_pmos w=40u l=2u ng=8
CW ss 0 50f

* rshunt puts 10 TOhm from every node to ground, as in the soft-start bench, whose operating point at ff -40 C needed it
* itl2 and gminfactor give gmin stepping 400 Newton iterations a step, not 50, and steps of 3, not 10:
* the amplifier's nodes carry tens of nanoamperes, and at slow, -40 C gmin stepping stalled near 40 nS
.option method=gear reltol=1e-4 rshunt=1e13 itl2=400 gminfactor=3
.control
set num_threads=1
* no transient fallback, which ngspice runs by default: an operating point that Newton misses stops the run,
* and a zero-current state shows in SENSE's offset above VREF
optran 1 1 1 0 0 0
op
let offset = (v(sense) - v(vref))*1e3
let ivin = -i(VIN)*1e6
echo "sense_offset_mv = $&offset"
echo "ivin_ua = $&ivin"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(sense)/v(feedback)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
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

* closed-loop step of VREF
tran 10n 100u
meas tran sense_before avg v(sense) from=40u to=50u
meas tran sense_after avg v(sense) from=90u to=100u
meas tran sense_peak max v(sense) from=50u to=100u
let step_overshoot_pct = (sense_peak - sense_after)/(sense_after - sense_before)*100
let step_gain = (sense_after - sense_before)/10e-3
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_gain = $&step_gain"
.endc
.end

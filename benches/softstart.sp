softstart
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_softstart.spice
.option method=gear reltol=1e-4
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}
* reference through its 10 kOhm source
VREFS vrefsrc 0 0.6
RREF vrefsrc vref 10k
* RAMP_EN at 5 us, HANDOVER at 165 us, from DVDD-level pins
VRAMP ramppin 0 pwl(0 0 5u 0 5.003u {dvdd})
RRAMP ramppin ramppad 10k
XBR dvdd 0 ramppad rampbuf touna_inbuf
XLR dvdd vin 0 rampbuf rampen rampenb touna_levelshift
VHAND handpin 0 pwl(0 0 165u 0 165.003u {dvdd})
RHAND handpin handpad 10k
XBH dvdd 0 handpad handbuf touna_inbuf
XLH dvdd vin 0 handbuf hand handb touna_levelshift
XSS vin 0 vref ss rampen rampenb hand handb touna_softstart
* load: OTA input PMOS and wire
VCM tail 0 1.6
VDR drn 0 0.3
XIN drn ss tail vin sg13_hv_pmos w=40u l=2u ng=8
CW ss 0 50f
* test current for the handover resistance, 10 uA at 185 us
ITEST 0 ss pwl(0 0 185u 0 185.1u 10u)
.control
set num_threads=1
save v(ss) v(vref) v(ramppin) v(dvdd) i(VREFS) i(VIN)
tran 20n 200u
let iref = -i(VREFS)
let ron = (v(ss) - v(vref))/10e-6
let vdh = v(dvdd)[0]/2
meas tran ten when v(ramppin)=$&vdh rise=1
meas tran t98 when v(ss)=0.588 rise=1
* peak during the ramp, after the first microsecond of switching
meas tran ipk max iref from=6u to=164u
meas tran vmin min v(vref) from=6u to=164u
meas tran vglitch min v(vref) from=4u to=6u
meas tran ss_final_v find v(ss) at=184u
meas tran iafter find iref at=184u
meas tran ron_handover_ohm find ron at=199u
meas tran ivin_ramp find i(VIN) at=60u
meas tran ivin_after find i(VIN) at=184u
let t_ramp_us = (t98 - ten)*1e6
let iref_ua = ipk*1e6
let vref_droop_mv = (0.6 - vmin)*1e3
let vref_glitch_mv = (0.6 - vglitch)*1e3
let iref_after_na = iafter*1e9
let ivin_ramp_ua = -ivin_ramp*1e6
let ivin_after_ua = -ivin_after*1e6
print t_ramp_us iref_ua ss_final_v ron_handover_ohm vref_droop_mv vref_glitch_mv iref_after_na ivin_ramp_ua ivin_after_ua
.endc
.end

softstart
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_softstart_body.spice
.include $ROOT/cells/touna_softstart.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_ota.spice
.include $ROOT/cells/touna_comp.spice
* rshunt puts 10 TOhm from every node to ground, 0.4 pA at most, so that no node is held by leakage alone
.option method=gear reltol=1e-4 rshunt=1e13
* power-up from 0 V over 1 us, run with uic: the operating point with the enables low, the soft-start's
* idle state, was missed by gmin and source stepping on about one run in seventeen, and by the transient
* fallback as well on about one in 180; the ramp starts 4 us after the supplies
VIN vin 0 pwl(0 0 1u {vdd})
VDD dvdd 0 pwl(0 0 1u {dvdd})
* reference through its 10 kOhm source
VREFS vrefsrc 0 pwl(0 0 1u 0.6)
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
* load: the amplifier's INN with its bias and lead network, on a supply of their own
VL vinl 0 pwl(0 0 1u {vdd})
XSHIFTBIAS dvdd vinl 0 dvdd biasen biasenb touna_levelshift
XBIAS vinl 0 dvdd vref biasen biasenb pbias nbias biasok touna_bias
* the regulator's loop holds INP at SS and supplies INP's charge, so SS does not
EINP inp 0 ss 0 1
XOTA vinl 0 inp ss eao pbias nbias touna_ota
XCOMP eao vinl 0 touna_comp
CWSS ss 0 20f
CWEAO eao 0 15f
* test current for the handover resistance, 10 uA at 185 us
ITEST 0 ss pwl(0 0 185u 0 185.1u 10u)
.control
set num_threads=1
save v(ss) v(vref) v(ramppin) v(dvdd) v(vin) i(VREFS) i(VIN) i(VL) v(rampen) v(rampenb) v(hand) v(handb)
+ v(xss.xbody.hold) v(xss.xbody.gate) v(xss.xbody.top) v(xss.xbody.ampd) v(xss.sense)
+ v(xss.xbody.co) v(xss.xbody.cd) v(xss.xbody.done) v(xss.xbody.doneb)
* a 50 ns maximum step: with the default, some mismatch seeds stopped on 'timestep too small' at the enable edges
tran 20n 200u 0 50n uic
let iref = -i(VREFS)
let ron = (v(ss) - v(vref))/10e-6
* the supplies start at 0 V, so each threshold takes its supply's final value
let vdh = v(dvdd)[length(v(dvdd))-1]/2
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
meas tran iamp_ramp find i(VL) at=60u
meas tran ss_handover find v(ss) at=164u
meas tran vref_handover find v(vref) at=164u
* SS against VREF: highest before HANDOVER, and where DONEB stops the ramp current
let ss_over_mv = (v(ss) - v(vref))*1e3
meas tran ss_over_vref_max_mv max ss_over_mv from=5u to=164.9u
* a ramp that misses the comparator before HANDOVER has no stop point, so nothing is derived from these two
let vinh = v(vin)[length(v(vin))-1]/2
meas tran t_stop when v(xss.xbody.doneb)=$&vinh rise=1 from=5u to=164.9u
meas tran stop_mv find ss_over_mv at=t_stop
* every gate of the cell against its rails, from before RAMP_EN to after HANDOVER
let vrail = v(vin)
meas tran lo1 min v(xss.xbody.hold) from=4u to=199u
meas tran lo2 min v(xss.xbody.gate) from=4u to=199u
meas tran lo3 min v(xss.xbody.top) from=4u to=199u
meas tran lo4 min v(xss.xbody.ampd) from=4u to=199u
meas tran lo5 min v(xss.sense) from=4u to=199u
meas tran lo6 min v(xss.xbody.co) from=4u to=199u
meas tran lo7 min v(xss.xbody.cd) from=4u to=199u
meas tran lo8 min v(xss.xbody.done) from=4u to=199u
meas tran lo9 min v(xss.xbody.doneb) from=4u to=199u
meas tran lo10 min v(ss) from=4u to=199u
let over1 = v(xss.xbody.hold) - vrail
let over2 = v(xss.xbody.gate) - vrail
let over3 = v(xss.xbody.top) - vrail
let over4 = v(xss.xbody.co) - vrail
let over5 = v(xss.xbody.done) - vrail
let over6 = v(xss.xbody.doneb) - vrail
meas tran hi1 max over1 from=4u to=199u
meas tran hi2 max over2 from=4u to=199u
meas tran hi3 max over3 from=4u to=199u
meas tran hi4 max over4 from=4u to=199u
meas tran hi5 max over5 from=4u to=199u
meas tran hi6 max over6 from=4u to=199u
* the enables come from the level shifters
let over7 = v(rampen) - vrail
let over8 = v(rampenb) - vrail
let over9 = v(hand) - vrail
let over10 = v(handb) - vrail
meas tran elo1 min v(rampen) from=4u to=199u
meas tran elo2 min v(rampenb) from=4u to=199u
meas tran elo3 min v(hand) from=4u to=199u
meas tran elo4 min v(handb) from=4u to=199u
meas tran ehi1 max over7 from=4u to=199u
meas tran ehi2 max over8 from=4u to=199u
meas tran ehi3 max over9 from=4u to=199u
meas tran ehi4 max over10 from=4u to=199u
let lows = vector(10)
let lows[0] = lo1
let lows[1] = lo2
let lows[2] = lo3
let lows[3] = lo4
let lows[4] = lo5
let lows[5] = lo6
let lows[6] = lo7
let lows[7] = lo8
let lows[8] = lo9
let lows[9] = lo10
let highs = vector(6)
let highs[0] = hi1
let highs[1] = hi2
let highs[2] = hi3
let highs[3] = hi4
let highs[4] = hi5
let highs[5] = hi6
let elows = vector(4)
let elows[0] = elo1
let elows[1] = elo2
let elows[2] = elo3
let elows[3] = elo4
let ehighs = vector(4)
let ehighs[0] = ehi1
let ehighs[1] = ehi2
let ehighs[2] = ehi3
let ehighs[3] = ehi4
let gate_min_mv = vecmin(lows)*1e3
let gate_over_vin_mv = vecmax(highs)*1e3
let enable_min_mv = vecmin(elows)*1e3
let enable_over_vin_mv = vecmax(ehighs)*1e3
let t_ramp_us = (t98 - ten)*1e6
let iref_ua = ipk*1e6
let vref_droop_mv = (0.6 - vmin)*1e3
let vref_glitch_mv = (0.6 - vglitch)*1e3
let iref_after_na = iafter*1e9
let ivin_ramp_ua = -ivin_ramp*1e6
let ivin_after_ua = -ivin_after*1e6
let iamp_ramp_ua = -iamp_ramp*1e6
let ss_handover_mv = (ss_handover - vref_handover)*1e3
print t_ramp_us iref_ua ss_final_v ron_handover_ohm vref_droop_mv vref_glitch_mv iref_after_na ivin_ramp_ua ivin_after_ua iamp_ramp_ua ss_handover_mv gate_min_mv gate_over_vin_mv enable_min_mv enable_over_vin_mv
.endc
.end

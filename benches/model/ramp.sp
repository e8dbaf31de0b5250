TOUNA model parameters: soft-start ramp slope and capacitance
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_softstart_body.spice
.include $ROOT/cells/touna_softstart.spice
.option method=gear reltol=1e-4
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}

* reference through its 10 kOhm source
VREFS vrefsrc 0 0.6
RREF vrefsrc vref 10k

* RAMP_EN at 5 us from a DVDD-level pin, HANDOVER held low
VRAMP ramppin 0 pwl(0 0 5u 0 5.003u {dvdd})
RRAMP ramppin ramppad 10k
XBR dvdd 0 ramppad rampbuf touna_inbuf
XLR dvdd vin 0 rampbuf rampen rampenb touna_levelshift
XLH dvdd vin 0 0 hand handb touna_levelshift
XSS vin 0 vref ss rampen rampenb hand handb touna_softstart

* load: amplifier input PMOS and wire
VCM tail 0 1.6
VDR drn 0 0.3
XIN drn ss tail vin sg13_hv_pmos w=40u l=2u ng=8
CW ss 0 50f

* second copy, idle, for the capacitance of SS with its load
* RAMP_EN is low, so the discharge switch sits across the capacitor; a parallel conductance leaves the susceptance alone
XSSC vin 0 vref ssc 0 vin 0 vin touna_softstart
VSSC ssc ssac dc 0.3 ac 1
VSSAC ssac 0 0
XINC drn ssc tail vin sg13_hv_pmos w=40u l=2u ng=8
CWC ssc 0 50f

.control
set num_threads=1
save v(ss) v(vref) v(ramppin) v(dvdd) v(vin) v(xss.xbody.doneb) i(VSSAC)
* long enough for twice the ramp
tran 20n 300u
let vdh = v(dvdd)[0]/2
meas tran ten when v(ramppin)=$&vdh rise=1
meas tran vref_v find v(vref) at=4u
let v10 = 0.1*vref_v
let v90 = 0.9*vref_v
let v98 = 0.98*vref_v
meas tran t10 when v(ss)=$&v10 rise=1
meas tran t90 when v(ss)=$&v90 rise=1
meas tran t98 when v(ss)=$&v98 rise=1
let slope_v_per_us = (v90 - v10)/(t90 - t10)/1e6
let t_ramp_us = (t98 - ten)*1e6
let t_start_us = (t10 - ten)*1e6 - 0.1*vref_v/slope_v_per_us

* the comparator stops the ramp short of VREF, and the finishing switch closes the rest
let vinh = v(vin)[0]/2
meas tran t_stop when v(xss.xbody.doneb)=$&vinh rise=1
meas tran ss_stop find v(ss) at=t_stop
let v_stop_mv = (vref_v - ss_stop)*1e3
let ss_tau = vref_v - (vref_v - ss_stop)/exp(1)
meas tran t_tau when v(ss)=$&ss_tau rise=1 from=t_stop
let tau_finish_us = (t_tau - t_stop)*1e6
echo "vref_v = $&vref_v"
echo "slope_v_per_us = $&slope_v_per_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_start_us = $&t_start_us"
echo "v_stop_mv = $&v_stop_mv"
echo "tau_finish_us = $&tau_finish_us"
ac lin 1 100k 100k
* the source current flows out of its positive node
let c_ss_pf = -imag(i(VSSAC))/(2*pi*100e3)*1e12
echo "c_ss_pf = $&c_ss_pf"
.endc
.end

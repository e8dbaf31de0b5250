TOUNA power-good: output thresholds, hysteresis and delay of touna_pgood on the divider tap
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_pass.spice
.include $ROOT/cells/touna_pgood.spice
.option method=gear reltol=1e-4

* supplies and reference
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* BIAS_EN from a DVDD-level pin, on at 2 us; the power-down figures come from the first 2 us,
* since a falling BIAS_EN stalled the solver in the level shifter's latch in 6 of 30 samples at ss, -40 C
VEN enpin 0 pwl(0 0 2u 0 2.003u {dvdd})
REN enpin enpad 10k
XBUF dvdd 0 enpad enbuf touna_inbuf
XLS dvdd vin 0 enbuf en enb touna_levelshift
XBIAS vin 0 dvdd vref en enb pbias nbias biasok touna_bias

* wire, as in touna_core, and the bias loads: 22 PMOS units and the amplifier's NMOS unit
CWP pbias vin 60f
CWN nbias 0 40f
VDP dp 0 1.2
XLP dp pbias vin vin sg13_hv_pmos w=44u l=2u ng=22
VDN dn 0 1.5
XLN dn nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1

* pass device off; VOUT falls at 2 mV/us from 1.2 V to 1.08 V and rises back,
* then falls from 1.2 V to 1.0 V in 1 us
VOSRC vosrc 0 pwl(0 1.2 10u 1.2 70u 1.08 130u 1.2 140u 1.2 141u 1.0)
ROUT vosrc vout 10
XPASS vin vin vout fb tap 0 touna_pass

* comparator, its supplies through ammeters, and the sequencer input
VMC vin vinc 0
VMD dvdd dvddc 0
XPG vinc 0 dvddc vref tap en enb pbias nbias ok touna_pgood
XOK dvdd 0 ok okbuf touna_inbuf

.control
set num_threads=1
save v(vout) v(tap) v(ok) v(dvdd) i(VMC) i(VMD)
tran 20n 150u
let vdh = v(dvdd)[0]/2
let icomp = i(VMC) + i(VMD)

* thresholds on the slow sweep
meas tran t_fall_slow when v(ok)=$&vdh fall=1 from=10u to=70u
meas tran t_rise_slow when v(ok)=$&vdh rise=1 from=70u to=130u
meas tran vout_fall_v find v(vout) at=t_fall_slow
meas tran vout_rise_v find v(vout) at=t_rise_slow
meas tran tap_fall_v find v(tap) at=t_fall_slow

* delay after the fast fall
* The feed-forward capacitor carries the fall to TAP ahead of the divider's ratio, so t_fall_us,
* from VOUT's crossing, is shorter than t_fall_tap_us, from TAP's, and may be negative.
meas tran t_cross when v(vout)=$&vout_fall_v fall=1 from=140u
meas tran t_tap when v(tap)=$&tap_fall_v fall=1 from=140u
meas tran t_ok when v(ok)=$&vdh fall=1 from=140u

* currents, good, not good and in power-down
meas tran i_good find icomp at=138u
meas tran i_bad find icomp at=149u
meas tran ok_pd max v(ok) from=0 to=2u
meas tran ipd avg icomp from=1u to=2u

let fall_pct = vout_fall_v/1.2*100
let hysteresis_pct = (vout_rise_v - vout_fall_v)/1.2*100
let t_fall_us = (t_ok - t_cross)*1e6
let t_fall_tap_us = (t_ok - t_tap)*1e6
let icomp_ua = max(i_good, i_bad)*1e6
let ok_pd_v = ok_pd
let ipd_na = ipd*1e9
echo "vout_fall_v = $&vout_fall_v"
echo "vout_rise_v = $&vout_rise_v"
echo "fall_pct = $&fall_pct"
echo "hysteresis_pct = $&hysteresis_pct"
echo "t_fall_us = $&t_fall_us"
echo "t_fall_tap_us = $&t_fall_tap_us"
echo "icomp_ua = $&icomp_ua"
echo "ok_pd_v = $&ok_pd_v"
echo "ipd_na = $&ipd_na"
.endc
.end

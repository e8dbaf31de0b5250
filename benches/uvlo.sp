TOUNA lockout: thresholds, divider and comparator currents, power-down current
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_uvlo.spice
.option method=gear reltol=1e-4 trtol=1

* VIN held at 3.6 V in power-down, enabled at 20 us, to 2.8 V, down to 2.2 V and back up at 2 mV/us
VIN vin 0 pwl(0 3.6 100u 3.6 120u 2.8 420u 2.2 450u 2.2 750u 2.8 760u 2.8)
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* BIAS_EN from a DVDD-level pin, on at 60 us
VEN enpin 0 pwl(0 0 20u 0 20.003u {dvdd})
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

* lockout, supplies through ammeters
VMV vin vinu 0
VMD dvdd dvddu 0
XUVLO vinu 0 dvddu vref en enb pbias nbias uvok touna_uvlo
XUV dvdd 0 uvok uvbuf touna_inbuf

* a second lockout with its bias cut, so that only its divider draws from VIN
* Its pair floats, so its VREF pin is tied to VIN: on the shared VREF its gate charge stopped a few runs at the enable edge.
VMC vin vinc 0
XCUT vinc 0 dvdd vinc en enb vinc 0 uvcut touna_uvlo

.control
set num_threads=1
save v(vin) v(uvbuf) v(dvdd) i(VMV) i(VMD) i(VMC)
tran 1u 760u
let vdh = v(dvdd)[0]/2
let iblock = i(VMV)
let idivider = i(VMC)
let icomparator = i(VMV) - i(VMC) + i(VMD)
meas tran t_fall when v(uvbuf)=$&vdh fall=1 from=100u
meas tran t_rise when v(uvbuf)=$&vdh rise=1 from=420u
meas tran vin_fall_v find v(vin) at=t_fall
meas tran vin_rise_v find v(vin) at=t_rise
meas tran uv_ok_power_down max v(uvbuf) from=5u to=20u
meas tran uv_ok_enabled min v(uvbuf) from=70u to=100u
meas tran ipd avg iblock from=10u to=20u
meas tran idiv avg idivider from=70u to=100u
meas tran icomp_good avg icomparator from=70u to=100u
meas tran icomp_locked avg icomparator from=425u to=450u
let hysteresis_mv = (vin_rise_v - vin_fall_v)*1e3
let ipd_na = ipd*1e9
let idiv_ua = idiv*1e6
let icomp_ua = (icomp_good + icomp_locked + abs(icomp_good - icomp_locked))/2*1e6
echo "vin_rise_v = $&vin_rise_v"
echo "vin_fall_v = $&vin_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idiv_ua = $&idiv_ua"
echo "icomp_ua = $&icomp_ua"
echo "ipd_na = $&ipd_na"
echo "uv_ok_power_down_v = $&uv_ok_power_down"
echo "uv_ok_enabled_v = $&uv_ok_enabled"
.endc
.end

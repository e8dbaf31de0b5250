TOUNA model parameters: bias start-up and the input level at which BIAS_OK rises
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it gmin and source stepping
* failed on the whole regulator, whose idle nodes are held only by leakage, and the transient fallback
* stopped on some corners
.option method=gear reltol=1e-4 rshunt=1e13

* VIN rises over 40 us with the enable high, so BIAS_OK marks the input level where the bias runs
VIN vin 0 pwl(0 0 40u {vdd})
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* BIAS_EN from a DVDD-level pin: off at 60 us, on again at 80 us
VEN enpin 0 pwl(0 {dvdd} 60u {dvdd} 60.003u 0 80u 0 80.003u {dvdd})
REN enpin enpad 10k
XBUF dvdd 0 enpad enbuf touna_inbuf
XLS dvdd vin 0 enbuf en enb touna_levelshift
XBIAS vin 0 dvdd vref en enb pbias nbias biasok touna_bias

* wire, as in touna_core, and the bias loads: 22 PMOS units (amplifier 14, buffer 8) and the amplifier's NMOS unit
CWP pbias vin 60f
CWN nbias 0 40f
VDP dp 0 1.2
XLP dp pbias vin vin sg13_hv_pmos w=44u l=2u ng=22
VDN dn 0 1.5
XLN dn nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1

* sequencer input
XOK dvdd 0 biasok okbuf touna_inbuf

.control
set num_threads=1
save v(vin) v(enpin) v(okbuf) v(dvdd)
tran 2n 100u
let vdh = v(dvdd)[0]/2
let bias_ok_rose = vecmax(v(okbuf)) gt vdh
if bias_ok_rose
  meas tran t_ok_vin when v(okbuf)=$&vdh rise=1
  meas tran vin_bias_ok_v find v(vin) at=t_ok_vin
  meas tran t_en when v(enpin)=$&vdh rise=1 from=70u
  meas tran t_ok when v(okbuf)=$&vdh rise=1 from=70u
  meas tran t_off when v(okbuf)=$&vdh fall=1 from=55u
  let t_bias_us = (t_ok - t_en)*1e6
  let t_off_us = (t_off - 60u)*1e6
else
  * BIAS_OK never rose: it stayed low up to the highest VIN, and from the second enable to the end
  let vin_bias_ok_v = vecmax(v(vin))
  let t_bias_us = (vecmax(time) - 80u)*1e6
  let t_off_us = 0
end
echo "bias_ok_rose = $&bias_ok_rose"
echo "vin_bias_ok_v = $&vin_bias_ok_v"
echo "t_bias_us = $&t_bias_us"
echo "t_off_us = $&t_off_us"
.endc
.end

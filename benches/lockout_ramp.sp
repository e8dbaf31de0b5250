TOUNA lockout: BIAS_OK and UV_OK with VIN rising from 0 V at 1 V/ms
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_uvlo.spice
.option method=gear reltol=1e-4

* DVDD and VREF present, BIAS_EN high, VIN from 0 V to 3 V at 1 V/ms
VIN vin 0 pwl(0 0 3m 3 3.1m 3)
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k
VEN enpin 0 {dvdd}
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

XUVLO vin 0 dvdd vref en enb pbias nbias uvok touna_uvlo

* sequencer inputs
XOK dvdd 0 biasok okbuf touna_inbuf
XUV dvdd 0 uvok uvbuf touna_inbuf

.control
set num_threads=1
save v(vin) v(okbuf) v(uvbuf) v(dvdd)
tran 1u 3.1m
let vdh = v(dvdd)[0]/2
* VIN where both inputs are high, and 10 V elsewhere, so its lowest value is the first VIN with both high
let both = (v(okbuf) gt vdh) * (v(uvbuf) gt vdh)
let vin_marked = v(vin) + 10*(1 - both)
meas tran vin_both min vin_marked
meas tran t_uv when v(uvbuf)=$&vdh rise=1
meas tran t_ok when v(okbuf)=$&vdh rise=1
meas tran ramp_rise_v find v(vin) at=t_uv
meas tran bias_ok_vin_v find v(vin) at=t_ok
if vin_both < 10
  let both_high_vin_v = vin_both
  echo "both_high_vin_v = $&both_high_vin_v"
end
echo "ramp_rise_v = $&ramp_rise_v"
echo "bias_ok_vin_v = $&bias_ok_vin_v"
.endc
.end

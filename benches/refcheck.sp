TOUNA reference check: VREF at which BIAS_OK rises and falls
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.option method=gear reltol=1e-4

* supplies; VREF rises 0 to 0.6 V over 60 us and falls back over 60 us, through its 10 kOhm source
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 pwl(0 0 10u 0 70u 0.6 80u 0.6 140u 0)
RREF vrefsrc vref 10k

* BIAS_EN from a DVDD-level pin, on at 2 us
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

* sequencer input
XOK dvdd 0 biasok okbuf touna_inbuf

.control
set num_threads=1
save v(vref) v(okbuf) v(dvdd) @n.xbias.xmrp.nsg13_hv_pmos[ids]
tran 20n 150u
let vdh = v(dvdd)[0]/2
meas tran ok_before max v(okbuf) from=3u to=12u
meas tran icheck find @n.xbias.xmrp.nsg13_hv_pmos[ids] at=78u
let ok_without_vref_v = ok_before
let icheck_ua = abs(icheck)*1e6
echo "ok_without_vref_v = $&ok_without_vref_v"
echo "icheck_ua = $&icheck_ua"
* a check that reads good without VREF has no threshold to measure
* A BIAS_OK that never rises stayed low up to the highest VREF, which is then its threshold.
let rose = vecmax(v(okbuf)) gt vdh
if ok_before lt vdh
  if rose
    meas tran t_rise when v(okbuf)=$&vdh rise=1 from=10u
    meas tran t_fall when v(okbuf)=$&vdh fall=1 from=75u
    meas tran vref_ok_v find v(vref) at=t_rise
    meas tran vref_lost_v find v(vref) at=t_fall
  else
    let vref_ok_v = vecmax(v(vref))
    let vref_lost_v = vref_ok_v
  end
  let vref_hysteresis_mv = (vref_ok_v - vref_lost_v)*1e3
  echo "vref_ok_v = $&vref_ok_v"
  echo "vref_lost_v = $&vref_lost_v"
  echo "vref_hysteresis_mv = $&vref_hysteresis_mv"
end
.endc
.end

startup
.include $ROOT/cells/touna_inbuf.spice
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.option method=gear reltol=1e-4
VIN vin 0 {vdd}
VDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k
* bias cell supply, through an ammeter
VMB vin vinb 0
* BIAS_EN from a DVDD-level pin: on at 2 us, off at 32 us
VEN enpin 0 pulse(0 {dvdd} 2u 3n 3n 30u 100u)
REN enpin enpad 10k
XBUF dvdd 0 enpad enbuf touna_inbuf
XLS dvdd vin 0 enbuf en enb touna_levelshift
XBIAS vinb 0 dvdd vref en enb pbias nbias biasok touna_bias
* wire
CWP pbias vin 50f
CWN nbias 0 50f
* the regulator's 22 PMOS units (amplifier 14, follower 8): one measured, the rest into a 1.2 V node
VDP dp 0 1.2
VMP dp dpm 0
XLP1 dpm pbias vin vin sg13_hv_pmos w=2u l=2u ng=1
XLP2 dp pbias vin vin sg13_hv_pmos w=42u l=2u ng=21
* the regulator's one NMOS unit, the amplifier's cascode bias, measured from a 1.5 V node
VDN dn 0 1.5
VMN dn dnm 0
XLN1 dnm nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1
* sequencer input
XOK dvdd 0 biasok okbuf touna_inbuf
.control
set num_threads=1
save v(enpin) v(biasok) v(dvdd) v(vin) i(VMB) i(VMP) i(VMN) i(VDD) @n.xbias.xmp1.nsg13_hv_pmos[ids] @n.xbias.xmsr.nsg13_hv_pmos[ids] @n.xbias.xmrp.nsg13_hv_pmos[ids]
tran 2n 40u
* reference leg: cell VIN current less the mirror leg, the start-up pull-up and the reference check
let ibias = i(VMB) - @n.xbias.xmp1.nsg13_hv_pmos[ids] - @n.xbias.xmsr.nsg13_hv_pmos[ids] - @n.xbias.xmrp.nsg13_hv_pmos[ids]
let iunitp = -i(VMP)
let iunitn = i(VMN)
let icell = i(VMB)
let idvdd = -i(VDD)
let vdh = v(dvdd)[0]/2
meas tran ibias_f find ibias at=30u
meas tran icell_f find icell at=30u
meas tran iunitp_f find iunitp at=30u
meas tran iunitn_f find iunitn at=30u
meas tran idvdd_f find idvdd at=30u
meas tran bias_ok_v find v(biasok) at=30u
meas tran ipd find icell at=40u
meas tran bias_ok_pd find v(biasok) at=40u
let i95 = 0.95*ibias_f
meas tran t95 when ibias=$&i95 cross=last from=2u to=31u
meas tran ten when v(enpin)=$&vdh rise=1
meas tran tok when v(biasok)=$&vdh rise=1
let t_start_us = (t95 - ten)*1e6
let t_bias_ok_us = (tok - ten)*1e6
let ibias_ua = ibias_f*1e6
let icell_ua = icell_f*1e6
let iunit_p_ua = iunitp_f*1e6
let iunit_n_ua = iunitn_f*1e6
let idvdd_ua = idvdd_f*1e6
let ipd_na = ipd*1e9
print t_start_us ibias_ua t_bias_ok_us bias_ok_v icell_ua iunit_p_ua iunit_n_ua idvdd_ua ipd_na bias_ok_pd
.endc
.end

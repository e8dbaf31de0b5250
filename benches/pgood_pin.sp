TOUNA power-good from VOUT to the PGOOD pin, through the comparator and the co-simulated sequencer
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

* clock and power-down through 10 kOhm, enable at 5 us; the lockout reads good
VCLK clksrc 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
RCLK clksrc clk 10k
VPD pdsrc 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0)
RPD pdsrc pd 10k
VUV uv 0 {dvdd}
XCLKIN dvdd 0 clk clkbuf touna_inbuf
XPDIN dvdd 0 pd pdbuf touna_inbuf

* sequencer between the bridges, as in touna
.model to_digital adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="$ROOT/build/seq/touna_seq_cosim.so"
abridge_in [clkbuf pdbuf biasok uv ok] [clk_d pd_d ok_d uv_d out_d] to_digital
aseq [clk_d pd_d ok_d uv_d out_d] [bias_en_d ramp_en_d handover_d ready_d pgood_d] sequencer
abridge_out [bias_en_d ramp_en_d handover_d ready_d pgood_d] [bias_en_l ramp_en_l handover_l ready_l pgood_l] to_analog
XBIASOUT dvdd 0 bias_en_l bias_en touna_inbuf
XPGOODOUT dvdd 0 pgood_l pgood touna_inbuf

* bias and comparator, with the bias loads of touna_core
XLS dvdd vin 0 bias_en en enb touna_levelshift
XBIAS vin 0 dvdd vref en enb pbias nbias biasok touna_bias
CWP pbias vin 60f
CWN nbias 0 40f
VDP dp 0 1.2
XLP dp pbias vin vin sg13_hv_pmos w=44u l=2u ng=22
VDN dn 0 1.5
XLN dn nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1
XPG vin 0 dvdd vref tap en enb pbias nbias ok touna_pgood

* pass device off; while the sequencer wakes, VOUT falls at 2 mV/us to 1.05 V and rises back,
* then in ON falls from 1.2 V to 1.0 V in 1 us at 200 us
VOSRC vosrc 0 pwl(0 1.2 10u 1.2 85u 1.05 160u 1.2 200u 1.2 201u 1.0)
ROUT vosrc vout 10
XPASS vin vin vout fb tap 0 touna_pass

.csparam logic = {dvdd}
.control
set num_threads=1
save v(vout) v(ok) v(pgood) v(dvdd)
tran 20n 220u
let half = logic/2

* the comparator's falling threshold on the slow sweep, then the delay to the pin after the fast fall
meas tran t_fall_slow when v(ok)=half fall=1 from=10u to=85u
meas tran vout_fall_v find v(vout) at=t_fall_slow
meas tran t_cross when v(vout)=$&vout_fall_v fall=1 from=199u
meas tran t_pgood_rise when v(pgood)=half rise=1
meas tran t_pgood_fall when v(pgood)=half fall=1 from=199u
let t_pin_fall_us = (t_pgood_fall - t_cross)*1e6
let pgood_in_on = (t_pgood_rise lt 199u)
echo "vout_fall_v = $&vout_fall_v"
echo "pgood_in_on = $&pgood_in_on"
echo "t_pin_fall_us = $&t_pin_fall_us"
.endc
.end

TOUNA power-down current, entered from regulation
.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_uvlo.spice
.include $ROOT/cells/touna_pgood.spice
.include $ROOT/cells/touna_softstart_body.spice
.include $ROOT/cells/touna_softstart.spice
.include $ROOT/cells/touna_ota.spice
.include $ROOT/cells/touna_comp.spice
.include $ROOT/cells/touna_buffer.spice
.include $ROOT/cells/touna_pass.spice
.include $ROOT/cells/touna_core.spice

* supplies and reference
VIN vin 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* enables high, then all low at 20 us as the sequencer's reset does
VEN ensrc 0 pwl(0 {dvdd} 20u {dvdd} 20.005u 0)
REN ensrc en 10k
XDUT vin 0 dvdd vref vout fb fb en en en bias_ok uv_ok out_ok touna_core

* 100 uA at 1.2 V as a resistor, so the output decays without going negative
COUT vout cesr 1u
RESR cesr 0 0.01
RLOAD vout 0 12k

* The load alone would take about 43 ms, five time constants, to empty the output, and the pass
* device leaks most with the whole input across it, so the bench's own switch empties the output from 30 us.
VDIS dis 0 pwl(0 0 30u 0 30.1u 1)
SDIS vout 0 dis 0 discharge
.model discharge sw vt=0.5 vh=0.1 ron=10 roff=1e12

.option method=gear reltol=1e-4
.control
tran 100n 220u
meas tran vout_reg_v avg v(vout) from=10u to=20u
meas tran vout_pd_max_v max v(vout) from=200u to=220u
meas tran iin_avg avg i(VIN) from=200u to=220u
meas tran vout_pd_v avg v(vout) from=200u to=220u
let ipd_ua = -iin_avg*1e6
echo "ipd_ua = $&ipd_ua"
echo "vout_reg_v = $&vout_reg_v"
echo "vout_pd_v = $&vout_pd_v"
echo "vout_pd_max_v = $&vout_pd_max_v"
.endc
.end

TOUNA brown-out in ON at 10 mA: VIN dips below the lockout's falling threshold and returns
.include $ROOT/cells/touna_inbuf.spice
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
.include $ROOT/cells/touna.spice

* VIN falls to 2.2 V over 20 us at 290 us, holds for 30 us and returns over 20 us
VIN vin 0 pwl(0 {vdd} 290u {vdd} 310u 2.2 340u 2.2 360u {vdd})
VDVDD dvdd 0 {dvdd}
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k

* clock and power-down through 10 kOhm, enable at 5 us
VCLK clksrc 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
RCLK clksrc clk 10k
VPD pdsrc 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0)
RPD pdsrc pd 10k

XDUT vin 0 dvdd vref clk pd vout ready pgood touna

* load as a resistor, so it draws its current only as the output rises
COUT vout cesr 1u
RESR cesr 0 0.01
RLOAD vout 0 {1.2/iload}

* as in the wake bench
.option method=gear reltol=1e-3 rshunt=1e13
.option noopalter
.csparam logic = {dvdd}
.control
tran 20n 390u
let half = logic/2

* READY and PGOOD before, during and after the dip
meas tran ready_before_v find v(ready) at=289u
meas tran pgood_before_v find v(pgood) at=289u
meas tran ready_dip_v min v(ready) from=290u to=360u
meas tran pgood_dip_v min v(pgood) from=290u to=360u
meas tran ready_after_v find v(ready) at=390u
meas tran pgood_after_v find v(pgood) at=390u
let ready_cycle = (ready_before_v gt half) and (ready_dip_v lt half) and (ready_after_v gt half)
let pgood_cycle = (pgood_before_v gt half) and (pgood_dip_v lt half) and (pgood_after_v gt half)

* no restart: RAMP_EN and HANDOVER hold through the dip
meas tran ramp_en_min_v min v(xdut.ramp_en) from=289u to=390u
meas tran handover_min_v min v(xdut.handover) from=289u to=390u
let restarts = (ramp_en_min_v lt half) or (handover_min_v lt half)

* output through the dip
meas tran vout_min_v min v(vout) from=290u to=390u
meas tran vout_v avg v(vout) from=380u to=390u
meas tran vin_min_v min v(vin) from=290u to=390u

echo "ready_cycle = $&ready_cycle"
echo "pgood_cycle = $&pgood_cycle"
echo "restarts = $&restarts"
echo "vout_min_v = $&vout_min_v"
echo "vout_v = $&vout_v"
echo "vin_min_v = $&vin_min_v"
.endc
.end

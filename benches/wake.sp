TOUNA wake-up of the whole circuit with the co-simulated sequencer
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

* supplies and reference
VIN vin 0 {vdd}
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

* rshunt puts 10 TOhm from every node to ground, 0.36 pA at most: without it the operating point in
* power-down, where the amplifier's and the soft-start's idle nodes are held only by leakage, failed at tt
* after small edits to the cells; reltol 1e-3 gives the figures of 1e-4 within 0.02 us and 0.001 mV (wake and
* restart at tt) in two thirds of the time
.option method=gear reltol=1e-3 rshunt=1e13
* At ss, -40 C the operating point stops on too many analog and event-driven alternations,
* so we keep the first analog solution and let the transient settle the logic.
.option noopalter
.csparam logic = {dvdd}
.control
tran 20n 300u
let half = logic/2

* enable, sequencer steps and READY
meas tran t_enable when v(pd)=half fall=1
meas tran t_ramp when v(xdut.ramp_en)=half rise=1
meas tran t_handover when v(xdut.handover)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_pgood when v(pgood)=half rise=1

* final output, and the last time outside 2% of it or outside 1.176 V to 1.224 V
* an output that never enters the band is outside at the last point, so the wake-up runs to the end
meas tran vout_v avg v(vout) from=290u to=300u
let low = 0.98*vout_v
let high = 1.02*vout_v
let outside = (v(vout) lt low) or (v(vout) gt high) or (v(vout) lt 1.176) or (v(vout) gt 1.224)
let t_regulated = vecmax(time*outside)
let t_wake_us = (t_regulated - t_enable)*1e6
let ready_margin_us = (t_ready - t_regulated)*1e6
let pgood_margin_us = (t_pgood - t_regulated)*1e6
let pgood_lead_us = (t_ready - t_pgood)*1e6

* ramp time, steps and peaks
meas tran t_ss98 when v(xdut.xcore.ss)=0.588 rise=1
let t_ramp_us = (t_ss98 - t_ramp)*1e6
meas tran vout_before_ramp max v(vout) from=0 to=t_ramp
meas tran vout_before_handover find v(vout) at=t_handover
let t_after = t_handover + 10u
meas tran vout_after_handover find v(vout) at=t_after
let vout_step_handover_mv = (vout_after_handover - vout_before_handover)*1e3
let vout_before_ramp_mv = vout_before_ramp*1e3
meas tran iin_min min i(VIN) from=t_enable to=300u
let iin_peak_ma = -iin_min*1e3

echo "vout_v = $&vout_v"
echo "t_wake_us = $&t_wake_us"
echo "ready_margin_us = $&ready_margin_us"
echo "pgood_margin_us = $&pgood_margin_us"
echo "pgood_lead_us = $&pgood_lead_us"
echo "iin_peak_ma = $&iin_peak_ma"
echo "t_ramp_us = $&t_ramp_us"
echo "vout_step_handover_mv = $&vout_step_handover_mv"
echo "vout_before_ramp_mv = $&vout_before_ramp_mv"
.endc
.end

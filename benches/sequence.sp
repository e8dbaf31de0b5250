Wake-up sequencer co-simulated through d_cosim
* Clock rises at 0.5 us + k us. PD is released at 5 us. BIAS_OK rises at 20 us,
* drops in ON (300 us) and in RAMP (400 us), then PD restarts the sequencer at
* 700-710 us with BIAS_OK held low to the end.

* Stimulus through a source resistance with real edges
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
vpd pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0 700u 0 700.005u {dvdd} 710u {dvdd} 710.005u 0)
vok ok_src 0 pwl(0 0 20u 0 20.005u {dvdd} 300u {dvdd} 300.005u 0 320u 0 320.005u {dvdd}
+ 400u {dvdd} 400.005u 0 410u 0 410.005u {dvdd} 705u {dvdd} 705.005u 0)
rclk clk_src clk 10k
rpd pd_src pd 10k
rok ok_src ok 1k
cclk clk 0 50f $ wire
cpd pd 0 50f $ wire
cok ok 0 50f $ wire

* Input bridges at half DVDD
.model to_digital adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
abridge_in [clk pd ok] [clk_d pd_d ok_d] to_digital

* Sequencer: din = {clk, pd, bias_ok}, dout = {bias_en, ramp_en, handover, ready}
.model sequencer d_cosim simulation="$ROOT/build/seq/touna_seq_cosim.so"
aseq [clk_d pd_d ok_d] [bias_en_d ramp_en_d handover_d ready_d] sequencer

* Output bridges at DVDD
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n
abridge_out [bias_en_d ramp_en_d handover_d ready_d] [bias_en ramp_en handover ready] to_analog
cbias_en bias_en 0 50f $ wire
cramp_en ramp_en 0 50f $ wire
chandover handover 0 50f $ wire
cready ready 0 50f $ wire
.csparam logic_high={dvdd}

.control
set num_threads=1
save clk pd ok bias_en ramp_en handover ready
tran 10n 1000u 0 20n
let half = logic_high/2

* Failed measures keep the marker -1
let t_bias_en = -1
let t_ramp_en = -1
let t_handover = -1
let t_ready = -1
let t_ramp_fall = -1
let t_handover_fall = -1
let t_ready_fall = -1
let t_ramp_restart = -1
let t_ramp_drop = -1
let t_ramp_again = -1
let t_handover_again = -1
let t_ready_again = -1
let t_bias_en_pd = -1
let t_ramp_pd = -1
let t_handover_pd = -1
let t_ready_pd = -1
let t_bias_en_release = -1
let pre_high = -1
let ramp_ok_low = -1
let ready_ok_low = -1

meas tran t_bias_en when v(bias_en)=half rise=1
meas tran t_ramp_en when v(ramp_en)=half rise=1
meas tran t_handover when v(handover)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_ramp_fall when v(ramp_en)=half fall=1
meas tran t_handover_fall when v(handover)=half fall=1
meas tran t_ready_fall when v(ready)=half fall=1
meas tran t_ramp_restart when v(ramp_en)=half rise=2
meas tran t_ramp_drop when v(ramp_en)=half fall=2
meas tran t_ramp_again when v(ramp_en)=half rise=3
meas tran t_handover_again when v(handover)=half rise=2
meas tran t_ready_again when v(ready)=half rise=2
meas tran t_bias_en_pd when v(bias_en)=half fall=1
meas tran t_ramp_pd when v(ramp_en)=half fall=3
meas tran t_handover_pd when v(handover)=half fall=2
meas tran t_ready_pd when v(ready)=half fall=2
meas tran t_bias_en_release when v(bias_en)=half rise=2
let sum_out = v(bias_en) + v(ramp_en) + v(handover) + v(ready)
meas tran pre_high max sum_out from=0 to=6u
meas tran ramp_ok_low max v(ramp_en) from=702u to=1000u
meas tran ready_ok_low max v(ready) from=702u to=1000u

* Expected edges, counted in clock cycles
let first_edge = 5.5
let ok_seen = 20.5 + 1
let want_bias_en = first_edge + 1
let want_ramp_en = ok_seen + 8
let want_handover = want_ramp_en + 150
let want_ready = want_handover + 100
let want_drop = 300.5 + 2
let want_ramp_restart = 320.5 + 1 + 8
let want_ramp_drop = 400.5 + 2
let want_ramp_again = 410.5 + 1 + 8
let want_handover_again = want_ramp_again + 150
let want_ready_again = want_handover_again + 100
let want_pd = 700
let want_release = 710.5 + 1

* A tenth of a cycle separates a right edge from its neighbours
let tol = 0.1
let failures = 0
if abs(t_bias_en*1e6 - want_bias_en) > tol
  let failures = failures + 1
end
if abs(t_ramp_en*1e6 - want_ramp_en) > tol
  let failures = failures + 1
end
if abs(t_handover*1e6 - want_handover) > tol
  let failures = failures + 1
end
if abs(t_ready*1e6 - want_ready) > tol
  let failures = failures + 1
end
if abs(t_ramp_fall*1e6 - want_drop) > tol
  let failures = failures + 1
end
if abs(t_handover_fall*1e6 - want_drop) > tol
  let failures = failures + 1
end
if abs(t_ready_fall*1e6 - want_drop) > tol
  let failures = failures + 1
end
if abs(t_ramp_restart*1e6 - want_ramp_restart) > tol
  let failures = failures + 1
end
if abs(t_ramp_drop*1e6 - want_ramp_drop) > tol
  let failures = failures + 1
end
if abs(t_ramp_again*1e6 - want_ramp_again) > tol
  let failures = failures + 1
end
if abs(t_handover_again*1e6 - want_handover_again) > tol
  let failures = failures + 1
end
if abs(t_ready_again*1e6 - want_ready_again) > tol
  let failures = failures + 1
end
if abs(t_bias_en_pd*1e6 - want_pd) > tol
  let failures = failures + 1
end
if abs(t_ramp_pd*1e6 - want_pd) > tol
  let failures = failures + 1
end
if abs(t_handover_pd*1e6 - want_pd) > tol
  let failures = failures + 1
end
if abs(t_ready_pd*1e6 - want_pd) > tol
  let failures = failures + 1
end
if abs(t_bias_en_release*1e6 - want_release) > tol
  let failures = failures + 1
end
if pre_high < 0 | pre_high > 0.1*logic_high
  let failures = failures + 1
end
if ramp_ok_low < 0 | ramp_ok_low > 0.1*logic_high
  let failures = failures + 1
end
if ready_ok_low < 0 | ready_ok_low > 0.1*logic_high
  let failures = failures + 1
end

let t_bias_en_us = t_bias_en*1e6
let t_ramp_en_us = t_ramp_en*1e6
let t_handover_us = t_handover*1e6
let t_ready_us = t_ready*1e6
let t_drop_ready_fall_us = t_ready_fall*1e6
let t_restart_ready_us = t_ready_again*1e6
let t_pd_release_bias_en_us = t_bias_en_release*1e6
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_ramp_en_us = $&t_ramp_en_us"
echo "t_handover_us = $&t_handover_us"
echo "t_ready_us = $&t_ready_us"
echo "t_drop_ready_fall_us = $&t_drop_ready_fall_us"
echo "t_restart_ready_us = $&t_restart_ready_us"
echo "t_pd_release_bias_en_us = $&t_pd_release_bias_en_us"
echo "ready_max_bias_ok_low_v = $&ready_ok_low"
echo "failures = $&failures"
.endc
.end

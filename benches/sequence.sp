Wake-up sequencer co-simulated through d_cosim
* Clock rises at 0.5 us + k us. PD is released at 5 us. BIAS_OK rises at 20 us and UV_OK at 40 us,
* so the sequencer waits in BIAS for the lockout; OUT_OK rises at 100 us, in RAMP.
* In ON, UV_OK is lost at 340-360 us and OUT_OK at 400-420 us; BIAS_OK is lost in ON at 460-480 us.
* In the ramp that follows, UV_OK is lost at 520-530 us and BIAS_OK at 560-570 us. In the next ON,
* UV_OK is lost at 800-850 us, across READY's cycle. PD restarts the sequencer at 900-910 us with
* BIAS_OK held low to the end.

* Stimulus through a source resistance with real edges
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
vpd pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0 900u 0 900.005u {dvdd} 910u {dvdd} 910.005u 0)
vok ok_src 0 pwl(0 0 20u 0 20.005u {dvdd} 460u {dvdd} 460.005u 0 480u 0 480.005u {dvdd}
+ 560u {dvdd} 560.005u 0 570u 0 570.005u {dvdd} 905u {dvdd} 905.005u 0)
vuv uv_src 0 pwl(0 0 40u 0 40.005u {dvdd} 340u {dvdd} 340.005u 0 360u 0 360.005u {dvdd}
+ 520u {dvdd} 520.005u 0 530u 0 530.005u {dvdd} 800u {dvdd} 800.005u 0 850u 0 850.005u {dvdd})
vgood good_src 0 pwl(0 0 100u 0 100.005u {dvdd} 400u {dvdd} 400.005u 0 420u 0 420.005u {dvdd})
rclk clk_src clk 10k
rpd pd_src pd 10k
rok ok_src ok 1k
ruv uv_src uv 1k
rgood good_src good 1k
cclk clk 0 50f $ wire
cpd pd 0 50f $ wire
cok ok 0 50f $ wire
cuv uv 0 50f $ wire
cgood good 0 50f $ wire

* Input bridges at half DVDD
.model to_digital adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
abridge_in [clk pd ok uv good] [clk_d pd_d ok_d uv_d good_d] to_digital

* Sequencer: din = {clk, pd, bias_ok, uv_ok, out_ok}, dout = {bias_en, ramp_en, handover, ready, pgood}
.model sequencer d_cosim simulation="$ROOT/build/seq/touna_seq_cosim.so"
aseq [clk_d pd_d ok_d uv_d good_d] [bias_en_d ramp_en_d handover_d ready_d pgood_d] sequencer

* Output bridges at DVDD
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n
abridge_out [bias_en_d ramp_en_d handover_d ready_d pgood_d] [bias_en ramp_en handover ready pgood] to_analog
cbias_en bias_en 0 50f $ wire
cramp_en ramp_en 0 50f $ wire
chandover handover 0 50f $ wire
cready ready 0 50f $ wire
cpgood pgood 0 50f $ wire
.csparam logic_high={dvdd}

.control
set num_threads=1
save clk pd ok uv good bias_en ramp_en handover ready pgood
tran 10n 1000u 0 20n
let half = logic_high/2

* Failed measures keep the marker -1
let t_bias_en = -1
let t_ramp_en = -1
let t_handover = -1
let t_pgood = -1
let t_ready = -1
let t_uv_ready_fall = -1
let t_uv_pgood_fall = -1
let t_uv_ready_back = -1
let t_uv_pgood_back = -1
let t_out_pgood_fall = -1
let t_out_pgood_back = -1
let t_drop_ramp_fall = -1
let t_drop_handover_fall = -1
let t_drop_ready_fall = -1
let t_drop_pgood_fall = -1
let t_drop_ramp_again = -1
let t_ramp_drop = -1
let t_ramp_again = -1
let t_handover_again = -1
let t_pgood_again = -1
let t_late_pgood_fall = -1
let t_late_ready = -1
let t_late_pgood = -1
let t_bias_en_pd = -1
let t_ramp_pd = -1
let t_handover_pd = -1
let t_ready_pd = -1
let t_pgood_pd = -1
let t_bias_en_release = -1
let pre_high = -1
let uv_on_held = -1
let out_on_held = -1
let uv_ramp_held = -1
let uv_ramp_quiet = -1
let pgood_before_on = -1
let pgood_restart = -1
let pgood_pd = -1
let after_pd_high = -1

* Wake-up, with UV_OK late
meas tran t_bias_en when v(bias_en)=half rise=1
meas tran t_ramp_en when v(ramp_en)=half rise=1
meas tran t_handover when v(handover)=half rise=1
meas tran t_pgood when v(pgood)=half rise=1
meas tran t_ready when v(ready)=half rise=1
* UV_OK lost in ON after READY
meas tran t_uv_ready_fall when v(ready)=half fall=1
meas tran t_uv_pgood_fall when v(pgood)=half fall=1
meas tran t_uv_ready_back when v(ready)=half rise=2
meas tran t_uv_pgood_back when v(pgood)=half rise=2
* OUT_OK lost in ON
meas tran t_out_pgood_fall when v(pgood)=half fall=2
meas tran t_out_pgood_back when v(pgood)=half rise=3
* BIAS_OK lost in ON
meas tran t_drop_ramp_fall when v(ramp_en)=half fall=1
meas tran t_drop_handover_fall when v(handover)=half fall=1
meas tran t_drop_ready_fall when v(ready)=half fall=2
meas tran t_drop_pgood_fall when v(pgood)=half fall=3
meas tran t_drop_ramp_again when v(ramp_en)=half rise=2
* BIAS_OK lost in RAMP, after UV_OK lost in RAMP
meas tran t_ramp_drop when v(ramp_en)=half fall=2
meas tran t_ramp_again when v(ramp_en)=half rise=3
meas tran t_handover_again when v(handover)=half rise=2
meas tran t_pgood_again when v(pgood)=half rise=4
* UV_OK lost in ON across READY's cycle
meas tran t_late_pgood_fall when v(pgood)=half fall=4
meas tran t_late_ready when v(ready)=half rise=3
meas tran t_late_pgood when v(pgood)=half rise=5
* PD and its release
meas tran t_bias_en_pd when v(bias_en)=half fall=1
meas tran t_ramp_pd when v(ramp_en)=half fall=3
meas tran t_handover_pd when v(handover)=half fall=2
meas tran t_ready_pd when v(ready)=half fall=3
meas tran t_pgood_pd when v(pgood)=half fall=5
meas tran t_bias_en_release when v(bias_en)=half rise=2

* Levels held between the edges
let sum_out = v(bias_en) + v(ramp_en) + v(handover) + v(ready) + v(pgood)
let on_rails = v(bias_en) + v(ramp_en) + v(handover)
let on_ready = on_rails + v(ready)
let ramp_rails = v(bias_en) + v(ramp_en)
let ramp_late = v(handover) + v(ready) + v(pgood)
let after_pd = v(ramp_en) + v(handover) + v(ready) + v(pgood)
meas tran pre_high max sum_out from=0 to=6u
meas tran uv_on_held min on_rails from=335u to=375u
meas tran out_on_held min on_ready from=395u to=435u
meas tran uv_ramp_held min ramp_rails from=515u to=545u
meas tran uv_ramp_quiet max ramp_late from=515u to=545u
meas tran pgood_before_on max v(pgood) from=0 to=199.4u
meas tran pgood_restart max v(pgood) from=462.6u to=729.4u
meas tran pgood_pd max v(pgood) from=900.1u to=1000u
meas tran after_pd_high max after_pd from=902u to=1000u

* Expected edges, counted in clock cycles
let first_edge = 5.5
let uv_seen = 40.5 + 1
let want_bias_en = first_edge + 1
let want_ramp_en = uv_seen + 8
let want_handover = want_ramp_en + 150
let want_ready = want_handover + 100
let want_uv_fall = 340.5 + 2
let want_uv_back = 360.5 + 2
let want_out_fall = 400.5 + 2
let want_out_back = 420.5 + 2
let want_drop = 460.5 + 2
let want_drop_again = 480.5 + 1 + 8
let want_ramp_drop = 560.5 + 2
let want_ramp_again = 570.5 + 1 + 8
let want_handover_again = want_ramp_again + 150
let want_late_fall = 800.5 + 2
let want_late_back = 850.5 + 2
let want_pd = 900
let want_release = 910.5 + 1

* A tenth of a cycle separates a right edge from its neighbours
let tol = 0.1
let low = 0.1*logic_high
let failures = 0
let failures = failures + (abs(t_bias_en*1e6 - want_bias_en) gt tol)
let failures = failures + (abs(t_ramp_en*1e6 - want_ramp_en) gt tol)
let failures = failures + (abs(t_handover*1e6 - want_handover) gt tol)
let failures = failures + (abs(t_pgood*1e6 - want_handover) gt tol)
let failures = failures + (abs(t_ready*1e6 - want_ready) gt tol)
let failures = failures + (abs(t_uv_ready_fall*1e6 - want_uv_fall) gt tol)
let failures = failures + (abs(t_uv_pgood_fall*1e6 - want_uv_fall) gt tol)
let failures = failures + (abs(t_uv_ready_back*1e6 - want_uv_back) gt tol)
let failures = failures + (abs(t_uv_pgood_back*1e6 - want_uv_back) gt tol)
let failures = failures + (abs(t_out_pgood_fall*1e6 - want_out_fall) gt tol)
let failures = failures + (abs(t_out_pgood_back*1e6 - want_out_back) gt tol)
let failures = failures + (abs(t_drop_ramp_fall*1e6 - want_drop) gt tol)
let failures = failures + (abs(t_drop_handover_fall*1e6 - want_drop) gt tol)
let failures = failures + (abs(t_drop_ready_fall*1e6 - want_drop) gt tol)
let failures = failures + (abs(t_drop_pgood_fall*1e6 - want_drop) gt tol)
let failures = failures + (abs(t_drop_ramp_again*1e6 - want_drop_again) gt tol)
let failures = failures + (abs(t_ramp_drop*1e6 - want_ramp_drop) gt tol)
let failures = failures + (abs(t_ramp_again*1e6 - want_ramp_again) gt tol)
let failures = failures + (abs(t_handover_again*1e6 - want_handover_again) gt tol)
let failures = failures + (abs(t_pgood_again*1e6 - want_handover_again) gt tol)
let failures = failures + (abs(t_late_pgood_fall*1e6 - want_late_fall) gt tol)
let failures = failures + (abs(t_late_ready*1e6 - want_late_back) gt tol)
let failures = failures + (abs(t_late_pgood*1e6 - want_late_back) gt tol)
let failures = failures + (abs(t_bias_en_pd*1e6 - want_pd) gt tol)
let failures = failures + (abs(t_ramp_pd*1e6 - want_pd) gt tol)
let failures = failures + (abs(t_handover_pd*1e6 - want_pd) gt tol)
let failures = failures + (abs(t_ready_pd*1e6 - want_pd) gt tol)
let failures = failures + (abs(t_pgood_pd*1e6 - want_pd) gt tol)
let failures = failures + (abs(t_bias_en_release*1e6 - want_release) gt tol)
let failures = failures + ((pre_high lt 0) | (pre_high gt low))
let failures = failures + (uv_on_held lt 3*logic_high - low)
let failures = failures + (out_on_held lt 4*logic_high - low)
let failures = failures + (uv_ramp_held lt 2*logic_high - low)
let failures = failures + ((uv_ramp_quiet lt 0) | (uv_ramp_quiet gt low))
let failures = failures + ((pgood_before_on lt 0) | (pgood_before_on gt low))
let failures = failures + ((pgood_restart lt 0) | (pgood_restart gt low))
let failures = failures + ((pgood_pd lt 0) | (pgood_pd gt low))
let failures = failures + ((after_pd_high lt 0) | (after_pd_high gt low))

let t_bias_en_us = t_bias_en*1e6
let t_ramp_en_us = t_ramp_en*1e6
let t_handover_us = t_handover*1e6
let t_pgood_us = t_pgood*1e6
let t_ready_us = t_ready*1e6
let t_lockout_ready_fall_us = t_uv_ready_fall*1e6
let t_output_pgood_fall_us = t_out_pgood_fall*1e6
let t_drop_ready_fall_us = t_drop_ready_fall*1e6
let t_lockout_ready_us = t_late_ready*1e6
let t_pd_release_bias_en_us = t_bias_en_release*1e6
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_ramp_en_us = $&t_ramp_en_us"
echo "t_handover_us = $&t_handover_us"
echo "t_pgood_us = $&t_pgood_us"
echo "t_ready_us = $&t_ready_us"
echo "t_lockout_ready_fall_us = $&t_lockout_ready_fall_us"
echo "t_output_pgood_fall_us = $&t_output_pgood_fall_us"
echo "t_drop_ready_fall_us = $&t_drop_ready_fall_us"
echo "t_lockout_ready_us = $&t_lockout_ready_us"
echo "t_pd_release_bias_en_us = $&t_pd_release_bias_en_us"
echo "after_pd_max_v = $&after_pd_high"
echo "failures = $&failures"
.endc
.end

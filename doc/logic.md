# Sequencer bench and reset test

The sequencer wakes the regulator in four steps on a 1 MHz clock. PD is an asynchronous reset; its release and the three analog decisions BIAS_OK, UV_OK and OUT_OK each pass two flops. After the release the sequencer raises BIAS_EN, waits until BIAS_OK and UV_OK have both held for 8 cycles, raises RAMP_EN for 150 cycles, closes HANDOVER, and raises READY 100 cycles later. PGOOD is low in every state but ON, and in ON it follows OUT_OK and UV_OK, so at a wake-up it rises with HANDOVER.

Two losses are handled differently:
- A lockout (UV_OK low) in RAMP or ON drops READY and PGOOD and nothing else. The state, RAMP_EN, HANDOVER and the counts go on, so a brown-out keeps the charged output and the loop regulates as far as VIN allows. READY and PGOOD return with UV_OK; READY still waits for its 100 cycles after HANDOVER.
- A loss of BIAS_OK in RAMP or ON (VIN or VREF lost) sends it back to BIAS with RAMP_EN, HANDOVER, READY and PGOOD low, so the output restarts with its soft start.

| port | direction | what it does |
|---|---|---|
| clk | in | 1 MHz clock |
| pd | in | 1 is power-down; resets every register at once |
| bias_ok | in | asynchronous: the bias runs and VREF is above the reference check |
| uv_ok | in | asynchronous: VIN is above the lockout |
| out_ok | in | asynchronous: VOUT is above the power-good threshold |
| bias_en | out | enables the bias, two edges after the release |
| ramp_en | out | runs the soft-start; stays high in ON |
| handover | out | ties the amplifier's input to VREF |
| ready | out | the wake-up is done and VIN is above the lockout |
| pgood | out | in ON, VOUT above the power-good threshold and VIN above the lockout |

Every output is registered. For ngspice's d_cosim, rtl/touna_seq_cosim.sv gathers the ports into one input and one output vector, since vlnggen reorders scalar ports; the netlists list the bridges' nets in this order, highest bit first.

| vector | bits, 4 down to 0 |
|---|---|
| din | clk, pd, bias_ok, uv_ok, out_ok |
| dout | bias_en, ramp_en, handover, ready, pgood |

We check it in Icarus in two runs, which `bash benches/logic/run` compiles and runs. signoff runs the script as the bench `logic` at every corner, with the regulator's cells, and its figures feed the rows logic_bench, logic_bench_corners and logic_reset. The script first runs the model bench's block decks at the corner (`model_bench.py parameters`, the same code as the model bench), so it needs signoff's header and netlist: `signoff sim signoff/touna.toml logic --corner tt`. A third bench, `sequence`, runs the Verilator build of the sequencer in d_cosim between ngspice's bridges.

## Bench around the model

The bench drives the real-number model of the macro, sequencer included. The model has no defaults: the bench takes every parameter from the model bench's block decks, run at the corner and at the model bench's point of 2.7 V and 10 mA, and passes each one on. The clock rises at 0.5 us and every microsecond after, as in the transistor benches, and PD, VIN and VREF steps come on whole microseconds, half a cycle from the rising edges. Slow ramps of VIN and VREF move every 0.1 us, 50 ns off the whole microseconds, so the decisions they cause never fall on a clock edge. The load is a resistor, 100 uA or 10 mA at 1.2 V. Between cases PD is high and a 1.2 Ohm discharge empties the output, so that each case starts from rest.

The bench times every edge from the event that causes it. From the release of PD it expects BIAS_EN at the second rising edge. From the later of the model's BIAS_OK and UV_OK it expects RAMP_EN 9 edges after the first edge that samples it, HANDOVER and PGOOD 150 cycles later and READY 100 cycles after that. A loss of BIAS_OK must drop the outputs at the third edge after it, a loss or return of UV_OK must move READY and PGOOD at the third edge, and one of OUT_OK must move PGOOD alone. Each edge must come once, at its cycle. OUT_OK follows the model's VOUT and may change on a clock edge; its answer may then come a cycle early, and the bench takes either cycle.

The moments of PD and of the short VIN dips are counted from RAMP_EN's planned edge, and the bench waits for BIAS_OK as long as the model's T_BIAS_US, so the cases keep their states whatever the bias's delay at the corner. A short dip first checks that it and the bias's return fit between two clock edges.

Every case also holds these at all times:
- all outputs low while PD is high, and low a picosecond after PD rises, before any clock edge;
- RAMP_EN only with BIAS_EN, HANDOVER only with RAMP_EN, READY and PGOOD only with HANDOVER;
- RAMP_EN rises only with the model's BIAS_OK and UV_OK high;
- no unknown output, and no change but at a rising clock edge or with PD;
- READY only with VOUT within 2% of 1.2 V, except while the bench pulls the output down and for 30 us after;
- the soft-start at zero when RAMP_EN rises, and within 2% of VREF when HANDOVER rises.

At every wake-up PGOOD must also rise with VOUT already within 2% of 1.2 V.

| case | what it does |
|---|---|
| normal wake-up | 100 uA at 3.3 V, and 10 mA at 2.7 V; then READY, PGOOD and VOUT held for 100 us |
| BIAS_OK withheld | VIN at 0 V for 300 cycles: BIAS_EN alone; then VIN arrives and the wake-up completes |
| BIAS_OK dropped | VIN dips to 0.5 V for 20 us in RAMP, in ON before READY and in ON after READY; a full soft start follows |
| PD in each state | PD high for about 5 us in the release, in BIAS, in RAMP, in ON before READY and in ON after READY |
| PD in the ramp | pulses of 0.2 us between two edges at the start and in the middle of the ramp, and of 3 us late in it |
| charged restart | PD for 10 us at 100 uA, and for 1 us at 10 mA, after READY, with VOUT still within 2% |
| short VIN dip | VIN at 0.5 V for 0.3 us between two edges, in the middle and late in the ramp: the synchroniser never sees BIAS_OK fall, the ramp pauses and HANDOVER still finds SS within 2% of VREF |
| VIN rising slowly | VIN from 0 V at 1 V/ms with PD low, 10 mA: UV_OK at the rising threshold, RAMP_EN only above it, READY only with VOUT within 2% |
| VREF late | VREF at 0 V for 100 us after the release, then rising at 10 mV/us: BIAS_EN alone until VREF passes the reference check; then VREF lost for 20 us in ON, and a restart with a full soft start |
| VIN brown-out | VIN 100 mV below the lockout's falling threshold for 30 us in ON after READY, at 10 mA and 100 uA, and in RAMP; and for 50 us across READY's cycle: READY and PGOOD fall and return with UV_OK, nothing else moves, and VOUT stays within 2% |
| VOUT pulled down | in ON at 10 mA, a resistor that takes the pass device's full current holds VOUT 50 mV below the power-good falling threshold for 30 us: PGOOD falls and returns, READY stays |

The bench first checks its own levels against the parameters: the short dip below the bias threshold, the brown-out above it and above the pass device's dropout at 10 mA, the pulled output set by the pass device's full current rather than its headroom, and the reference check between 0 V and VREF. Each failed check prints a line that starts with MISS and names its case; an invariant counts once a case, at its first breach.

## The model's decisions

The model's analog part makes the three decisions from the blocks' thresholds:
- BIAS_OK: the bias has run for T_BIAS_US, DVDD is present, and VREF is at or above VREF_OK_V.
- UV_OK: hysteretic on VIN, rising at VIN_UV_RISE_V and falling below VIN_UV_FALL_V, only while the bias runs and DVDD is present. Without them it is low and starts low again, since a starved comparator reads as lockout.
- OUT_OK: hysteretic on VOUT, rising at VOUT_PG_RISE_V and falling below VOUT_PG_FALL_V, only while the bias runs.

| parameter | block deck | figure |
|---|---|---|
| VREF_OK_V | benches/refcheck.sp | vref_ok_v |
| VIN_UV_RISE_V, VIN_UV_FALL_V | benches/uvlo.sp | vin_rise_v, vin_fall_v |
| VOUT_PG_FALL_V, VOUT_PG_RISE_V | benches/pgood.sp | vout_fall_v, vout_rise_v |

The model bench stops on a missing deck before any deck runs, with the deck's name and path, and on a falling threshold above its rising one. Its threshold bench, benches/model/threshold_bench.sv, then drives the model itself in three runs side by side: VIN from 0 V to 3.6 V and back at 1 V/ms with PD low, VREF held at 0 V for 100 us and then rising at 1 V/ms, and the analog part alone with its loop off and 2 mA forcing VOUT up to 1.3 V and down to 1.0 V. It prints the level that the model's step read at each decision's edge, and the model bench prints each beside the block's figure, as model_vin_rise_v beside vin_rise_v. VREF_OK_V prints as vref_ok_v among the parameters, so model_vref_ok_v stands beside it. A threshold that the model never crossed is left out, with a line on stderr, so that a row on it fails.

## Reset test

The reset test drives the sequencer alone. Every input starts unknown, the clock included; then PD rises and stays high while the clock runs, with the three decisions unknown, low, high and unknown again. PD then falls with the decisions known, and the whole sequence runs to READY and PGOOD before PD rises once more. From the rise of PD on, the test samples the five outputs at each of their events and a picosecond after each clock edge, and counts those ever unknown.

On a copy with READY's reset removed it counts 1, and on a copy whose release flops reset only on the clock it counts 1 (BIAS_EN). On a copy with PGOOD's reset removed it counts 1 (an Icarus run outside signoff).

## Co-simulation bench

benches/sequence.sp drives the sequencer's Verilator library through the bridges from sources with real edges, and counts the checks that fail; the row sequence_checks holds it at tt. The decisions change on whole microseconds:

| time | event | expected |
|---|---|---|
| 5 us | PD released | BIAS_EN at 6.5 us |
| 20 us, 40 us | BIAS_OK, then UV_OK | RAMP_EN at 49.5 us, HANDOVER and PGOOD at 199.5 us, READY at 299.5 us |
| 100 us | OUT_OK, in RAMP | PGOOD still low until HANDOVER |
| 340-360 us | UV_OK lost in ON | READY and PGOOD low from 342.5 us to 362.5 us, nothing else moves |
| 400-420 us | OUT_OK lost in ON | PGOOD low from 402.5 us to 422.5 us, READY stays |
| 460-480 us | BIAS_OK lost in ON | RAMP_EN, HANDOVER, READY and PGOOD low at 462.5 us, RAMP_EN again at 489.5 us |
| 520-530 us | UV_OK lost in RAMP | nothing moves |
| 560-570 us | BIAS_OK lost in RAMP | RAMP_EN low at 562.5 us, again at 579.5 us, HANDOVER and PGOOD at 729.5 us |
| 800-850 us | UV_OK lost in ON, across READY's cycle at 829.5 us | PGOOD low at 802.5 us, READY and PGOOD at 852.5 us |
| 900-910 us | PD, with BIAS_OK low from 905 us | all low at 900 us, BIAS_EN alone from 911.5 us |

The deck makes 38 checks: 29 edges, each within a tenth of a cycle of its time, and 9 levels held between them.

## Results

The lockout, reference check and power-good blocks and their decks are being designed beside this work, so the run below used stand-in decks: ideal comparators at 0.4 V, at 2.55 V rising and 2.40 V falling, and at 1.140 V rising and 1.116 V falling. Its figures show that the benches and the model follow the thresholds, not what the blocks give. The other parameters came from block runs on the schematics with the amplifier's extracted layout. We ran it at tt only; slow and fast were not run with the new cases.

| figure (`signoff sim signoff/touna.toml logic -j 2 --corner tt`) | tt | limit |
|---|---|---|
| failures, of 1469 checks | 0 | at most 0 |
| x_outputs | 0 | at most 0 |
| BIAS_EN, RAMP_EN, HANDOVER and PGOOD, READY after the release of PD | 1.5, 11.5, 161.5, 261.5 us | |
| VOUT within 2% before READY, least over the cases | 143.1 us | |
| VOUT 100 us after READY, 100 uA and 10 mA | 1.1996, 1.1997 V | 1.176 V to 1.224 V |
| VIN rising at 1 V/ms: BIAS_OK, UV_OK, RAMP_EN, READY | 0.917, 2.550, 2.560, 2.810 V | |
| VREF late: VREF at BIAS_OK | 0.4005 V | |
| VOUT in the pull, and its highest in the 30 us after | 1.0665 V, 1.2360 V | |

`signoff sim signoff/touna.toml sequence --corner tt -j 1` gives 0 failures of its 38 checks.

The sequencer bench takes about 14 s in Icarus, the slow VIN ramp's 3.3 ms of model time included. With the same parameters the model bench's threshold bench took 14 s and gave model_vin_rise_v 2.55001, model_vin_fall_v 2.4, model_vref_ok_v 0.400005, model_vout_rise_v 1.14 and model_vout_fall_v 1.11598 V, each the first level a step read past the threshold (a run of its code outside signoff).

## Planted faults

In the first fault the sequence reads BIAS_OK from its pin instead of from the synchroniser. Where BIAS_OK comes after UV_OK, as with a late VREF, a wake-up then runs two cycles early, and every loss of BIAS_OK drops the outputs two cycles early. The bench reports 20 failures of 1469 with the tt parameters above (an Icarus run of the patched RTL outside signoff). It caught 81 of 719 before UV_OK, when BIAS_OK timed every wake-up; now UV_OK, which rises with the bias, times most of them.

In the second the soft-start capacitor is drawn twice as long. The block runs then give C_SS_PF 68.0 pF at tt, the ramp is not within 2% of VREF when HANDOVER closes, READY comes before the output is in its band, and the bench reported 53 failures of 719 before the new cases (`signoff sim signoff/touna.toml logic --corner tt` on a patched copy). We have not rerun it with them.

In the third, tests/faults/sequencer_lockout_restarts.patch, a lockout in RAMP or ON sends the sequencer back to BIAS like a loss of the bias. The bench reports 33 failures of 1469, all in the four brown-out cases (`signoff sim signoff/touna.toml logic -j 2 --corner tt` on a patched copy with the stand-in decks).

## Not covered

A loss of BIAS_OK shorter than a clock cycle is held only as far as the model goes: in the model the ramp pauses while the bias is off and C_ss keeps its charge, as in the circuit, where the only discharge of C_ss is its switch on RAMP_ENB. We have not simulated such a short loss at transistor level.

After the pull below power-good the model overshoots: its integral path stays clamped at the pass device's full current through the overload, and VOUT reaches 1.236 V at 10 mA at tt. With 100 uA it stayed outside 2% for more than 30 us (1.242 V, in a scratch run with other parameters), so the case runs at 10 mA. READY stays high through it by design. We have not simulated the overload at transistor level.

# Sequencer bench and reset test

The sequencer wakes the regulator in four steps on a 1 MHz clock. PD is an asynchronous reset; its release and BIAS_OK each pass two flops. After the release the sequencer raises BIAS_EN, waits for BIAS_OK and 8 cycles, raises RAMP_EN for 150 cycles, closes HANDOVER, and raises READY 100 cycles later. A loss of BIAS_OK in RAMP or ON sends it back to waiting for the bias with RAMP_EN, HANDOVER and READY low.

| port | direction | what it does |
|---|---|---|
| clk | in | 1 MHz clock |
| pd | in | 1 is power-down; resets every register at once |
| bias_ok | in | asynchronous, from the bias cell through the model |
| bias_en | out | enables the bias, two edges after the release |
| ramp_en | out | runs the soft-start; stays high in ON |
| handover | out | ties the amplifier's input to VREF |
| ready | out | the output is regulating |

We check it in Icarus in two runs, which `bash benches/logic/run` compiles and runs. signoff runs the script as the bench `logic` at every corner, with the regulator's cells, and its figures feed the rows logic_bench, logic_bench_corners and logic_reset. The script first runs the model bench's block decks at the corner (`model_bench.py parameters`, the same code as the model bench), so it needs signoff's header and netlist: `signoff sim signoff/touna.toml logic --corner tt`.

## Bench around the model

The bench drives the real-number model of the macro, sequencer included. The model has no defaults: the bench takes every parameter from the model bench's block decks, run at the corner and at the model bench's point of 2.7 V and 10 mA, and passes each one on. The clock rises at 0.5 us and every microsecond after, as in the transistor benches, and PD and VIN change on whole microseconds, half a cycle from the rising edges. The load is a resistor, 100 uA or 10 mA at 1.2 V. Between cases PD is high and a 1.2 Ohm discharge empties the output, so that each case starts from rest.

The bench times every edge from the event that causes it. From the release of PD it expects BIAS_EN at the second rising edge. From the model's BIAS_OK it expects RAMP_EN 9 edges after the first edge that samples it, HANDOVER 150 cycles later and READY 100 cycles after that. A loss of BIAS_OK must drop the outputs at the third edge after it. Each edge must come once, at its cycle.

The moments of PD and of the short VIN dips are counted from RAMP_EN's planned edge, and the bench waits for BIAS_OK as long as the model's T_BIAS_US, so the cases keep their states whatever the bias's delay at the corner. A short dip first checks that it and the bias's return fit between two clock edges.

Every case also holds these at all times:
- all outputs low while PD is high, and low a picosecond after PD rises, before any clock edge;
- RAMP_EN only with BIAS_EN, HANDOVER only with RAMP_EN, READY only with HANDOVER;
- no unknown output, and no change but at a rising clock edge or with PD;
- READY only with VOUT within 2% of 2 VREF;
- the soft-start at zero when RAMP_EN rises, and within 2% of VREF when HANDOVER rises.

| case | what it does |
|---|---|
| normal wake-up | 100 uA at 3.3 V, and 10 mA at 2.7 V; then READY and VOUT held for 100 us |
| BIAS_OK withheld | VIN at 0 V for 300 cycles: BIAS_EN alone; then VIN arrives and the wake-up completes |
| BIAS_OK dropped | VIN dips to 0.5 V for 20 us in RAMP, in ON before READY and in ON after READY; a full soft start follows |
| PD in each state | PD high for about 5 us in the release, in BIAS, in RAMP, in ON before READY and in ON after READY |
| PD in the ramp | pulses of 0.2 us between two edges at the start and in the middle of the ramp, and of 3 us late in it |
| charged restart | PD for 10 us at 100 uA, and for 1 us at 10 mA, after READY, with VOUT still within 2% |
| short VIN dip | VIN at 0.5 V for 0.3 us between two edges, in the middle and late in the ramp: the synchroniser never sees BIAS_OK fall, the ramp pauses and HANDOVER still finds SS within 2% of VREF |

Each failed check prints a line that starts with MISS and names its case; an invariant counts once a case, at its first breach.

## Reset test

The reset test drives the sequencer alone. Every input starts unknown, the clock included; then PD rises and stays high while the clock runs, with BIAS_OK unknown, low, high and unknown again. PD then falls with BIAS_OK known, and the whole sequence runs to READY before PD rises once more. From the rise of PD on, the test samples the four outputs at each of their events and a picosecond after each clock edge, and counts those ever unknown.

On a copy with READY's reset removed it counts 1, and on a copy whose release flops reset only on the clock it counts 1 (BIAS_EN).

## Results

From the CI run (bench logic at each corner), with the model's parameters from block runs on the schematics and the amplifier's extracted layout. The block decks run side by side, one ngspice each, and take almost all of a run's time; the two Icarus runs take about 9 s.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| failures, of 719 checks | 0 | 0 | 0 | at most 0 |
| x_outputs | 0 | 0 | 0 | at most 0 |
| BIAS_EN, RAMP_EN, HANDOVER, READY after the release of PD | 1.5, 11.5, 161.5, 261.5 us | same | same | |
| VOUT within 2% before READY, least over the cases | 143.1 us | 121.3 us | 162.3 us | |
| VOUT 100 us after READY, 100 uA and 10 mA | 1.1996, 1.1997 V | 1.1998, 1.1994 V | 1.2047, 1.2004 V | 1.176 V to 1.224 V |

## Planted faults

In the first fault the sequence reads BIAS_OK from its pin instead of from the synchroniser. Every wake-up then runs two cycles early, and the bench reports 81 failures of 719 with the tt parameters (an Icarus run of the patched RTL outside signoff).

In the second the soft-start capacitor is drawn twice as long. The block runs then give C_SS_PF 68.0 pF at tt, the ramp is not within 2% of VREF when HANDOVER closes, READY comes before the output is in its band, and the bench reports 53 failures of 719 (`signoff sim signoff/touna.toml logic --corner tt` on a patched copy, with the model's ramp stopped short of VREF and finished through its switch; 45 with the earlier ramp law).

## Not covered

A loss of BIAS_OK shorter than a clock cycle is held only as far as the model goes: in the model the ramp pauses while the bias is off and C_ss keeps its charge, as in the circuit, where the only discharge of C_ss is its switch on RAMP_ENB. We have not simulated such a short loss at transistor level.

# TOUNA

TOUNA is a 1.2 V low-noise linear regulator hard macro on IHP SG13G2 for analog and clock rails. It runs from 2.7 V to 3.6 V over -40 C to 125 C, supplies 100 uA to 10 mA into an external 1 uF capacitor, and sets its output at twice a 0.6 V reference. Its error amplifier is a modified recycling folded cascode OTA of sg13_hv devices, and a small SystemVerilog sequencer, co-simulated in ngspice through d_cosim and Verilator, brings it up.

Every block is transistors in a hand-written SPICE subcircuit. The error amplifier is also drawn, by a KLayout script from the kit's PCells, and every regulator bench simulates its extracted layout; the other blocks are simulated from their schematics. What is not met or not built yet is listed in signoff/pending.

The datasheet, doc/datasheet.md, has the block diagram, the pins, the conditions of use, the electrical characteristics over the corners, the typical curves, the amplifier's layout and how to use the real-number model in chip simulation.

## Blocks

| cell | what it is |
|---|---|
| touna_bias | constant-gm bias with rppd degeneration, start-up branch, power-down of every branch, BIAS_OK on DVDD: the bias current flows and VREF is above a thin-oxide NMOS's threshold at half a bias unit |
| touna_uvlo | lockout: a 35-unit rhigh divider on VIN against VREF, a PMOS comparator whose decision is a current comparison, one divider unit switched for hysteresis, UV_OK on DVDD; divider and comparator cut in power-down |
| touna_pgood | power-good comparator: the divider's tap at 0.5376 VOUT against VREF, hysteresis by two switched mirror fingers, OUT_OK on DVDD; cut in power-down |
| touna_ota | modified recycling folded cascode OTA, 45 uA, Gm_eff about 390 uS, derived and drawn in the note "touna_ota: error amplifier" |
| touna_comp | Rz (rppd, 200 kOhm) in series with Cc (cap_cmim, 150 pF) from EAO to VIN |
| touna_buffer | PMOS source follower from EAO to PG, 20 uA; EAO and PG held at VIN and the drain open while RAMP_EN is low |
| touna_pass | pass PMOS (3.2 mm), rppd divider of 2 x 15 kOhm with R1 and R2 each split for the power-good tap, Cff of 60 pF |
| touna_softstart_body | VREF plus a PTAT offset held across 670 kOhm of rppd, one strongly inverted copy of that current from VIN into C_ss (34 pF), a comparator that stops it between 6.6 mV below and 0.4 mV above VREF, a 260 kOhm switch that closes the rest; HANDOVER switch |
| touna_softstart | joins the body's resistor node to its amplifier input, which the soft-start loop bench opens |
| touna_levelshift | DVDD to VIN shifter: a latch whose lines are driven by inverters on VIN, no static current, off when DVDD is absent |
| touna_inbuf | two-inverter input stage on DVDD |
| touna_core, touna | the wiring of the blocks; touna adds the input stages and the sequencer |

The sequencer (rtl/touna_seq.sv) holds everything off while PD is 1. After PD falls it enables the bias, waits until BIAS_OK and UV_OK have held for 8 clock cycles, ramps the soft-start for 150 cycles, closes HANDOVER, and raises READY 100 cycles later. PGOOD is low in every state but ON, and in ON follows OUT_OK and UV_OK. A low UV_OK in RAMP or ON drops READY and PGOOD and nothing else, so a brown-out keeps the charged output; if BIAS_OK falls (VIN or VREF lost), it goes back to waiting for the bias with RAMP_EN low, and the output restarts with its soft start. BIAS_OK, UV_OK and OUT_OK each pass two flops.

The real-number model (model/touna.sv, model/touna_analog.sv) wraps the sequencer's RTL with the analog part's equations, whose parameters the model bench takes from block simulations at each corner. The sequencer has a self-checking bench around the model and a reset test, both in Icarus (benches/logic/, note "Sequencer bench and reset test"), and goes through the stock OpenROAD flow (flow/, note "touna_seq through the stock OpenROAD flow").

## Results

The figures are from the CI run on commit 42fdec4 (`make test`, which runs `signoff run` on signoff/touna.toml and signoff/touna_ota.toml) in a fresh clone. The regulator's benches simulate the amplifier's extracted layout (capacitance only) and the schematics of the other blocks. The amplifier's own rows are on its extracted layout alone. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives), at the supply of the corner unless the row gives one. (project) marks the project's own rows.

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| VOUT after wake-up, 100 uA | 1.1992 V | 1.1995 V | 1.1997 V | 1.176 V to 1.224 V | function, function_typical |
| wake-up to within 2% and within 1.176 V to 1.224 V, 10 mA, 2.7 V | 118.3 us | 141.4 us | 99.0 us | at most 200 us | wake |
| VOUT at the end of that run | 1.1997 V | 1.1994 V | 1.2004 V | 1.176 V to 1.224 V | wake_final_level (project) |
| READY after the output is within 2%, 100 uA | 143.7 us | 121.3 us | 163.0 us | at least 0 | ready_after_regulation |
| PGOOD after the output is within 2%, and ahead of READY, 100 uA | 43.7 us, 100 us | 21.3 us, 100 us | 63.0 us, 100 us | at least 0, at least 0 | pgood_after_regulation, pgood_before_ready (project) |
| peak input current at wake-up, 10 mA, 2.7 V | 21.7 mA | 19.6 mA | 29.1 mA | at most 30 mA | inrush (stretch) |
| soft-start ramp, 0 to 98% of VREF, 30 samples at -40 C and at 125 C | 105.4 to 106.5 us | 127.5 to 128.6 us | 85.8 to 86.9 us | 85 us to 130 us | ramp_time (project) |
| current drawn from VREF during the ramp, same samples | at most 0.023 uA | at most 0.017 uA | at most 0.027 uA | at most 0.5 uA | ramp_reference_current (project) |
| HANDOVER resistance, -40 C and 125 C, worst sample | 127 Ohm | 184 Ohm | 107 Ohm | at most 1 kOhm | handover_resistance (project) |
| lowest soft-start gate, -40 C to 125 C | -5.8 mV | -5.4 mV | -6.5 mV | at least -10 mV | softstart_gate_low (project) |
| lowest enable line at its own edge, -40 C to 125 C | -8.2 mV | -6.8 mV | -9.3 mV | at least -10 mV | enable_outputs_low (project) |
| soft-start loop phase margin, worst of -40 C and 125 C | 63.4 deg | 68.1 deg | 57.5 deg | at least 45 deg | softstart_pm (project) |
| VOUT step at HANDOVER, 10 mA, 2.7 V | -0.08 mV | +0.37 mV | -0.06 mV | | |
| output noise, 10 Hz to 100 kHz, 10 mA | 18.8 uVrms | 16.9 uVrms | 21.3 uVrms | at most 40 uVrms | noise |
| its shares: amplifier, VREF's source, divider | 15.5, 7.7, 7.3 uVrms | 14.0, 6.7, 6.7 uVrms | 17.5, 9.0, 8.0 uVrms | sum within 3% of the total | noise_share_sum (project) |
| output spot noise at 10 kHz, 10 mA | 57.1 nV/rtHz | 51.7 nV/rtHz | 64.2 nV/rtHz | at most 100 nV/rtHz | spot_noise (stretch) |
| PSRR at 1 kHz, 10 mA, 2.7 V | 62.5 dB | 62.0 dB | 62.7 dB | at least 50 dB | psrr |
| output error, 3 sigma of 30 mismatch samples, over line and load | -0.58% to +0.60% | -0.60% to +0.57% | -0.52% to +0.67% | within 2% | error_low, error_high |
| phase margin, least over 100 uA to 10 mA and both ESR values | 78.1 deg | 82.5 deg | 70.0 deg | at least 45 deg | phase_margin |
| gain margin, same | 17.0 dB | 16.6 dB | 17.6 dB | at least 10 dB | gain_margin (project) |
| crossover at 100 uA and at 10 mA, ESR 10 mOhm | 20.1 kHz, 715 kHz | 22.5 kHz, 744 kHz | 16.0 kHz, 646 kHz | | |
| EAO above 0.8 V, least over line, load and mismatch | | 57 mV | | at least 0 | dcerr_eao_low_margin (project) |
| EAO below VIN - 0.9 V, least over line, load and mismatch | | | 50 mV | at least 0 | dcerr_eao_high_margin (project) |
| quiescent current, 100 uA load | 118.0 uA | | | at most 150 uA | quiescent |
| power-down input current, output emptied | | | 0.39 uA | at most 2 uA | power_down |
| VOUT while that current is read | | | 3.8 uV | at most 10 mV | power_down_discharged (project) |
| bias start-up to 95% | 0.065 us | 0.073 us | 0.082 us | at most 10 us | bias_startup_time |
| reference check, VREF at which BIAS_OK rises, 30 samples | 0.391 to 0.417 V | 0.441 to 0.465 V | 0.364 to 0.394 V | 0.3 V to 0.5 V | reference_check_threshold, reference_check_lost (project) |
| the same without mismatch, -40 C and 125 C | 0.406, 0.413 V | 0.452, 0.451 V | 0.363, 0.378 V | 0.3 V to 0.5 V | reference_check_temperature (project) |
| lockout rising threshold, 30 samples | 2.559 to 2.595 V | 2.552 to 2.587 V | 2.574 to 2.610 V | 2.45 V to 2.65 V | lockout_rising_threshold (project) |
| the same without mismatch, -40 C and 125 C | 2.567, 2.590 V | 2.567, 2.590 V | 2.566, 2.590 V | 2.45 V to 2.65 V | lockout_rising_temperature (project) |
| lockout hysteresis, 30 samples | 222 to 231 mV | 224 to 233 mV | 218 to 228 mV | at least 100 mV | lockout_hysteresis, lockout_hysteresis_temperature (project) |
| lockout falling threshold, printed by the same runs | 2.336 to 2.366 V | 2.327 to 2.365 V | 2.342 to 2.384 V | | |
| falling threshold above the input where VOUT leaves 2% at 10 mA, touna_core, -40 C and 125 C | 605, 775 mV | 480, 660 mV | 725, 885 mV | at least 50 mV | lockout_fall_margin (project) |
| input where VOUT leaves 2% at 10 mA, -40 C and 125 C | 1.740, 1.595 V | 1.865, 1.705 V | 1.620, 1.485 V | | |
| BIAS_OK and UV_OK first both high, VIN from 0 V at 1 V/ms, -40 C and 125 C | 2.565, 2.589 V | 2.565, 2.589 V | 2.565, 2.589 V | at least 2.45 V | lockout_ramp_both_high (project) |
| lockout divider and comparator currents, -40 C and 125 C, worst | 0.51, 1.16 uA | 0.41, 0.95 uA | 0.68, 1.43 uA | at most 1 uA, at most 2.5 uA | lockout_divider_current, lockout_comparator_current (project) |
| power-good falling threshold, % of 1.2 V, 30 samples | 92.07 to 93.11% | 92.15 to 93.16% | 91.97 to 93.03% | 90% to 95% | pgood_falling_threshold, pgood_falling_temperature (project) |
| power-good hysteresis, % of 1.2 V, 30 samples | 1.68 to 1.97% | 1.33 to 1.61% | 2.26 to 2.56% | 1% to 3% | pgood_hysteresis, pgood_hysteresis_temperature (project) |
| PGOOD pin low after VOUT falls below the threshold, -40 C and 125 C | 2.07 us | 2.07 us | 2.07 us | at most 5 us | pgood_pin_delay (project) |
| power-good comparator current, worst | 1.18 uA | 0.97 uA | 1.44 uA | at most 2.5 uA | pgood_comparator_current (project) |
| power-good output over DVDD, lowest through the load step, -40 C and 125 C | 1.000 | 1.000 | 0.9997 | at least 0.9 | pgood_load_step (project) |
| VIN rising at 1 V/ms from 2.2 V, PD low, 10 mA: READY after regulation, VIN at RAMP_EN | 143.2 us, 2.583 V | 121.2 us, 2.575 V | 162.5 us, 2.599 V | at least 0, at least 2.45 V | vin_ramp_ready, vin_ramp_lockout (project) |
| brown-out to 2.2 V in ON, 10 mA: lowest VOUT; READY and PGOOD fall and return, no restart | 1.1988 V | 1.1992 V | 1.1991 V | at least 1.176 V | brownout_output_low, brownout_ready, brownout_pgood, brownout_no_restart (project) |
| READY after the output is within 2%, restart after 100 us of power-down, 100 uA | 127.0 us | 95.7 us | 154.6 us | at least 0 | ready_after_restart (project) |
| VIN 300 us after DVDD: READY after regulation, peak input current, 10 mA | 143.6 us, 21.7 mA | | | at least 0, at most 30 mA | late_vin_ready, late_vin_inrush (project) |
| VREF 300 us late: READY before VREF, peak input current, READY after regulation, 10 mA | 0.0 V, 21.7 mA, 143.6 us | | | at most 0.1 V, at most 30 mA, at least 0 | late_vref_ready, late_vref_inrush, late_vref_ready_after_regulation (project) |
| amplifier gain, EAO at 0.8 V, worst of -40 C, 27 C and 125 C | 98.4 dB | 102.3 dB | 94.7 dB | at least 80 dB | ota_gain_low (project) |
| amplifier gain, EAO at VIN - 0.9 V, same | 100.3 dB | 110.1 dB | 91.4 dB | at least 80 dB | ota_gain_high (project) |
| amplifier white input noise, same | 12.3 nV/rtHz | 13.5 nV/rtHz | 11.4 nV/rtHz | at most 15 nV/rtHz | ota_noise_white (project) |
| amplifier input noise at 1 kHz, same | 84.6 nV/rtHz | 87.3 nV/rtHz | 82.0 nV/rtHz | at most 100 nV/rtHz | ota_noise_1k (project) |
| amplifier area, drawn | 8187 um² | | | | |
| real-number model's wake-up, 10 mA, 2.7 V, parameters from the model bench's block runs | 118.1 us | 139.9 us | 98.9 us | at most 200 us | model_wake |
| model's wake-up against the transistors', same point | -0.21% | -1.04% | -0.12% | within 10% | model_wake_agreement |
| model's VOUT at the end of that run | 1.1997 V | 1.1994 V | 1.2004 V | 1.176 V to 1.224 V | model_final_level (project) |
| model's ramp, 0 to 98% of VREF | 106.6 us | 128.3 us | 87.4 us | 85 us to 130 us | model_ramp_time (project) |
| sequencer bench around the model, failed checks of 1469, parameters from the corner's block runs | 0 | 0 | 0 | 0 | logic_bench (tt), logic_bench_corners (project) |
| reset test in Icarus, unknown outputs | 0 | | | 0 | logic_reset |
| sequencer's edges and levels off their cycle in d_cosim, of 38 checks | 0 | | | 0 | sequence_checks (project) |
| sequencer's worst setup slack, cells' slow and fast corners, 5% derate | 8.53 ns | | | at least 0 | flow_setup |
| sequencer's worst hold slack, same | 0.118 ns | | | at least 0 | flow_hold |
| sequencer's routing violations | 0 | | | 0 | flow_violations |

At fast the peak input current comes 0.15 us after HANDOVER, where the level shifters' faster edge lifts SS by about 3.5 mV, 0.9 mA under its limit (design failures note, "HANDOVER's faster edge lifts SS"). The EAO window rows give the corner where each margin is least; at the other corners it is larger. The flow times the standard cells' own corners, and the reset test and sequence_checks have no analog corner. Every other built row of both configurations is met at all three corners. The model's figures come from the model bench: block simulations at the corner set its parameters, Icarus runs it, and the same bench runs the transistors' wake-up beside it (datasheet, part "Using the model"). Every bench that solves the whole regulator sets 10 TOhm shunts from each node to ground, without which its operating point failed on some corners (design failures note). The CI run on commit 42fdec4 took 36.6 minutes on 8 cores and 260 CPU-minutes (15464 s user; `/usr/bin/time -v` around `.ci/run` in a fresh clone with an empty HOME), building the sequencer library and the amplifier's GDS first: the regulator's rows took 27.2 minutes, its planted faults 8.8, and the amplifier's configuration under a minute. That is over the 30 minutes that CI aims at, and stands in signoff/pending (below).

Two items are open in signoff/pending. The first is CI's time: the rows' whole-circuit transients (wake-up, restart, late VIN and VREF, the slow VIN ramp and the brown-out, at their corners) need about 7000 CPU-seconds and the soft-start's 186 mismatch runs about 2900, which alone fill 8 cores for about 22 minutes; the block benches were cut to sweeps near their thresholds, the new blocks' mismatch runs to each corner's own temperature, and the model bench's transistor wake-up to 220 us, and a coarser time step took only 7% off a wake-up run (design failures note, "CI over its 30 minutes"). The second is circuit fault one, which must move the model's wake-up past its row. HANDOVER comes at a count and bounds the wake-up near 166 us, so the doubled C_ss moves the model's wake-up only to 169.5 us at tt, 168.3 us at slow and 162.1 us at fast (CI run). It stays planted as a listed miss on model_wake; the same patch is caught on the transistors' ramp row, on the model's ramp row and by the sequencer's bench. The planted BIAS_OK fault is caught on model_wake. The slow VIN ramp with PD low, open until now, is closed by the lockout (rows vin_ramp_*).

### Accuracy

The output error is judged by the error rows, whose 30 mismatch samples at each corner sweep the whole input range and load range. `make mismatch` runs the same bench with 200 samples at each corner (note "Mismatch and the output error"), and the terms below come from it where they can. That long run is from commit b9689b8, before the divider was split for the power-good tap, and was not run again; the split keeps each resistor's length, width and heads, and the divider's ratio sigma in 30 samples at tt moved from 0.127% to 0.124% across it (error bench, 30 samples at tt, before and after the split).

| term | budget | this design | from |
|---|---|---|---|
| amplifier systematic offset | 0.3% | 0.06% (0.38 mV at the input) | amplifier bench, tt, extracted, CI run |
| amplifier random offset, 3 sigma | 0.7% | 0.37% to 0.41% (2.2 mV to 2.5 mV at the input, sigma 0.74 mV to 0.83 mV) | `make mismatch`, 200 samples at tt, slow and fast, extracted |
| divider R1/R2 mismatch, 3 sigma | 0.3% | 0.37% (sigma 0.123% on VOUT) | `make mismatch`, same run, schematic |
| line 2.7 V to 3.6 V and load 100 uA to 10 mA | 0.3% | inside the total below | error bench |
| total, 3 sigma about the mean | 2% | -0.69% to +0.61% over the three corners (200 samples, commit b9689b8); -0.60% to +0.67% (30 samples) | `make mismatch`; error rows, CI run |

The divider's mismatch is a little above its share, and the total keeps a wide margin, so the divider keeps its 114 um² a resistor.

## Commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, make, a C++ compiler, Python 3, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.

For the drawn amplifier, signoff's DRC runs the kit's KLayout decks whole. Their rules include the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e to M5.f, TM2.bR), which the specification also asks to be measured by a script of the project's own. The project writes no check that signoff makes, so no such script exists, and the kit's decks are the only measurement of those two rules. The log of `signoff run signoff/touna_ota.toml --only drc` lists LU.b, M1.e to M5.i and TM2.b and TM2.bR among the rules it ran, with no violation. The regulator's configuration ends SIGNOFF OPEN, with only the items of signoff/pending open, and the amplifier's ends SIGNOFF PASS.

| command | what it does |
|---|---|
| `make wake` | builds the sequencer library, draws the layouts that the regulator's benches simulate, and runs the whole-circuit wake-up at the typical corner, 100 uA, printing VOUT, the wake-up time and READY's margin (2 min 30 s of wall time and 287 s of CPU in a fresh clone of commit b9689b8 with an empty HOME) |
| `make gds` | draws the error amplifier's layout, build/gds/touna_ota.gds, from layout/touna_ota.py with KLayout and the kit's PCells |
| `make layout-plot` | draws the layout again and writes its picture, doc/touna_ota_layout.png |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow |
| `make plots` | installs matplotlib into build/venv from PyPI and writes the datasheet's curves, doc/touna_*.png, from `signoff sim` runs of plots/touna_plots.toml (about 3 minutes on 3 cores) |
| `make crossings` | runs the noise, PSRR, error and loop benches once at each crossing of process, passives, temperature and supply ends, without mismatch, into build/crossings (note "Crossings of process, temperature and supply") |
| `make mismatch` | runs the error bench with 200 mismatch samples at tt, slow and fast on the extracted amplifier, and at tt on every block's schematic, into build/mismatch (note "Mismatch and the output error") |
| `make unit` | runs the tests of the benches' own parsing and arithmetic (tests/test_*.py) |
| `make test` | draws the layout, runs the unit tests, runs `signoff run` on each configuration in signoff/, then prints the open items |

`make` alone builds the sequencer library, and stops with a message when PDK_ROOT, ngspice, Verilator, Icarus, signoff, KLayout, OpenROAD, Yosys or the flow scripts are missing. `make crossings` and `make mismatch` run JOBS simulations side by side, one a core unless it is given (`make mismatch JOBS=4`). `.ci/run` installs make, a C++ compiler, KLayout, Icarus and git from Debian's packages when they are missing, checks that `make wake` in a clean clone of the commit reaches every step it needs, and runs `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | plain ngspice decks, one a bench; benches/model/ is the model bench, benches/logic/ the sequencer's bench and reset test |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| flow/ | the sequencer's flow script, its configuration and constraints, and the reader of its reports |
| layout/ | the error amplifier's layout script and the script that draws its picture |
| plots/ | the decks and the script behind the datasheet's curves |
| tests/ | unit tests, their inputs in tests/cases/, and in tests/faults/ the planted faults that sign-off must catch |
| signoff/ | the locked limits, the project's configuration and its rows, and the pending list |
| doc/ | the datasheet, the amplifier's derivation and layout, the sequencer's bench and flow, the design review table and the design failures |

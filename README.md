# TOUNA

TOUNA is a 1.2 V low-noise linear regulator hard macro on IHP SG13G2 for analog and clock rails. It runs from 2.7 V to 3.6 V over -40 C to 125 C, supplies 100 uA to 10 mA into an external 1 uF capacitor, and sets its output at twice a 0.6 V reference. Its error amplifier is a modified recycling folded cascode OTA of sg13_hv devices, and a small SystemVerilog sequencer, co-simulated in ngspice through d_cosim and Verilator, brings it up.

Every block is transistors in a hand-written SPICE subcircuit. The error amplifier is also drawn, by a KLayout script from the kit's PCells, and every regulator bench simulates its extracted layout; the other blocks are simulated from their schematics. What is not met or not built yet is listed in signoff/pending.

The datasheet, doc/datasheet.md, has the block diagram, the pins, the conditions of use, the electrical characteristics over the corners, the typical curves, the amplifier's layout and how to use the real-number model in chip simulation.

## Blocks

| cell | what it is |
|---|---|
| touna_bias | constant-gm bias with rppd degeneration, start-up branch, power-down of every branch, BIAS_OK on DVDD |
| touna_ota | modified recycling folded cascode OTA, 46.8 uA, Gm_eff about 390 uS, derived and drawn in the note "touna_ota: error amplifier" |
| touna_comp | Rz (rhigh, 300 kOhm) in series with Cc (cap_cmim, 150 pF) from EAO to VIN |
| touna_buffer | PMOS source follower from EAO to PG, 20 uA; EAO and PG held at VIN and the drain open while RAMP_EN is low |
| touna_pass | pass PMOS (3.2 mm), rppd divider of 2 x 15 kOhm, Cff of 60 pF |
| touna_softstart | VREF plus a PTAT offset held across 660 kOhm of rppd, copied into C_ss (34 pF) from VREF; HANDOVER switch |
| touna_levelshift | DVDD to VIN shifter, no static current, off when DVDD is absent |
| touna_inbuf | two-inverter input stage on DVDD |
| touna_core, touna | the wiring of the blocks; touna adds the input stages and the sequencer |

The sequencer (rtl/touna_seq.sv) holds everything off while PD is 1. After PD falls it enables the bias, waits for BIAS_OK and 8 clock cycles, ramps the soft-start for 150 cycles, closes HANDOVER, and raises READY 100 cycles later. If BIAS_OK falls, it goes back to waiting for the bias with RAMP_EN low.

The real-number model (model/touna.sv, model/touna_analog.sv) wraps the sequencer's RTL with the analog part's equations, whose parameters the model bench takes from block simulations at each corner. The sequencer has a self-checking bench around the model and a reset test, both in Icarus (benches/logic/, note "Sequencer bench and reset test"), and goes through the stock OpenROAD flow (flow/, note "touna_seq through the stock OpenROAD flow").

## Results

The figures are from the CI run (`make test`, which runs `signoff run` on signoff/touna.toml and signoff/touna_ota.toml) in a fresh clone. The regulator's benches simulate the amplifier's extracted layout (capacitance only) and the schematics of the other blocks. The amplifier's own rows are on its extracted layout alone. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives), at the supply of the corner unless the row gives one. (project) marks the project's own rows.

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| VOUT after wake-up, 100 uA | 1.199 V | 1.199 V | 1.200 V | 1.176 V to 1.224 V | function, function_typical |
| wake-up to within 2%, 10 mA, 2.7 V | 118.2 us | 142.1 us | 97.4 us | at most 200 us | wake |
| VOUT at the end of that run | 1.200 V | 1.199 V | 1.200 V | 1.176 V to 1.224 V | wake_final_level (project) |
| READY after the output is within 2%, 100 uA | 143.7 us | 119.7 us | 164.6 us | at least 0 | ready_after_regulation |
| peak input current at wake-up, 10 mA, 2.7 V | 20.3 mA | 18.2 mA | 23.0 mA | at most 30 mA | inrush (stretch) |
| soft-start ramp, 0 to 98% of VREF, -40 C and 125 C | 106.3, 106.2 us | 128.9, 128.4 us | 86.1, 86.0 us | 85 us to 130 us | ramp_time (project) |
| HANDOVER resistance, -40 C and 125 C | 67, 125 Ohm | 90, 181 Ohm | 58, 106 Ohm | at most 1 kOhm | handover_resistance (project) |
| soft-start loop phase margin, worst of -40 C and 125 C | 76.9 deg | 78.0 deg | 75.6 deg | at least 45 deg | softstart_pm (project) |
| VOUT step at HANDOVER, 10 mA, 2.7 V | 2.2 mV | 2.9 mV | 2.3 mV | | |
| output noise, 10 Hz to 100 kHz, 10 mA | 18.8 uVrms | 16.9 uVrms | 21.3 uVrms | at most 40 uVrms | noise |
| output spot noise at 10 kHz, 10 mA | 56.7 nV/rtHz | 51.3 nV/rtHz | 64.2 nV/rtHz | at most 100 nV/rtHz | spot_noise (stretch) |
| PSRR at 1 kHz, 10 mA, 2.7 V | 62.6 dB | 62.1 dB | 62.7 dB | at least 50 dB | psrr |
| output error, 3 sigma of 30 mismatch samples, over line and load | -0.40% to +0.30% | -0.43% to +0.28% | -0.35% to +0.36% | within 2% | error_low, error_high |
| phase margin, least over 100 uA to 10 mA and both ESR values | 75.3 deg | 56.7 deg | 69.0 deg | at least 45 deg | phase_margin |
| crossover at 100 uA and at 10 mA, ESR 10 mOhm | 29.4 kHz, 1.10 MHz | 45.4 kHz, 1.48 MHz | 15.6 kHz, 621 kHz | | |
| EAO above 0.8 V, least over line, load and mismatch | | 56 mV | | at least 0 | dcerr_eao_low_margin (project) |
| EAO below VIN - 0.9 V, least over line, load and mismatch | | | 54 mV | at least 0 | dcerr_eao_high_margin (project) |
| quiescent current, 100 uA load | 114.9 uA | | | at most 150 uA | quiescent |
| power-down input current | | | 0.30 uA | at most 2 uA | power_down |
| bias start-up to 95% | 0.052 us | 0.061 us | 0.066 us | at most 10 us | bias_startup_time |
| amplifier gain, EAO at 0.8 V, worst of -40 C, 27 C and 125 C | 98.4 dB | 102.3 dB | 94.7 dB | at least 80 dB | ota_gain_low (project) |
| amplifier gain, EAO at VIN - 0.9 V, same | 100.3 dB | 110.1 dB | 91.4 dB | at least 80 dB | ota_gain_high (project) |
| amplifier white input noise, same | 12.3 nV/rtHz | 13.5 nV/rtHz | 11.3 nV/rtHz | at most 15 nV/rtHz | ota_noise_white (project) |
| amplifier input noise at 1 kHz, same | 84.6 nV/rtHz | 87.3 nV/rtHz | 82.0 nV/rtHz | at most 100 nV/rtHz | ota_noise_1k (project) |
| amplifier area, drawn | 8187 um² | | | | |
| real-number model's wake-up, 10 mA, 2.7 V, parameters from the model bench's block runs | 116.3 us | 139.2 us | 96.9 us | at most 200 us | model_wake |
| model's wake-up against the transistors', same point | -1.6% | -2.0% | -0.5% | within 10% | model_wake_agreement |
| sequencer bench around the model (typical parameters), failed checks of 717 | 0 | | | 0 | logic_bench |
| reset test in Icarus, unknown outputs | 0 | | | 0 | logic_reset |
| sequencer's worst setup slack, cells' slow and fast corners, 5% derate | 8.80 ns | | | at least 0 | flow_setup |
| sequencer's worst hold slack, same | 0.123 ns | | | at least 0 | flow_hold |
| sequencer's routing violations | 0 | | | 0 | flow_violations |

The EAO window rows give the corner where each margin is least; at the other corners it is larger. The sequencer's rows have no analog corner: its bench runs the model with its typical parameters, and the flow times the standard cells' own corners. Every other built row of both configurations is met at all three corners. The model's figures come from the model bench: block simulations at the corner set its parameters, Icarus runs it, and the same bench runs the transistors' wake-up beside it (datasheet, part "Using the model"). signoff notes that several benches reach some of their operating points only through ngspice's transient fallback; the operating-point rows hold VOUT within 2% at each of them. The CI run took 27.1 minutes on 8 cores, building the sequencer library and the amplifier's GDS first; its planted faults took 11.7 of them. Its CPU time was not measured.

Two items are open in signoff/pending:
- Circuit fault one, which must move the model's wake-up past its row. HANDOVER comes at a count and bounds the wake-up near 166 us, so no slip that we tried gets past 200 us with a figure. C_ss drawn twice as long moves the model's wake-up to 163.1 us at tt (164.5 us on transistors), and a BIAS_OK that never rises stops the wake-up, which the faults check counts as a crash. Both stay planted as listed misses, and the attempts are in the design failures note.
- VIN rising slowly with PD low, for which the condition of use in the datasheet stands in.

### Accuracy

The output error is judged by the error rows, whose 30 mismatch samples at each corner sweep the whole input range and load range. The terms below show where it comes from.

| term | budget | this design | from |
|---|---|---|---|
| amplifier systematic offset | 0.3% | 0.06% (0.38 mV at the input) | amplifier bench, tt, extracted, CI run |
| amplifier random offset, 3 sigma | 0.7% | 0.33% (2.0 mV at the input) | derived from the operating point, schematic (`signoff sim signoff/touna.toml ota_derived --schematic`) |
| divider R1/R2 mismatch, 3 sigma | 0.3% | 0.34% (ratio sigma 0.23%) | a 20-seed run of the two resistors by hand outside CI, schematic |
| line 2.7 V to 3.6 V and load 100 uA to 10 mA | 0.3% | inside the total below | error bench |
| total, 3 sigma about the mean | 2% | -0.43% to +0.36% | error rows, CI run |

The divider's mismatch is a little above its share, and the total keeps a wide margin, so the divider keeps its 114 um² a resistor.

## Commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, make, a C++ compiler, Python 3, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.

For the drawn amplifier, signoff's DRC runs the kit's KLayout decks whole. Their rules include the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e to M5.f, TM2.bR), which the specification also asks to be measured by a script of the project's own. The project writes no check that signoff makes, so no such script exists, and the kit's decks are the only measurement of those two rules. The log of `signoff run signoff/touna_ota.toml --only drc` lists LU.b, M1.e to M5.i and TM2.b and TM2.bR among the rules it ran, with no violation. The regulator's configuration ends SIGNOFF OPEN, with only the items of signoff/pending open, and the amplifier's ends SIGNOFF PASS.

| command | what it does |
|---|---|
| `make wake` | builds the sequencer library and runs the whole-circuit wake-up at the typical corner, 100 uA, printing VOUT, the wake-up time and READY's margin |
| `make gds` | draws the error amplifier's layout, build/gds/touna_ota.gds, from layout/touna_ota.py with KLayout and the kit's PCells |
| `make layout-plot` | draws the layout again and writes its picture, doc/touna_ota_layout.png |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow |
| `make plots` | installs matplotlib into build/venv from PyPI and writes the datasheet's curves, doc/touna_*.png, from `signoff sim` runs of plots/touna_plots.toml (about 3 minutes on 3 cores) |
| `make unit` | runs the tests of the benches' own parsing and arithmetic (tests/test_*.py) |
| `make test` | draws the layout, runs the unit tests, runs `signoff run` on each configuration in signoff/, then prints the open items |

`make` alone builds the sequencer library, and stops with a message when PDK_ROOT, ngspice, Verilator, Icarus, signoff, KLayout, OpenROAD, Yosys or the flow scripts are missing. `.ci/run` installs make, a C++ compiler, KLayout and Icarus from Debian's packages when they are missing, and runs `make test`.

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

# TOUNA: 1.2 V low-noise linear regulator

TOUNA is a linear regulator hard macro on IHP SG13G2 for the analog and clock rails of a power-management chip. It takes 2.7 V to 3.6 V, sets its output at twice a 0.6 V reference, and supplies 100 uA to 10 mA into an external 1 uF capacitor. Its error amplifier is a modified recycling folded cascode OTA of sg13_hv devices, drawn from the kit's device cells. A small sequencer on the 1.2 V logic rail wakes it with a soft start and raises READY. A lockout on VIN, a check that VREF is present and a power-good comparator with its own pin, PGOOD, guard the wake-up and report the output.

## Features

- 18.8 uVrms of output noise from 10 Hz to 100 kHz at 10 mA (typical), 21.3 uVrms at most over the corners.
- 62 dB of PSRR at 1 kHz and 10 mA, at 2.7 V input.
- Output within -0.60% to +0.67% of 1.2 V over line, load and the three corners, at 3 sigma of mismatch, untrimmed.
- Stable from 100 uA to 10 mA with 1 uF and 10 mOhm to 100 mOhm of ESR: at least 70.0 degrees of phase margin and 16.6 dB of gain margin.
- Wake-up to within 2% in 99 us to 141 us at 10 mA, with at most 29.1 mA drawn from VIN.
- 118 uA of quiescent current; 0.39 uA at most in power-down.
- A lockout on VIN rising at 2.552 V to 2.610 V and falling at 2.327 V to 2.384 V, a check that VREF is above 0.363 V to 0.465 V before anything starts, and a PGOOD pin whose comparator falls at 91.97% to 93.16% of 1.2 V with 1.33% to 2.56% of hysteresis (30 mismatch samples a corner).
- A real-number SystemVerilog model for chip simulation, whose wake-up agrees with the transistors' within 1.1% at each corner.

## Block diagram

```
 VREF ──10k──┬───────────────[HANDOVER switch]──┐
             └─[VREF across rppd]─> ramp ─> SS ─┴─> INN ┐
                                                        ├─ MRFC OTA ─> EAO ─[follower]─> PG ─[pass PMOS]─> VOUT ─┬─ 1 uF
 FB ───────────────────────────────────────────────> INP┘      │                                                 ├─ R1a ∥ Cff
                                                             Rz─Cc to VIN                                  TAP ──┤  (R1a+R1b)
                                                                                                            FB ──┤─ R1b
                                                                                                                 └─ R2a, R2b
 CLK, PD ─> input stages ─> sequencer ─> BIAS_EN, RAMP_EN, HANDOVER ─> level shifters ─> VIN domain
                             ^  ^  ^  └──────> READY, PGOOD
                             │  │  └── BIAS_OK <── constant-gm bias (current check, and VREF above a device threshold)
                             │  └───── UV_OK <──── lockout: rhigh divider on VIN against VREF, hysteretic comparator
                             └──────── OUT_OK <─── power-good: TAP (0.5376 VOUT) against VREF, hysteretic comparator
```

The sequencer holds everything off while PD is 1. After PD falls it enables the bias, waits for BIAS_OK and 8 clock cycles, and runs the soft-start for 150 cycles: a 0.2 uA copy, drawn from VIN, of a current set by VREF across rppd charges C_ss from 0 V; a comparator stops it between 6.6 mV below and 0.4 mV above VREF (30 mismatch samples at -40 C and 125 C at every corner, `signoff sim signoff/touna.toml softstart --corner tt,slow,fast`, schematic with the extracted amplifier as load; four of the 30 at slow, -40 C stop above VREF), a switch through 260 kOhm closes the rest, and the amplifier makes VOUT follow 2 SS. HANDOVER then ties the amplifier's input to VREF, and READY rises 100 cycles later. If BIAS_OK falls, the sequencer returns to waiting for the bias with the soft-start discharged.

Three decisions reach the sequencer from the VIN domain, each shifted to DVDD as a current comparison, so that a starved comparator or bias reads as "not good":
- BIAS_OK: the bias current flows, and VREF is above the reference check, a thin-oxide NMOS carrying half a bias unit. Without VREF the sequencer waits in BIAS with the pass device off; a VREF lost later restarts the sequence with its soft start.
- UV_OK: the lockout, a tap of an rhigh divider on VIN against VREF, with a divider segment switched for hysteresis. The sequencer leaves BIAS only with both BIAS_OK and UV_OK. In RAMP and ON a low UV_OK drops READY and PGOOD and nothing else, so a brown-out keeps the charged output and the loop regulates as far as VIN allows; only BIAS_OK restarts the sequence.
- OUT_OK: the power-good comparator, a tap at 0.5376 VOUT in the divider against VREF, so VOUT below about 93% of 1.2 V reads not good. R1 and R2 are each split in two so that the extra resistor heads cancel; the tap draws no current.

PGOOD is low in every state but ON, and in ON follows OUT_OK and UV_OK through two flops.

## Pins

| pin | kind | range | note |
|---|---|---|---|
| VIN | supply | 2.7 V to 3.6 V | |
| GND | ground | | one substrate ground |
| DVDD | supply | 1.08 V to 1.32 V | always-on logic rail: sequencer, input stages, level shifters' low side |
| VREF | analog input | 0.6 V | from a source of 10 kOhm; draws at most 0.5 uA during the ramp and nothing once READY |
| CLK | DVDD input | 1 MHz | |
| PD | DVDD input, static | | 1 is power-down and resets the sequencer |
| VOUT | analog output | 1.2 V | 1 uF external, ESR 10 mOhm to 100 mOhm |
| READY | DVDD output | | rises 100 cycles after HANDOVER, low while VIN is under the lockout |
| PGOOD | DVDD output | | in ON, high while VOUT is above the power-good threshold and VIN above the lockout |

## Conditions of use

- PD must be 1 while DVDD ramps, because the sequencer has no power-on reset of its own.
- VIN may rise slowly with PD low: the lockout holds the sequencer in BIAS until VIN passes its rising threshold, 2.552 V to 2.610 V. The specification's rows hold from 2.7 V to 3.6 V. Below 2.7 V, once the lockout has passed, the regulator keeps regulating with READY and PGOOD high down to the falling threshold, 2.327 V to 2.384 V; at 10 mA the output leaves 2% only at 1.865 V or below (touna_core sweeps, CI run). Under the falling threshold READY and PGOOD are low, and the output follows VIN as far as the pass device allows.
- VREF may come late: BIAS_OK needs VREF above the reference check, 0.363 V to 0.465 V, so a VREF that is absent or late holds the regulator in BIAS with the pass device off, and a VREF lost later restarts the sequence with its soft start.
- VREF comes from a source of about 10 kOhm. Its noise reaches the output doubled: at tt a 10 kOhm source gives 7.7 uVrms of the 18.8 uVrms (noise shares below).

## Recommended operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 0.6 | | V |
| junction temperature | -40 | 27 | 125 | C |
| load current | 0.1 | | 10 | mA |
| output capacitor | | 1 | | uF |
| capacitor ESR | 10 | | 100 | mOhm |
| CLK frequency | | 1 | | MHz |

## Electrical characteristics

Every figure here is from the CI run of `make test` on commit 42fdec4, which runs `signoff run signoff/touna.toml` in a fresh clone. Those benches simulate the amplifier's extracted layout (capacitance only) with the schematics of the other blocks, and the whole circuit runs with the sequencer co-simulated. Typical is the tt corner (3.3 V, 27 C). Minimum and maximum are taken over tt, slow (ss, 2.7 V, -40 C, worst-case passives) and fast (ff, 3.6 V, 125 C, best-case passives), and over the 30 mismatch samples where the row has them. A row's own supply or load overrides the corner's.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| output voltage after wake-up | 100 uA | 1.1992 | 1.1992 | 1.1997 | V |
| output error, 3 sigma about the mean | 2.7 V to 3.6 V, 100 uA to 10 mA, 30 samples a corner | -0.60 | | +0.67 | % |
| output noise, 10 Hz to 100 kHz | 10 mA | 16.9 | 18.8 | 21.3 | uVrms |
| output spot noise at 10 kHz | 10 mA | 51.7 | 57.1 | 64.2 | nV/rtHz |
| PSRR at 1 kHz | 10 mA, 2.7 V | 62.0 | 62.5 | 62.7 | dB |
| phase margin, least over load and ESR | 100 uA to 10 mA, 10 mOhm and 100 mOhm | 70.0 | 78.1 | | deg |
| gain margin, least over load and ESR | same | 16.6 | 17.0 | | dB |
| loop crossover | 100 uA, 10 mOhm | 16.0 | 20.1 | 22.5 | kHz |
| loop crossover | 10 mA, 10 mOhm | 646 | 715 | 744 | kHz |
| wake-up, PD falling to VOUT within 2% and within 1.176 V to 1.224 V | 10 mA, 2.7 V | 99.0 | 118.3 | 141.4 | us |
| soft-start ramp, 0 to 98% of VREF | -40 C and 125 C, 30 samples each, at each corner | 85.8 | | 128.6 | us |
| READY after VOUT is within 2% | 100 uA | 121.3 | 143.7 | 163.0 | us |
| peak input current at wake-up | 10 mA, 2.7 V | 19.6 | 21.7 | 29.1 | mA |
| VOUT step at HANDOVER | 10 mA, 2.7 V | -0.08 | -0.08 | +0.37 | mV |
| VREF current during the ramp | -40 C and 125 C, 30 samples each | 0.003 | | 0.027 | uA |
| quiescent current, VIN current less load | 100 uA, tt only | | 118.0 | | uA |
| power-down input current, output emptied | fast, 3.6 V, 125 C | | | 0.39 | uA |
| bias start-up, enable to 95% of its current | | 0.065 | 0.065 | 0.082 | us |
| reference check, VREF at which BIAS_OK rises | 30 samples at each corner, and -40 C and 125 C without them | 0.363 | | 0.465 | V |
| lockout rising threshold | same | 2.552 | | 2.610 | V |
| lockout falling threshold | same | 2.327 | | 2.384 | V |
| lockout hysteresis | same | 218 | | 233 | mV |
| input at which VOUT leaves 2%, VIN falling | 10 mA, touna_core, -40 C and 125 C | 1.485 | | 1.865 | V |
| lockout divider current | 3.6 V, -40 C and 125 C | | | 0.68 | uA |
| power-good falling threshold, % of 1.2 V | 30 samples at each corner, and -40 C and 125 C without them | 91.97 | | 93.16 | % |
| power-good hysteresis, % of 1.2 V | same | 1.33 | | 2.56 | % |
| PGOOD low after VOUT falls below the threshold | VOUT 1.2 V to 1.0 V in 1 us, -40 C and 125 C | 2.06 | | 2.07 | us |
| PGOOD after VOUT is within 2% at wake-up | 100 uA | 21.3 | 43.7 | 63.0 | us |
| PGOOD ahead of READY at wake-up | 100 uA | 100.0 | 100.0 | 100.0 | us |
| READY after VOUT is within 2%, VIN rising at 1 V/ms with PD low | 10 mA | 121.2 | 143.2 | 162.5 | us |
| lowest VOUT through a brown-out of VIN to 2.2 V in ON | 10 mA | 1.1988 | 1.1988 | 1.1992 | V |
| peak input current, VREF 300 us late | 10 mA, tt only | | 21.7 | | mA |

Output noise by source, from the noise bench's sums of the individual noise sources at 10 mA (CI run):

| share | tt | slow | fast | unit |
|---|---|---|---|---|
| error amplifier | 15.50 | 13.98 | 17.54 | uVrms |
| VREF's 10 kOhm source | 7.71 | 6.68 | 9.01 | uVrms |
| divider R1 and R2 | 7.28 | 6.69 | 8.03 | uVrms |
| the noise bench's total | 18.81 | 16.91 | 21.32 | uVrms |

Two figures come from other runs, both at tt only, with the same netlists:

| parameter | conditions | value | unit | run |
|---|---|---|---|---|
| load step, undershoot and overshoot | 100 uA to 10 mA and back, 1 us edges, 3.3 V, 10 mOhm | -7.95, +7.01 | mV | `make plots`, bench plot_loadstep |
| load step, settling to 0.1% | same | 60.7, 61.9 | us | `make plots`, bench plot_loadstep |

After a load step the output never leaves 1% and is back within 0.1% in about 61 us. The slow tail is the doublet of Rz and Cc (200 kOhm of rppd, 150 pF, a zero near 5.3 kHz at tt) below the crossover.

## Typical curves

All curves come from `make plots` (plots/plot.py), which runs the benches of plots/touna_plots.toml through `signoff sim` with the extracted amplifier and the schematics of the other blocks.

![Output noise density at 10 mA, three corners](touna_noise.png)

![PSRR against frequency at 10 mA and 2.7 V, three corners](touna_psrr.png)

![Loop gain and phase at 100 uA, tt](touna_loop_100ua.png)

![Loop gain and phase at 10 mA, tt](touna_loop_10ma.png)

![Wake-up at 10 mA and 2.7 V, tt, with PD and READY](touna_wake.png)

![Load step from 100 uA to 10 mA and back, tt](touna_loadstep.png)

## Error amplifier layout

![Layout of touna_ota](touna_ota_layout.png)

The amplifier is drawn by layout/touna_ota.py from the kit's device cells. It is 128.2 um by 63.8 um, 8187 um² with its wells. The input pair is one common-centroid row with dummies, the mirrors are common-centroid, and the two inputs run equal-length and shielded. It is clean in the kit's DRC and matches its schematic in LVS; the regulator's benches simulate its extracted netlist. The other blocks are not drawn yet.

## Sequencer

The sequencer, rtl/touna_seq.sv, is synthesisable SystemVerilog. It goes through the stock OpenROAD flow on the sg13g2 standard cells (`make flow`), timed at the cells' slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate.

| figure | value | from |
|---|---|---|
| setup slack, worst of slow and fast | 8.53 ns | CI run, bench flow |
| hold slack, worst of slow and fast | 0.118 ns | CI run, bench flow |
| routing violations | 0 | CI run, bench flow |
| standard cells, of them flip-flops | 131, 23 | the flow's reports of the same run |
| cell area, core | 2,199 um², 6,439 um² | the flow's reports of the same run |

Its self-checking bench around the model (1469 checks, with the model's parameters from block runs at tt, slow and fast) and its reset test in Icarus pass in the CI run; the note "Sequencer bench and reset test" lists their cases.

## Using the model

model/touna.sv is a real-number model of the macro for chip simulation. Module `touna` has the macro's pins, analog pins as `real`, and two more: IOUT, the load current drawn from VOUT in amperes, which the chip's simulation computes (real nets carry no current), and IVIN, the input current. It instantiates the sequencer's RTL, so READY and the enables are the real logic.

```
iverilog -g2012 rtl/touna_seq.sv model/touna_analog.sv model/touna.sv your_bench.sv
```

The model has no defaults: every parameter must be given, and Icarus stops on one that is missing. Each has its unit in its name. We take them from the model bench's block simulations at the corner that the chip's simulation wants; the columns below are those of the CI run, at 2.7 V and 10 mA, at each corner's temperature. The sequencer's bench passes the same set at each corner (`python3 benches/model/model_bench.py parameters FILE` under `signoff sim signoff/touna.toml logic`).

```
iverilog -g2012 -s your_bench -P your_bench.VIN_BIAS_OK_V=0.913 ... rtl/touna_seq.sv model/touna_analog.sv model/touna.sv your_bench.sv
```

| parameter | meaning | tt | slow | fast |
|---|---|---|---|---|
| VIN_BIAS_OK_V | VIN above which the bias runs | 0.921 | 1.017 | 0.799 |
| T_BIAS_US | BIAS_EN to BIAS_OK | 0.106 | 0.091 | 0.127 |
| BIAS_OK_RISES | 0 for a bias whose BIAS_OK never rises | 1 | 1 | 1 |
| VREF_OK_V | VREF from which BIAS_OK may rise | 0.400 | 0.452 | 0.373 |
| VIN_UV_RISE_V | VIN from which UV_OK rises | 2.575 | 2.567 | 2.590 |
| VIN_UV_FALL_V | VIN below which UV_OK falls | 2.349 | 2.339 | 2.368 |
| VOUT_PG_FALL_V | VOUT below which OUT_OK falls | 1.112 | 1.113 | 1.111 |
| VOUT_PG_RISE_V | VOUT from which OUT_OK rises | 1.133 | 1.130 | 1.139 |
| T_SS_START_US | RAMP_EN to the ramp's current | 5.00 | 5.04 | 5.08 |
| I_RAMP_UA | ramp current into C_ss | 0.198 | 0.179 | 0.221 |
| C_SS_PF | soft-start capacitance with its load | 34.3 | 37.6 | 30.9 |
| V_STOP_MV | VREF less SS where the comparator stops the ramp | 1.77 | 1.38 | 2.77 |
| TAU_FINISH_US | time constant of the finishing switch on C_ss | 9.01 | 10.6 | 7.66 |
| F_C_LIGHT_KHZ | loop crossover at 100 uA | 19.5 | 22.5 | 15.6 |
| F_C_HEAVY_KHZ | loop crossover at 10 mA | 691 | 744 | 616 |
| PM_LIGHT_DEG | loop phase margin at 100 uA | 77.6 | 82.8 | 69.5 |
| PM_HEAVY_DEG | loop phase margin at 10 mA | 87.7 | 82.5 | 93.3 |
| ERR_PCT | untrimmed output error, 10 mA, 2.7 V | -0.02 | -0.05 | +0.03 |
| IQ_UA | quiescent current at 10 mA, 2.7 V | 115.5 | 90.4 | 161.7 |
| IPD_UA | power-down input current at 2.7 V | 0.0003 | 0.00002 | 0.32 |
| I_PASS_MAX_MA | pass device current at the buffer's full drive, VOUT at 1.2 V | 190.6 | 154.7 | 221.2 |
| R_PASS_OHM | pass device in dropout, at the buffer's full drive | 2.64 | 2.86 | 2.58 |
| C_OUT_UF | output capacitor | 1 | 1 | 1 |
| STEP_NS | the model's time step | 10 | 10 | 10 |

T_SS_START_US is the soft-start's own delay: its amplifier and copy take about 5 us after RAMP_EN to carry the ramp current.

Its equations:
- BIAS_OK rises T_BIAS_US after BIAS_EN while VIN is above VIN_BIAS_OK_V, VREF is at or above VREF_OK_V and BIAS_OK_RISES is 1, and falls at once when any of them goes.
- UV_OK rises when VIN reaches VIN_UV_RISE_V and falls when it drops below VIN_UV_FALL_V, only while the bias runs and DVDD is present; without them it is low.
- OUT_OK rises when VOUT reaches VOUT_PG_RISE_V and falls when it drops below VOUT_PG_FALL_V, only while the bias runs. The sequencer's RTL makes READY and PGOOD from them.
- While RAMP_EN is high and HANDOVER low, SS rises at I_RAMP_UA / C_SS_PF after T_SS_START_US, up to V_STOP_MV below VREF, where the comparator stops the ramp; from there it closes on VREF with the time constant TAU_FINISH_US. RAMP_EN low empties C_ss; a loss of the bias only pauses the ramp. HANDOVER sets SS to VREF.
- The pass current is the error at FB times gm, plus its integral from a decade below the crossover f_c, passed through two equal lag poles. f_c is a power law between F_C_LIGHT_KHZ and F_C_HEAVY_KHZ in the pass current, and the phase margin is linear in its logarithm between PM_LIGHT_DEG and PM_HEAVY_DEG. The poles take the phase that the margin leaves at f_c, and gm = 2 pi f_c C_out makes up their loss of gain there; a margin above 84 degrees, the most that the integral path leaves, counts as 84 degrees. The current is limited to 0 and to the smaller of I_PASS_MAX_MA and (VIN - VOUT) / R_PASS_OHM. The target is 2 SS (1 + ERR_PCT/100).
- C_out (C_OUT_UF) carries the pass current less IOUT.
- IVIN is the pass current plus IQ_UA while BIAS_EN is high, or IPD_UA.

Against the transistors, in the CI run, at 2.7 V and 10 mA with a resistor load; both wake-ups are timed from PD's fall to the last sample outside 2% of the run's final output or outside 1.176 V to 1.224 V, whichever is later. The model bench runs both to 220 us and takes the final output over the last 10 us:

| corner | model wake-up | transistors | difference | model's ramp, 0 to 98% of VREF | model's final VOUT |
|---|---|---|---|---|---|
| tt | 118.1 us | 118.3 us | -0.21% | 106.6 us | 1.1997 V |
| slow | 139.9 us | 141.3 us | -1.04% | 128.3 us | 1.1994 V |
| fast | 98.9 us | 99.0 us | -0.12% | 87.4 us | 1.2004 V |

What the model leaves out:
- noise, PSRR and any response to VIN other than the headroom limit and the bias threshold;
- the Rz–Cc doublet, so the model's output has no slow tail after a load step, which the transistors' has (load step above); we have not compared the two steps since Rz became rppd;
- mismatch, and any change of its parameters with VIN, load or temperature beyond the crossover's load law; the parameters are those of one corner;
- DVDD below 0.5 V, the current drawn from VREF, the level shifters', input stages' and comparators' delays, and the comparators' offsets beyond the thresholds of the corner's block runs.

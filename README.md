# TOUNA

TOUNA is a 1.2 V low-noise linear regulator hard macro on IHP SG13G2 for analog and clock rails. It runs from 2.7 V to 3.6 V over -40 C to 125 C, supplies 100 uA to 10 mA into an external 1 uF capacitor, and sets its output at twice a 0.6 V reference. Its error amplifier is a modified recycling folded cascode OTA of sg13_hv devices, and a small SystemVerilog sequencer, co-simulated in ngspice through d_cosim and Verilator, brings it up.

This is the first cut. Every block is transistors in a hand-written SPICE subcircuit, nothing is drawn yet, and every figure below is from the schematic. What is not met or not built yet is listed in signoff/pending.

## Block diagram

```
 VREF ──10k──┬───────────────[HANDOVER switch]──┐
             └─[VREF across rppd]─> ramp ─> SS ─┴─> INN ┐
                                                        ├─ MRFC OTA ─> EAO ─[follower]─> PG ─[pass PMOS]─> VOUT ─┬─ 1 uF
 FB ───────────────────────────────────────────────> INP┘      │                                                 ├─ R1 ∥ Cff
                                                             Rz─Cc to VIN                                   FB ──┤
                                                                                                                 └─ R2
 CLK, PD ─> input stages ─> sequencer (d_cosim) ─> BIAS_EN, RAMP_EN, HANDOVER ─> level shifters ─> VIN domain
                                 ^        └──────> READY
                                 └── BIAS_OK <── constant-gm bias ─> OTA, buffer and soft-start currents
```

| cell | what it is |
|---|---|
| touna_bias | constant-gm bias with rppd degeneration, start-up branch, power-down of every branch, BIAS_OK on DVDD |
| touna_ota | modified recycling folded cascode OTA, 37.5 uA, Gm_eff about 290 uS, derived in the note "touna_ota: error amplifier" |
| touna_comp | Rz (rhigh, 300 kOhm) in series with Cc (cap_cmim, 150 pF) from EAO to VIN |
| touna_buffer | PMOS source follower from EAO to PG, 20 uA; EAO and PG held at VIN and the drain open while RAMP_EN is low |
| touna_pass | pass PMOS (3.2 mm), rppd divider of 2 x 15 kOhm, Cff of 60 pF |
| touna_softstart | VREF held across 580 kOhm of rppd, copied into C_ss (34 pF) from VREF; HANDOVER switch |
| touna_levelshift | DVDD to VIN shifter, no static current, off when DVDD is absent |
| touna_inbuf | two-inverter input stage on DVDD |
| touna_core, touna | the wiring of the blocks; touna adds the input stages and the sequencer |

The sequencer (rtl/touna_seq.sv) holds everything off while PD is 1. After PD falls it enables the bias, waits for BIAS_OK and 8 clock cycles, ramps the soft-start for 150 cycles, closes HANDOVER, and raises READY 100 cycles later. If BIAS_OK falls, it goes back to waiting for the bias with RAMP_EN low.

## Ports

| pin | kind | range | note |
|---|---|---|---|
| VIN | supply | 2.7 V to 3.6 V | |
| GND | ground | | one substrate ground |
| DVDD | supply | 1.08 V to 1.32 V | always-on logic rail |
| VREF | analog input | 0.6 V | from 10 kOhm; draws at most 0.5 uA during the ramp and nothing once READY |
| CLK | DVDD input | 1 MHz | |
| PD | DVDD input, static | | 1 is power-down and resets the sequencer |
| VOUT | analog output | 1.2 V | 1 uF external, ESR 10 mOhm to 100 mOhm |
| READY | DVDD output | | rises 100 cycles after HANDOVER |

Conditions of use:
- PD must be 1 while DVDD ramps, because the sequencer has no power-on reset of its own.
- PD must be 1 whenever VIN is below 2.7 V, including after a loss of VIN. BIAS_OK only says that the bias current flows, which happens well below the input range, so with PD low a slowly rising VIN can bring READY up before the output regulates.

## Results at the typical corner

The figures are from the CI run (`make test`, which runs `signoff run signoff/touna.toml`) at tt, 3.3 V, 27 C unless the row says otherwise, all from the schematic. The last column names the row that holds each figure; (project) marks the project's own rows.

| figure | tt | limit | row |
|---|---|---|---|
| VOUT after wake-up, 100 uA | 1.1993 V | 1.176 V to 1.224 V | function_typical |
| wake-up to within 2%, 10 mA, 2.7 V | 117.8 us | at most 200 us | wake |
| READY after the output is within 2%, 100 uA | 144.5 us later | at least 0 | ready_after_regulation |
| peak input current at wake-up, 10 mA, 2.7 V | 20.2 mA | at most 30 mA | inrush (stretch) |
| soft-start ramp, 0 to 98% of VREF | 105.0 us | 85 us to 130 us | ramp_time (project) |
| VOUT step at HANDOVER, 10 mA, 2.7 V | 1.2 mV | | |
| output noise, 10 Hz to 100 kHz, 10 mA | 20.9 uVrms | at most 40 uVrms | noise |
| output spot noise at 10 kHz, 10 mA | 63.0 nV/rtHz | at most 100 nV/rtHz | spot_noise (stretch) |
| PSRR at 1 kHz, 10 mA, 2.7 V | 60.8 dB | at least 50 dB | psrr |
| output error, mean and 3 sigma of 30 mismatch samples | -0.87% to +0.67% | within 2% | error_low, error_high |
| phase margin, 100 uA to 10 mA, both ESR values | 84.3 deg at least | at least 45 deg | phase_margin |
| crossover, 100 uA and 10 mA (ESR 10 mOhm) | 22.3 kHz and 825 kHz | | |
| quiescent current, 100 uA load | 106.5 uA | at most 150 uA | quiescent |
| bias start-up to 95% | 0.052 us | at most 10 us | bias_startup_time |
| amplifier DC gain, EAO at 0.8 V and at VIN - 0.9 V | 101.4 dB and 97.6 dB | at least 80 dB | ota_gain_low, ota_gain_high (project) |
| amplifier input noise, white and at 1 kHz | 12.9 and 83.1 nV/rtHz | at most 15 and 100 | ota_noise_white, ota_noise_1k (project) |

The same run holds every built row at the slow and fast corners too, with one exception: the amplifier's gain at the top of its window is 78.9 dB at fast, against 80 dB. The worst corners are 139.5 us of wake-up (slow), 63.6 degrees of phase margin (fast, 100 uA), 23.7 uVrms of noise (fast) and 58.8 dB of PSRR (fast). The power-down current, stated at the fast corner only, is 0.30 uA against 2 uA. The run took 8.5 minutes on 8 cores.

## Commands

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator, KLayout, make, a C++ compiler, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; this cut ends SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make wake` | builds the sequencer library and runs the whole-circuit wake-up at the typical corner, 100 uA, printing VOUT, the wake-up time and READY's margin |
| `make gds` | draws the error amplifier's layout, build/gds/touna_ota.gds, from layout/touna_ota.py with KLayout and the kit's PCells |
| `make layout-plot` | draws the layout again and writes its picture, doc/touna_ota_layout.png |
| `make test` | draws the layout, runs `signoff run` on each configuration in signoff/, then prints the open items |

`make` alone builds the sequencer library, and stops with a message when PDK_ROOT, ngspice, Verilator, signoff or KLayout is missing.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | the sequencer and its d_cosim wrapper |
| layout/ | the error amplifier's layout script and the script that draws its picture |
| tests/faults/ | planted faults that sign-off must catch |
| signoff/ | the locked limits, the project's configuration and its rows, and the pending list |
| doc/ | the amplifier's derivation and layout, the design review table and the design failures |

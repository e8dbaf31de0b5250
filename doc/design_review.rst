Design review
=============

The plan was reviewed before design by working concrete cases through it, and again for the sequence. The first cut was then reviewed as built, from its cells, benches and documents and from short runs at single corners and at crossings of the corners. The tables keep each fault that held, with its fix and the run that now covers it. Results are from the CI run of ``make test`` (``signoff run`` on signoff/touna.toml and signoff/touna_ota.toml) unless a line names another run. The regulator's benches simulate the amplifier's extracted layout and the other blocks' schematics.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - Cc of at most 40 pF cannot place the lead zero low enough; at 10 mA the crossover lands at 1.4 MHz to 10 MHz beside an unlisted EAO pole, and the margin falls to 33 to 42 degrees or below.
     - fatal
     - Rz sized from the 10 mA crossover (rhigh, 300 kOhm), Cc from the zero (cap_cmim, 150 pF), EAO pole listed.
     - phase_margin at 100 uA, 1 mA and 10 mA with both ESR values, every corner; psrr.
     - Met at every corner. The least margin is 56.7 deg (slow, 10 mA, 10 mOhm).
   * - With every pole at its floor, the phase budget at a 1 MHz crossover leaves 41 to 49 degrees.
     - serious
     - Crossover near 0.6 MHz at 10 mA, lags at crossover at most 35 degrees, ESR zero not counted.
     - phase_margin; the loop bench prints the crossover beside the margin.
     - At 10 mA with 10 mOhm the crossover is 1.10 MHz at tt, 1.48 MHz at slow and 621 kHz at fast, with 75.3, 56.7 and 94.5 deg of margin. The amplifier's larger pair current raised Gm_eff to about 390 uS, which moved the crossover above 0.6 MHz; the margin still holds.
   * - The pass transconductance spans 20 times over the load, so a 10 kHz light-load crossover leaves 45 dB of loop gain at 1 kHz and 10 mA, and a useful Cff would be 3.5 nF.
     - serious
     - Crossover 15 kHz to 30 kHz at 100 uA, Cff of 60 pF between the two crossovers, divider at 40 uA.
     - phase_margin, psrr, noise, quiescent.
     - PSRR 62.1 dB to 62.7 dB; noise 16.9 to 21.3 uVrms; quiescent 114.9 uA. The 100 uA crossover is 29.4 kHz at tt, 45.4 kHz at slow and 15.6 kHz at fast, so the window is missed at slow while the margin holds (94.5 deg there).
   * - A soft-start current copied from the constant-gm bias spreads 2.5 to 3.8 times over the corners, more than the window between the wake-up and inrush rows.
     - serious
     - The ramp current follows VREF across rppd; ramp 85 us to 130 us; RAMP lasts 150 cycles.
     - ramp_time (project row, -40 C and 125 C), wake, ready_after_regulation, inrush; the wake bench prints the ramp time and the VOUT step at HANDOVER.
     - Ramp 86.0 us to 128.9 us over the corners at both temperatures; wake-up 118.2, 142.1 and 97.4 us; READY at least 119.7 us after regulation; inrush at most 23.0 mA (fast).
   * - A ramp mirror sourced from VREF with a leg of 2 uA to 5 uA holds SS 3% to 8% low through the 10 kOhm source, and HANDOVER steps VOUT by 40 mV to 100 mV.
     - serious
     - Current drawn from VREF at most 0.5 uA; C_ss 34 pF.
     - ramp_reference_current and handover_resistance (project rows); ready_after_regulation; the wake bench's VOUT step at HANDOVER.
     - VREF current 0.28 to 0.35 uA; HANDOVER 58 to 181 Ohm; VOUT step at HANDOVER 0.4 mV to 2.9 mV in every wake run.
   * - PMOS output cascodes biased from the folded nodes leave saturation with EAO above about 1.5 V, which the fast corner at 100 uA needs.
     - serious
     - Positive feedback moved to the NMOS cascode of the diode side through a PMOS level shift; the output stage stays saturated from 0.8 V to VIN - 0.9 V.
     - ota_gain_low and ota_gain_high (project rows, amplifier bench, extracted); error_high and error_low at 3.6 V.
     - Gain at both ends of the window is 91.4 dB or more at -40 C, 27 C and 125 C at every corner. The output error stays within -0.43% and +0.36% at 3 sigma.
   * - In power-down Cc holds EAO near 2.6 V while PG is pulled to VIN, so the follower conducts about 100 uA, and at exit the floating EAO turns the pass device on.
     - fatal
     - EAO and PG held at VIN and the follower's drain opened while RAMP_EN is low.
     - power_down, entered from regulation; the wake bench prints VOUT before RAMP_EN.
     - Power-down current 0.30 uA at fast. VOUT before RAMP_EN is at most 3.1 mV in every wake run.
   * - The sequencer does not see VIN; with VIN 300 us late it reaches ON and VIN then meets a closed HANDOVER with no ramp.
     - serious
     - BIAS_OK from the bias, shifted to DVDD, gates the sequence and sends it back to BIAS when it falls; PD high while DVDD ramps is a condition of use.
     - late_vin_ready, late_vin_inrush and late_vin_final_level (project rows, at tt); sequence_checks (BIAS_OK lost in RAMP and ON); the reset test.
     - With VIN late at tt, the input peak is 20.3 mA and READY follows regulation by 143.6 us. sequence_checks finds no edge off its cycle, and the reset test (logic_reset) counts no unknown output.
   * - The bias needs 13 uA to 16 uA rather than 10 uA.
     - minor
     - 15 uA carried in the current budget.
     - quiescent.
     - Quiescent current 114.9 uA at tt, with 10.4 uA in the bias cell.
   * - VIN rising at 1 V/ms with PD low: BIAS_OK comes at about 1.5 V, and READY follows at about 1.7 V, long before the 2.4 V that 10 mA needs at the slow corner.
     - serious
     - Condition of use: PD must be 1 whenever VIN is below 2.7 V, including after a loss of VIN.
     - The condition of use in the datasheet; listed as open (vin slow ramp), since nothing in the circuit checks VIN's level.
     - The bias cell alone at the slow corner with VIN rising at 1 V/ms, a deck run by hand outside CI: BIAS_OK rises at VIN = 0.97 V, so the case holds.
   * - A short power-down at light load leaves VOUT near 1.185 V; on restart EAO must slew down from VIN through Cc, and READY one cycle after HANDOVER can precede regulation.
     - serious
     - READY rises 100 cycles after HANDOVER.
     - ready_after_restart and restart_final_level (project rows, 100 uA, every corner).
     - Met at every corner. READY comes 111.7 us (slow) to 151.6 us after the output is back within 2%.
   * - The CI run is about 130 runs and 60 to 80 CPU-minutes, which fits 30 minutes only because the benches run side by side.
     - minor
     - Benches kept short; planted faults aimed at short benches.
     - CI's own time.
     - 21.5 minutes on 8 cores and 104 CPU-minutes in the latest CI run, with the drawn amplifier, 30 mismatch samples of the ramp rows at every corner and seven planted faults; the whole-circuit transients dominate it.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - The amplifier bench read the total of its 10 Hz to 10 MHz noise run as the 10 Hz to 100 kHz figure, and the note explained the gap to the regulator's noise with a wrong cause.
     - serious
     - The bench names each vector with the plot of the analysis that made it; the note is corrected.
     - The amplifier bench at three corners (figures printed, not a row); noise.
     - 8.5, 7.7 and 9.6 uVrms from 10 Hz to 100 kHz at tt, slow and fast, extracted. Twice the tt figure with the reference source's 8.1 uVrms gives 18.8 uVrms, the regulator's noise at tt.
   * - At ss, 125 C, 2.7 V, wcs the ramp took about 132 us against 85 us to 130 us, with HANDOVER near 360 Ohm and a 30 mV VREF dip at RAMP_EN.
     - serious
     - The ramp's temperature drift, in the weak-inversion tail of the last 2% of the ramp, is cancelled by a PTAT offset of the soft-start amplifier; its tail follows the resistor current; the ramp is re-centred (660 kOhm); the HANDOVER switch is twice as wide with a charge-cancelling dummy; the enable switches sit beside the tail. Details in Design failures.
     - ramp_time, ramp_reference_current and handover_resistance at -40 C and 125 C at every corner.
     - Ramp 86.0 us to 128.9 us, HANDOVER at most 181 Ohm, VREF current at most 0.35 uA. The crossings (slow hot, fast cold, sf, fs and passives against transistors), run by hand outside CI, give 86.1 us to 128.4 us. About 1% is left at each end of the window, before mismatch, which no row samples.
   * - The wake, restart and late-VIN runs draw their 2% band around their own final value, so a run that settled at 1.10 V would pass with a short wake-up.
     - serious
     - Rows hold each run's final VOUT within 1.176 V to 1.224 V where its other rows run.
     - wake_final_level, restart_final_level, late_vin_final_level (project rows).
     - 1.198 V to 1.201 V.
   * - The soft-start amplifier is a feedback loop whose stability was not shown.
     - serious
     - A loop-gain bench (softstart_loop) opens the loop between the resistor node and the amplifier input, and a closed-loop step of VREF checks it in time.
     - softstart_pm, softstart_loop_gain, softstart_step_overshoot and softstart_loop_operating_point at -40 C and 125 C, every corner.
     - Margin 75.6 to 79.6 deg, loop gain at 10 Hz at least 46 dB, step overshoot at most 0.01%. The opened loop has one right-half-plane pole from the tail's copy of the resistor current, so the margin is read together with the loop gain and the step.
   * - The divider's comment claimed 0.1% matching at 3 sigma; the kit's mismatch gives a ratio sigma of about 0.23%.
     - minor
     - Comment and accuracy budget corrected; the error rows stay the judge.
     - error_high, error_low (30 samples).
     - A 20-seed run of the two resistors by hand outside CI gives 0.114% sigma on the tap, 0.34% on VOUT at 3 sigma. The error rows give -0.43% to +0.36%.
   * - EAO had about 65 mV to spare at each end of the amplifier's window (0.866 V at slow, 10 mA, 2.7 V; near 2.64 V at fast, 100 uA, 3.6 V).
     - serious
     - The error and loop benches print EAO's distance to 0.8 V and to VIN - 0.9 V, and rows hold both at or above zero; the amplifier's gain rows hold its gain at those ends, extracted.
     - dcerr_eao_low_margin and dcerr_eao_high_margin (every mismatch sample, over the line and load sweep), loop_eao_low_margin and loop_eao_high_margin; the planted fault buffer_bulk_on_supply.
     - Least margins 56 mV (slow) and 54 mV (fast) over mismatch. The fault, the follower's bulk on VIN, drives EAO 0.30 V below the floor and is caught. At the passive-against-transistor crossings, run by hand outside CI before the amplifier was resized, the margins fall to 39 mV and 23 mV; the window is not widened yet.
   * - The amplifier's white noise rose above 15 nV/rtHz when hot (16.6 at ss, 125 C), found at the crossings.
     - serious
     - The pair is split 1:4 with a 30 uA tail and 4:3 recycling mirrors; the amplifier's rows run at -40 C, 27 C and 125 C.
     - ota_noise_white, ota_noise_1k, ota_gain_low, ota_gain_high (touna_ota, extracted).
     - White noise at most 13.5 nV/rtHz and 1 kHz noise at most 87.3 nV/rtHz over the nine points. The new split first lowered the PSRR at fast to 51.8 dB; the DC path M3c was widened, and PSRR is 62.1 dB or more.

Review of the design as landed
------------------------------

This table holds the faults found in the design as landed, from its sources and from short runs on copies at single corners, each with its fix and the run that now covers it. Figures named as the CI run's come from the latest `make test` in a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - The model bench drew its 2% band around the run's own final output, so a model settling at 1.140 V (ERR_PCT = -5) or 0.300 V (-75) passed with a wake-up of about 116.5 us; with the BIAS_OK reference fault the bias deck found no crossing and the bench stopped, which the faults check counts as a crash.
     - serious
     - The model bench and the wake, restart and late-VIN decks time to the last sample outside 2% of the final output or outside 1.176 V to 1.224 V, whichever is later, and an output that never enters the band gives the run's end less the enable time. The model's final output has a row. The bias deck reports a BIAS_OK that never rose, and the model then runs with BIAS_OK withheld.
     - model_wake, model_final_level (project row); the planted fault bias_ok_reference_short on model_wake.
     - In the CI run the model's final output is 1.1994 V to 1.2004 V, and the faults check reports bias_ok_reference_short caught on model_wake: with BIAS_OK withheld the model's output never enters the band and the figure is 295 us.
   * - The sequencer's bench ran the model on typed-in tt figures, so no change of a circuit reached it; fed the block runs' figures of the doubled C_ss, it failed 45 of its checks.
     - serious
     - The logic bench runs the model bench's block decks at its corner and passes every parameter; the model has no defaults. The bench's own timing checks follow the parameters.
     - logic_bench (tt) and logic_bench_corners (project row, tt, slow and fast); the planted fault softstart_capacitor_logic on logic_bench.
     - In the CI run logic_bench_corners counts 0 failures of 719 checks at tt, slow and fast, and the faults check reports softstart_capacitor_logic caught (53 failures at tt in `signoff sim signoff/touna.toml logic --corner tt` on a patched copy, with the model's new ramp law).
   * - model_parameters had no test, and most of its mapping moved no figure; a negative ramp start was clamped to 0.
     - serious
     - A known-answer test gives every deck's figure a distinct value and checks that each lands on its own key; a negative ramp start fails.
     - The unit tests (`make unit`).
     - 75 unit tests pass in the CI run.
   * - KILL in the soft-start dipped 0.14 V to 0.18 V below ground at RAMP_EN, which put up to 3.78 V across the start-up PMOS's gate at 3.6 V.
     - minor
     - KILL is gone with the new soft-start (ramp row below). HOLD, a late copy of RAMP_ENB, lets go of GATE, CO and CD only once they are driven. The level shifters' outputs dipped on their own, RAMP_EN to -182 mV at fast 125 C; INB now falls slowly inside touna_levelshift, so XMN2 holds OUT while the latch turns.
     - softstart_gate_low and enable_outputs_low (project rows, at least -10 mV, -40 C and 125 C at every corner).
     - In the CI run the cell's lowest gate is -4.3 mV (fast 125 C). The enable lines reach -14.7 mV at fast 125 C and -10.4 mV at tt 125 C, so enable_outputs_low stays listed as unmet in signoff/pending after three attempts (Design failures, "Enable lines leave their rails at their own edges").
   * - The specification asks for LU.b and the wide-metal spacing to be measured by a script of the project's own as well; nothing was written and no file said so.
     - minor
     - The README says that signoff's DRC runs the kit's decks with both rules, and that the project writes no check that signoff makes, so no such script exists.
     - signoff's drc on touna_ota.
     - The DRC log lists LU.b, M1.e to M5.i, TM2.b and TM2.bR among the rules run, with no violation (`signoff run signoff/touna_ota.toml --only drc`).
   * - The soft-start ramp met its window only without mismatch: with 12 seeds, 4 of 12 above 130 us at slow and 3 of 12 below 85 us at fast, and 3 of 12 tt seeds stopped on "timestep too small" at HANDOVER.
     - serious
     - One strongly inverted copy from VIN (XMD against XMR, l = 100 um) replaces the three weakly inverted copies; a comparator stops the ramp 2 mV to 5 mV below VREF and a switch through 260 kOhm closes the rest. The bench runs with a 50 ns maximum step.
     - ramp_time, ramp_reference_current and handover_resistance with 30 mismatch samples at -40 C and 125 C at every corner.
     - In the CI run, 186 runs with none lost: 105.5 us to 106.8 us at tt, 127.7 us to 128.9 us at slow and 85.8 us to 87.1 us at fast.
   * - The power-down bench read its current with the output still at 1.173 V, 8.6 ms of discharge away, so the pass device did not see the whole input.
     - serious
     - The bench empties the output through its own switch before it measures, and a row holds the output below 10 mV while the current is read.
     - power_down, power_down_discharged (project row).
     - In the CI run VOUT is 3.8 uV while the current is read, and the power-down current is 0.390 uA at fast.
   * - Circuit fault one (the doubled C_ss) doubled the model's own ramp but no row read it.
     - serious
     - The model bench runs the model's soft-start alone and prints its ramp time under a row with the ramp window.
     - model_ramp_time (project row); the planted fault softstart_capacitor_model_ramp.
     - In the CI run the model's ramp is 106.6, 128.3 and 87.4 us at tt, slow and fast, against 105.5 us to 106.8 us, 127.7 us to 128.9 us and 85.8 us to 87.1 us on transistors, and the faults check reports softstart_capacitor_model_ramp caught.
   * - The documents gave the 10 kOhm source 8.1 uVrms and called the divider's share small.
     - minor
     - The noise bench sums each share from the individual noise sources of the amplifier, the reference source and the divider, and the documents take their breakdown from it.
     - noise; noise_share_sum (project row, the sum of every source against the bench's total).
     - At tt the shares are 15.5 uVrms (amplifier), 7.7 uVrms (reference source) and 7.3 uVrms (divider) of 18.8 uVrms, and the sum of every source meets the bench's total within 0.1% at each corner (CI run).
   * - Benches loaded blocks with other than their next stage (the start-up bench and the model's bias deck with 16 PMOS and 12 NMOS units, the amplifier's fixture with an ideal Rz and Cc), the derived supply current was a typed figure, and the sequencer bench's clock came through 1 kOhm.
     - serious
     - The bias is loaded with the regulator's 22 PMOS units and one NMOS unit; the amplifier's fixture loads EAO with touna_comp, the follower and the pass device; the supply current is summed from the devices on VIN; the clock and PD come through 10 kOhm.
     - bias_startup_time, bias_startup_current; the amplifier's four rows; sequence_checks; `signoff sim signoff/touna.toml ota_derived --schematic` (no row).
     - In the CI run the bias starts in 0.058 us to 0.072 us under its real load, the amplifier's rows are met on its extracted layout with the real load, the derived supply current is 44.9 uA at tt (`signoff sim signoff/touna.toml ota_derived --schematic`, no row), and sequence_checks counts 0 edges off their cycle.
   * - The loop had about 10 dB of gain margin at slow, 10 mA (9.2 dB at the sf, -40 C, 2.7 V, wcs, 100 mOhm crossing), with the 10 mA crossover at 1.48 MHz against a plan of 0.6 MHz; no row read gain margin.
     - serious
     - The loop bench prints the gain margin and a row holds it. Rz is 200 kOhm of rppd, whose spread is far smaller than rhigh's, with Cc kept at 150 pF.
     - gain_margin (project row, 100 uA, 1 mA and 10 mA, both ESR values, every corner); phase_margin, psrr, noise, the error and wake rows.
     - In the CI run the least gain margin is 16.9, 16.5 and 17.5 dB at tt, slow and fast, the least phase margin 78.1, 82.8 and 70.0 degrees, and the 10 mA crossover 713, 743 and 643 kHz. PSRR, noise, error and wake rows are met at every corner.

Design review
=============

The plan was reviewed before design by working concrete cases through it, and again for the sequence. The first cut was then reviewed as built, from its cells, benches and documents and from short runs at single corners and at crossings of the corners. The tables keep each fault that held, with its fix and the run that now covers it. Results are from the CI run of ``make test`` (``signoff run`` on signoff/touna.toml and signoff/touna_ota.toml) on commit b9689b8 unless a line names another run. The regulator's benches simulate the amplifier's extracted layout and the other blocks' schematics.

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
     - Met at every corner. In the CI run the least margin is 70.0 deg (fast, 100 uA, 10 mOhm).
   * - With every pole at its floor, the phase budget at a 1 MHz crossover leaves 41 to 49 degrees.
     - serious
     - Crossover near 0.6 MHz at 10 mA, lags at crossover at most 35 degrees, ESR zero not counted.
     - phase_margin; the loop bench prints the crossover beside the margin.
     - In the CI run, at 10 mA with 10 mOhm, the crossover is 713 kHz at tt, 743 kHz at slow and 643 kHz at fast, with 87.6, 82.8 and 93.2 deg of margin. The amplifier's larger pair current raised Gm_eff to about 390 uS, which keeps the crossover above 0.6 MHz; the margin holds.
   * - The pass transconductance spans 20 times over the load, so a 10 kHz light-load crossover leaves 45 dB of loop gain at 1 kHz and 10 mA, and a useful Cff would be 3.5 nF.
     - serious
     - Crossover 15 kHz to 30 kHz at 100 uA, Cff of 60 pF between the two crossovers, divider at 40 uA.
     - phase_margin, psrr, noise, quiescent.
     - In the CI run: PSRR 62.0 dB to 62.7 dB; noise 16.9 to 21.3 uVrms; quiescent 114.9 uA. The 100 uA crossover is 20.1 kHz at tt, 22.6 kHz at slow and 16.0 kHz at fast, inside the window.
   * - A soft-start current copied from the constant-gm bias spreads 2.5 to 3.8 times over the corners, more than the window between the wake-up and inrush rows.
     - serious
     - The ramp current follows VREF across rppd; ramp 85 us to 130 us; RAMP lasts 150 cycles.
     - ramp_time (project row, -40 C and 125 C), wake, ready_after_regulation, inrush; the wake bench prints the ramp time and the VOUT step at HANDOVER.
     - In the CI run the ramp is 85.8 us to 128.6 us over the corners at both temperatures, 30 samples each; wake-up 118.3, 140.3 and 99.0 us; READY at least 121.3 us after regulation; inrush at most 29.3 mA (fast), the peak 0.15 us after HANDOVER (Design failures, "HANDOVER's faster edge lifts SS").
   * - A ramp mirror sourced from VREF with a leg of 2 uA to 5 uA holds SS 3% to 8% low through the 10 kOhm source, and HANDOVER steps VOUT by 40 mV to 100 mV.
     - serious
     - Current drawn from VREF at most 0.5 uA; C_ss 34 pF.
     - ramp_reference_current and handover_resistance (project rows); ready_after_regulation; the wake bench's VOUT step at HANDOVER.
     - In the CI run the VREF current is at most 0.027 uA, HANDOVER 58 to 184 Ohm, and the VOUT step at HANDOVER -0.72 mV to +0.38 mV in every wake run.
   * - PMOS output cascodes biased from the folded nodes leave saturation with EAO above about 1.5 V, which the fast corner at 100 uA needs.
     - serious
     - Positive feedback moved to the NMOS cascode of the diode side through a PMOS level shift; the output stage stays saturated from 0.8 V to VIN - 0.9 V.
     - ota_gain_low and ota_gain_high (project rows, amplifier bench, extracted); error_high and error_low at 3.6 V.
     - Gain at both ends of the window is 91.4 dB or more at -40 C, 27 C and 125 C at every corner. The output error stays within -0.62% and +0.61% at 3 sigma in the CI run.
   * - In power-down Cc holds EAO near 2.6 V while PG is pulled to VIN, so the follower conducts about 100 uA, and at exit the floating EAO turns the pass device on.
     - fatal
     - EAO and PG held at VIN and the follower's drain opened while RAMP_EN is low.
     - power_down, entered from regulation; the wake bench prints VOUT before RAMP_EN.
     - In the CI run the power-down current is 0.39 uA at fast, with the output emptied, and VOUT before RAMP_EN is at most 3.1 mV in every wake run.
   * - The sequencer does not see VIN; with VIN 300 us late it reaches ON and VIN then meets a closed HANDOVER with no ramp.
     - serious
     - BIAS_OK from the bias, shifted to DVDD, gates the sequence and sends it back to BIAS when it falls; PD high while DVDD ramps is a condition of use.
     - late_vin_ready, late_vin_inrush and late_vin_final_level (project rows, at tt); sequence_checks (BIAS_OK lost in RAMP and ON); the reset test.
     - In the CI run, with VIN late at tt, the input peak is 21.7 mA and READY follows regulation by 144.0 us. sequence_checks finds no edge off its cycle, and the reset test (logic_reset) counts no unknown output.
   * - The bias needs 13 uA to 16 uA rather than 10 uA.
     - minor
     - 15 uA carried in the current budget.
     - quiescent.
     - In the CI run the quiescent current is 114.9 uA at tt, with 10.4 uA in the bias cell.
   * - VIN rising at 1 V/ms with PD low: BIAS_OK comes at about 1.5 V, and READY follows at about 1.7 V, long before the 2.4 V that 10 mA needs at the slow corner.
     - serious
     - First a condition of use (PD high whenever VIN is below 2.7 V). Now the lockout, touna_uvlo, holds the sequencer in BIAS until VIN passes its rising threshold (last table).
     - vin_ramp_ready, vin_ramp_pgood, vin_ramp_lockout and vin_ramp_final_level (project rows, whole circuit, every corner); lockout_ramp_both_high.
     - In the CI run on commit 42fdec4 READY comes 121.2 us to 162.5 us after regulation with VIN rising at 1 V/ms at every corner (vin_ramp_ready), and the open item is closed.
   * - A short power-down at light load leaves VOUT near 1.185 V; on restart EAO must slew down from VIN through Cc, and READY one cycle after HANDOVER can precede regulation.
     - serious
     - READY rises 100 cycles after HANDOVER.
     - ready_after_restart and restart_final_level (project rows, 100 uA, every corner).
     - Met at every corner. In the CI run READY comes 95.7 us (slow) to 154.6 us after the output is back within 2%.
   * - The CI run is about 130 runs and 60 to 80 CPU-minutes, which fits 30 minutes only because the benches run side by side.
     - minor
     - Benches kept short; planted faults aimed at short benches.
     - CI's own time.
     - 23.4 minutes on 8 cores and 137 CPU-minutes in the CI run, with the drawn amplifier, 30 mismatch samples of the ramp and error rows at every corner and seven planted faults; the whole-circuit transients dominate it. With the lockout, the reference check and power-good, the CI run on commit 42fdec4 took 36.6 minutes and 15464 CPU-seconds, over the 30 minutes; three attempts are in Design failures, "CI over its 30 minutes", and the item stands in signoff/pending.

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
     - In the CI run, with 30 samples, the ramp is 85.8 us to 128.6 us, HANDOVER at most 184 Ohm and the VREF current at most 0.027 uA. The crossings (slow hot, fast cold, sf, fs and passives against transistors), run by hand outside CI on the cell of that time, gave 86.1 us to 128.4 us.
   * - The wake, restart and late-VIN runs draw their 2% band around their own final value, so a run that settled at 1.10 V would pass with a short wake-up.
     - serious
     - Rows hold each run's final VOUT within 1.176 V to 1.224 V where its other rows run.
     - wake_final_level, restart_final_level, late_vin_final_level (project rows).
     - 1.1992 V to 1.2004 V in the CI run.
   * - The soft-start amplifier is a feedback loop whose stability was not shown.
     - serious
     - A loop-gain bench (softstart_loop) opens the loop between the resistor node and the amplifier input, and a closed-loop step of VREF checks it in time.
     - softstart_pm, softstart_loop_gain, softstart_step_overshoot and softstart_loop_operating_point at -40 C and 125 C, every corner.
     - In the CI run the margin is 57.5 to 70.3 deg, the loop gain at 10 Hz at least 51.0 dB and the step overshoot at most 2.2%.
   * - The divider's comment claimed 0.1% matching at 3 sigma; the kit's mismatch gives a ratio sigma of about 0.23%.
     - minor
     - Comment and accuracy budget corrected; the error rows stay the judge.
     - error_high, error_low (30 samples).
     - ``make mismatch`` (200 samples a corner, note "Mismatch and the output error") gives the divider 0.123% sigma on VOUT, 0.37% at 3 sigma. The error rows give -0.62% to +0.61% in the CI run.
   * - EAO had about 65 mV to spare at each end of the amplifier's window (0.866 V at slow, 10 mA, 2.7 V; near 2.64 V at fast, 100 uA, 3.6 V).
     - serious
     - The error and loop benches print EAO's distance to 0.8 V and to VIN - 0.9 V, and rows hold both at or above zero; the amplifier's gain rows hold its gain at those ends, extracted.
     - dcerr_eao_low_margin and dcerr_eao_high_margin (every mismatch sample, over the line and load sweep), loop_eao_low_margin and loop_eao_high_margin; the planted fault buffer_bulk_on_supply.
     - In the CI run the least margins are 56 mV (slow) and 54 mV (fast) over mismatch. The fault, the follower's bulk on VIN, drives EAO 0.30 V below the floor and is caught. ``make crossings`` gives 39 mV (ss_bcs, -40 C) and 23 mV (ff_wcs, 125 C) at the passive-against-transistor crossings, without mismatch; the window is not widened.
   * - The amplifier's white noise rose above 15 nV/rtHz when hot (16.6 at ss, 125 C), found at the crossings.
     - serious
     - The pair is split 1:4 with a 30 uA tail and 4:3 recycling mirrors; the amplifier's rows run at -40 C, 27 C and 125 C.
     - ota_noise_white, ota_noise_1k, ota_gain_low, ota_gain_high (touna_ota, extracted).
     - White noise at most 13.5 nV/rtHz and 1 kHz noise at most 87.3 nV/rtHz over the nine points. The new split first lowered the PSRR at fast to 51.8 dB; the DC path M3c was widened, and PSRR is 62.0 dB or more in the CI run.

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
     - In the CI run the cell's lowest gate is -6.5 mV (fast 125 C) and the lowest enable line -9.3 mV (fast -40 C). The enable lines met the row only once the shifters drove their lines from inverters on VIN, a fourth attempt (Design failures, "Enable lines leave their rails at their own edges" and "Error bench lost a mismatch sample to the shifters' weak latch").
   * - The specification asks for LU.b and the wide-metal spacing to be measured by a script of the project's own as well; nothing was written and no file said so.
     - minor
     - The README says that signoff's DRC runs the kit's decks with both rules, and that the project writes no check that signoff makes, so no such script exists.
     - signoff's drc on touna_ota.
     - The DRC log lists LU.b, M1.e to M5.i, TM2.b and TM2.bR among the rules run, with no violation (`signoff run signoff/touna_ota.toml --only drc`).
   * - The soft-start ramp met its window only without mismatch: with 12 seeds, 4 of 12 above 130 us at slow and 3 of 12 below 85 us at fast, and 3 of 12 tt seeds stopped on "timestep too small" at HANDOVER.
     - serious
     - One strongly inverted copy from VIN (XMD against XMR, l = 100 um) replaces the three weakly inverted copies; a comparator stops the ramp just short of VREF and a switch through 260 kOhm closes the rest. The bench runs with a 50 ns maximum step.
     - ramp_time, ramp_reference_current and handover_resistance with 30 mismatch samples at -40 C and 125 C at every corner.
     - In the CI run, 186 runs with none lost: 105.4 us to 106.5 us at tt, 127.5 us to 128.6 us at slow and 85.8 us to 86.9 us at fast.
   * - The power-down bench read its current with the output still at 1.173 V, 8.6 ms of discharge away, so the pass device did not see the whole input.
     - serious
     - The bench empties the output through its own switch before it measures, and a row holds the output below 10 mV while the current is read.
     - power_down, power_down_discharged (project row).
     - In the CI run VOUT is 3.8 uV while the current is read, and the power-down current is 0.392 uA at fast.
   * - Circuit fault one (the doubled C_ss) doubled the model's own ramp but no row read it.
     - serious
     - The model bench runs the model's soft-start alone and prints its ramp time under a row with the ramp window.
     - model_ramp_time (project row); the planted fault softstart_capacitor_model_ramp.
     - In the CI run the model's ramp is 106.6, 128.3 and 87.4 us at tt, slow and fast, against 105.4 us to 106.5 us, 127.5 us to 128.6 us and 85.8 us to 86.9 us on transistors, and the faults check reports softstart_capacitor_model_ramp caught.
   * - The documents gave the 10 kOhm source 8.1 uVrms and called the divider's share small.
     - minor
     - The noise bench sums each share from the individual noise sources of the amplifier, the reference source and the divider, and the documents take their breakdown from it.
     - noise; noise_share_sum (project row, the sum of every source against the bench's total).
     - At tt the shares are 15.5 uVrms (amplifier), 7.7 uVrms (reference source) and 7.3 uVrms (divider) of 18.8 uVrms, and the sum of every source meets the bench's total within 0.1% at each corner (CI run).
   * - Benches loaded blocks with other than their next stage (the start-up bench and the model's bias deck with 16 PMOS and 12 NMOS units, the amplifier's fixture with an ideal Rz and Cc), the derived supply current was a typed figure, and the sequencer bench's clock came through 1 kOhm.
     - serious
     - The bias is loaded with the regulator's 22 PMOS units and one NMOS unit; the amplifier's fixture loads EAO with touna_comp, the follower and the pass device; the supply current is summed from the devices on VIN; the clock and PD come through 10 kOhm.
     - bias_startup_time, bias_startup_current; the amplifier's four rows; sequence_checks; `signoff sim signoff/touna.toml ota_derived --schematic` (no row).
     - In the CI run the bias starts in 0.065 us to 0.082 us under its real load, the amplifier's rows are met on its extracted layout with the real load, the derived supply current is 44.9 uA at tt (`signoff sim signoff/touna.toml ota_derived --schematic`, no row), and sequence_checks counts 0 edges off their cycle.
   * - The loop had about 10 dB of gain margin at slow, 10 mA (9.2 dB at the sf, -40 C, 2.7 V, wcs, 100 mOhm crossing), with the 10 mA crossover at 1.48 MHz against a plan of 0.6 MHz; no row read gain margin.
     - serious
     - The loop bench prints the gain margin and a row holds it. Rz is 200 kOhm of rppd, whose spread is far smaller than rhigh's, with Cc kept at 150 pF.
     - gain_margin (project row, 100 uA, 1 mA and 10 mA, both ESR values, every corner); phase_margin, psrr, noise, the error and wake rows.
     - In the CI run the least gain margin is 16.9, 16.5 and 17.5 dB at tt, slow and fast, the least phase margin 78.1, 82.8 and 70.0 degrees, and the 10 mA crossover 713, 743 and 643 kHz. PSRR, noise, error and wake rows are met at every corner.

Review of the design with the repairs landed
--------------------------------------------

This table holds the faults found in the design with the ramp's mismatch, the gain margin and the model's circuit figures landed, from a clean-clone CI run, a fresh clone used as a new user would, and short runs at the crossings. Figures named as the CI run's come from the CI run on commit b9689b8 that the README names.

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - In a fresh clone, ``make wake`` stopped after 10 s on the missing build/gds/touna_ota.gds: the target built the sequencer library but not the amplifier's layout, which every regulator bench simulates. CI draws it in ``make test``, so nothing caught it.
     - serious
     - ``make wake`` depends on the layout as well as the library. Before ``make test``, CI clones the commit into an empty folder and checks that a dry run of ``make wake`` there reaches the sequencer library, the wake bench and every layout that the regulator's configuration simulates.
     - That CI step; the README's command timed in a fresh clone.
     - In a fresh clone of commit b9689b8 with an empty HOME, ``make wake`` built the sequencer library, drew the amplifier and ran the wake bench in 2 min 30 s (287 s of CPU): VOUT 1.1992 V and a wake-up of 117.8 us at 100 uA. CI's step printed the three steps it found in the dry run.
   * - The 3-sigma output error moved from -0.43%..+0.36% to -0.75%..+0.54% on a new draw with the amplifier and divider unchanged, and the README quoted a derived 2.0 mV for the amplifier's random offset against 0.80 mV at 1 sigma from 130 samples.
     - minor
     - ``make mismatch`` runs the error bench with 200 samples at tt, slow and fast on the extracted amplifier and at tt on the schematics; signoff prints each figure's range and sigma and the rows' 3-sigma ends. The README's accuracy budget quotes it, and the note "Mismatch and the output error" says which netlist gives which spread and why.
     - The recorded long run.
     - In ``make mismatch`` on commit b9689b8 (800 runs, none lost) the 3-sigma error is -0.67% to +0.55% at tt, -0.69% to +0.52% at slow and -0.61% to +0.61% at fast, and the amplifier's offset sigma 0.74 mV to 0.83 mV extracted against 1.79 mV on its schematic at tt; the README's budget quotes them. Its first run lost a sample to the level shifters (next row).
   * - The soft-start comparator stopped SS closer to VREF than the documents said, on some samples above it (7 of 30 at ss with bcs passives, -40 C, 2.7 V), and no row read the stop point.
     - minor
     - The row ramp_stop_over_reference holds SS's highest value above VREF before HANDOVER at 2 mV or less, from the ramp rows' own runs; the cell comment, README and datasheet give the measured stop window.
     - ramp_stop_over_reference (project row, 30 samples, -40 C and 125 C, every corner).
     - In the CI run SS is at most 0.46 mV above VREF before HANDOVER (slow, -40 C) against 2 mV, and the comparator stops it between 6.6 mV below and 0.4 mV above VREF, four of the 30 samples at slow, -40 C above it (``signoff sim signoff/touna.toml softstart --corner tt,slow,fast`` after the bench's thresholds were corrected; the CI run read the stop point against a 0 V threshold); the cell comment, README and datasheet give that window.
   * - This table quoted superseded runs as the CI run's results: the least phase margin as 56.7 deg at slow, the 100 uA crossovers as 29.4, 45.4 and 15.6 kHz, the wake-up as 118.2, 142.1 and 97.4 us with 23.0 mA, the VREF current as 0.28 to 0.35 uA, the error as -0.43% to +0.36% and the soft-start margin as 75.6 to 79.6 deg.
     - minor
     - Every result in the tables above comes from the CI run that the README names, or names its own run.
     - The tables above.
     - Figures replaced from the CI run on commit b9689b8; results that no CI row gives name their own run.
   * - At ff, -40 C, 2.7 V and 10 mA the noise bench's operating point failed in Newton and in the transient fallback, and the noise analysis then printed 16.08 uVrms from an operating point of its own. The error and soft-start loop benches also fell back to the transient at some corners.
     - serious
     - The regulator benches give gmin stepping 400 iterations a step and steps of 3 and run no transient fallback, so a missed operating point fails its rows. The long mismatch run then lost one sample of 600 to the level shifters' weak latch (Design failures, "Error bench lost a mismatch sample to the shifters' weak latch"): each shifter now drives its lines through inverters on VIN. ``make crossings`` runs the noise, PSRR, loop and error benches once at each crossing of six process corners with both temperature and supply ends.
     - The crossing run, recorded in the note "Crossings of process, temperature and supply"; the operating-point rows; ``make mismatch``.
     - ``make crossings`` on commit b9689b8: every row met at the 24 crossings, all 432 operating points solved by dynamic gmin stepping, none by source stepping or a transient; the least gain margin 15.65 dB and phase margin 69.55 deg. ``make mismatch`` on the same commit solved all 800 runs. The soft-start bench, whose idle operating point gmin and source stepping missed on about one run in seventeen, now powers up from 0 V instead (Design failures).
   * - The ramp fault reran ramp_time's 180 mismatch runs one at a time, about 10 minutes of CI's 20 min 50 s.
     - minor
     - The row ramp_time_typical runs the same bench without samples at -40 C and 125 C at every corner, 6 runs, and softstart_capacitor_ramp is aimed at it; the sampled ramp rows stay.
     - The faults check's time in the CI log.
     - In the CI run the faults check took 446 s of the 23.4 minutes, against 614 s of 20 min 50 s before, with softstart_capacitor_ramp caught on ramp_time_typical (160.7 us to 162.2 us against 130 us).
   * - The soft-start's wrapper and body shared one file, so every regulator run warned of a redefined touna_softstart_body and kept the first definition.
     - minor
     - cells/touna_softstart_body.spice holds the body, the leaf that will be drawn and the one the configuration lists; cells/touna_softstart.spice holds the wrapper, a level above it.
     - Every regulator bench; their logs.
     - No run log of the CI run warns of a redefined subcircuit; each regulator deck holds the wrapper and takes touna_softstart_body from the listed cells.

Review of the modes beyond the specification
--------------------------------------------

The plan for the lockout, the reference check and power-good was reviewed before design by working cases through it on touna_core and the blocks as they stood. Figures named as the CI run's come from the CI run on commit 42fdec4, which the README names.

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - Lockout and power-good both follow VREF: in ON the power-good tap is 1.075 VREF and reads good at any VREF, and the lockout's rising threshold falls from 2.55 V to 1.27 V at VREF = 0.3 V. On touna_core at tt with the enables static in ON and 10 mA, VREF stepping from 0 to 0.6 V through 10 kOhm drew 359 mA from VIN.
     - serious
     - BIAS_OK also needs VREF above the reference check in touna_bias: a thin-oxide NMOS that must carry half a bias unit, a threshold not derived from VREF. Losing it is losing BIAS_OK, so the sequence restarts with its soft start.
     - reference_check_threshold and reference_check_lost (project rows, 30 samples at each corner's own temperature), reference_check_temperature (-40 C and 125 C at every corner), reference_check_absent and its planted fault; the whole-circuit run with VREF 300 us late at tt (late_vref_ready, late_vref_inrush, late_vref_final_level, late_vref_ready_after_regulation); the sequencer bench's late and lost VREF cases.
     - In the CI run the reference check passes at VREF = 0.363 V to 0.465 V over the three corners with 30 samples and at -40 C and 125 C without them, and BIAS_OK stays low with VREF at 0 V. With VREF 300 us late at tt, READY stays low until VREF is in, the input current peaks at 21.7 mA against the 359 mA of the case, the output ends at 1.1992 V, and READY follows regulation by 143.6 us. The planted fault reference_check_on_supply is caught on reference_check_absent.
   * - The lockout's PMOS pair has tail current only above about 1.28 V of VIN at ss, -40 C, while the bias check reads true from about 1.0 V; a UV_OK left undefined between them raises READY at about 1.28 V with VIN rising at 1 V/ms and PD low.
     - serious
     - UV_OK is a current comparison: the decision node rises only when the VREF side carries more than the tap side's mirrored current plus a fixed bias sink, and the DVDD output needs a bias unit through a switch on that decision, so a starved comparator or bias reads as lockout. The sequencer leaves BIAS only with BIAS_OK and UV_OK.
     - lockout_ramp_both_high (project row: bias, lockout and shifter, VIN from 0 V at 1 V/ms, -40 C and 125 C, every corner) and its planted fault; vin_ramp_ready, vin_ramp_pgood, vin_ramp_lockout and vin_ramp_final_level (whole circuit, VIN at 1 V/ms through the thresholds, every corner); lockout_rising_threshold (30 samples).
     - In the CI run BIAS_OK and UV_OK are first both high at VIN = 2.565 V to 2.589 V at the block level, at or above the lockout's rising threshold in every run; the planted fault uvlo_comparator_tap, caught in the CI run, brings it to 2.28 V to 2.30 V (lockout_ramp on a patched copy at every corner and both temperatures). In the whole circuit, with VIN rising at 1 V/ms from 2.2 V, RAMP_EN rises at VIN = 2.575 V to 2.599 V, and READY comes 121.2 us to 162.5 us after the output is within 2%.
   * - A lockout trip that sends the sequencer back to BIAS empties C_ss and holds the pass device off before a full ramp: replayed on touna_core at tt, at 10 mA VOUT fell to 0.668 V and stayed outside 2% for 117 us, although the loop holds 10 mA within 2% down to 1.865 V at slow.
     - serious
     - UV_OK is its own sequencer input: it gates leaving BIAS, and in RAMP and ON drops READY and PGOOD and nothing else; only BIAS_OK restarts. The falling threshold sits 218 mV to 233 mV below the rising one (CI run), far above the input where VOUT leaves 2% at 10 mA.
     - lockout_fall_margin, lockout_core_hysteresis and lockout_core_rising (touna_core DC sweeps of VIN, -40 C and 125 C, every corner); brownout_ready, brownout_pgood, brownout_no_restart, brownout_output_low and brownout_final_level (whole circuit, every corner); the sequencer bench's brown-out cases and the planted fault sequencer_lockout_restarts.
     - In the CI run the falling threshold is 2.327 V to 2.384 V (block bench, 30 samples at each corner and both temperatures without them), at least 480 mV above the input at which VOUT leaves 2% at 10 mA (1.865 V at most, slow, -40 C). In the brown-out to 2.2 V, READY and PGOOD fall and return at every corner, RAMP_EN and HANDOVER hold, and the output stays at 1.1988 V or above. The sequencer bench's brown-out cases pass; the planted fault sequencer_lockout_restarts is caught in the CI run, and fails 33 of the bench's 1469 checks at tt on a patched copy.

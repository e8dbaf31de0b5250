Design review
=============

The plan was reviewed before design by working concrete cases through it, and again later for the sequence. The table keeps each fault that held for the plan, with its fix and the run that now covers it. Results are from the schematic, in the CI run of ``signoff run signoff/touna.toml`` unless a line names another run. Nothing is extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 22 9 24 20 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - Cc of at most 40 pF cannot place the lead zero low enough; at 10 mA the crossover lands at 1.4 MHz to 10 MHz beside an unlisted EAO pole, and the margin falls to 33 to 42 degrees or below.
     - fatal
     - Rz sized from the 10 mA crossover (rhigh, 300 kOhm), Cc from the zero (cap_cmim, 150 pF), EAO pole listed.
     - phase_margin at 100 uA, 1 mA and 10 mA with both ESR values, every corner; psrr.
     - Met at every corner. The least margin is 63.6 deg (fast, 100 uA); at 10 mA it is 72.8 deg or more.
   * - With every pole at its floor, the phase budget at a 1 MHz crossover leaves 41 to 49 degrees.
     - serious
     - Crossover near 0.6 MHz at 10 mA, lags at crossover at most 35 degrees, ESR zero not counted.
     - phase_margin; the loop bench prints the crossover beside the margin.
     - At 10 mA with 10 mOhm the crossover is 825 kHz at tt, 1.15 MHz at slow and 434 kHz at fast, with 86.8, 72.8 and 101.4 deg of margin.
   * - The pass transconductance spans 20 times over the load, so a 10 kHz light-load crossover leaves 45 dB of loop gain at 1 kHz and 10 mA, and a useful Cff would be 3.5 nF.
     - serious
     - Crossover 15 kHz to 30 kHz at 100 uA, Cff of 60 pF between the two crossovers, divider at 40 uA.
     - phase_margin, psrr, noise, quiescent.
     - PSRR 58.8 dB (fast) to 60.8 dB (tt); noise 18.8 to 23.7 uVrms; quiescent 106.5 uA. The 100 uA crossover is 22.3 kHz at tt, 33.9 kHz at slow and 12.4 kHz at fast, so the 15 kHz to 30 kHz window is missed at both ends while the margin holds.
   * - A soft-start current copied from the constant-gm bias spreads 2.5 to 3.8 times over the corners, more than the window between the wake-up and inrush rows.
     - serious
     - The ramp current follows VREF across rppd; ramp 85 us to 130 us; RAMP lasts 150 cycles.
     - ramp_time (project row), wake, ready_after_regulation, inrush; the wake bench prints the ramp time and the VOUT step at HANDOVER.
     - Ramp 105.0, 125.8 and 88.0 us at tt, slow and fast; wake-up 117.8, 139.5 and 99.5 us; READY at least 122 us after regulation; inrush at most 22.6 mA (fast).
   * - A ramp mirror sourced from VREF with a leg of 2 uA to 5 uA holds SS 3% to 8% low through the 10 kOhm source, and HANDOVER steps VOUT by 40 mV to 100 mV.
     - serious
     - Current drawn from VREF at most 0.5 uA; C_ss 34 pF.
     - ramp_reference_current and handover_resistance (project rows); ready_after_regulation; the wake bench's VOUT step at HANDOVER.
     - VREF current 0.23 to 0.29 uA; HANDOVER 176 to 211 Ohm; VOUT step at HANDOVER between -0.8 mV and 2.0 mV at every corner.
   * - PMOS output cascodes biased from the folded nodes leave saturation with EAO above about 1.5 V, which the fast corner at 100 uA needs.
     - serious
     - Positive feedback moved to the NMOS cascode of the diode side through a PMOS level shift; the output stage stays saturated from 0.8 V to VIN - 0.9 V.
     - ota_gain_low and ota_gain_high (project rows, amplifier bench); error_high and error_low at 3.6 V.
     - Gain at EAO = 0.8 V is 93.2 dB or more. At VIN - 0.9 V it is 97.6 dB at tt and 106.7 dB at slow, but 78.9 dB at fast, which is pending. The output error stays within -0.87% and +0.78% at 3 sigma at every corner.
   * - In power-down Cc holds EAO near 2.6 V while PG is pulled to VIN, so the follower conducts about 100 uA, and at exit the floating EAO turns the pass device on.
     - fatal
     - EAO and PG held at VIN and the follower's drain opened while RAMP_EN is low.
     - power_down, entered from regulation; the wake bench prints VOUT before RAMP_EN.
     - Power-down current 0.30 uA at fast. VOUT before RAMP_EN is at most 3.1 mV in every wake run.
   * - The sequencer does not see VIN; with VIN 300 us late it reaches ON and VIN then meets a closed HANDOVER with no ramp.
     - serious
     - BIAS_OK from the bias, shifted to DVDD, gates the sequence and sends it back to BIAS when it falls; PD high while DVDD ramps is a condition of use.
     - late_vin_ready and late_vin_inrush (project rows, at tt); sequence_checks (BIAS_OK lost in RAMP and ON); the reset test.
     - With VIN late at tt, RAMP_EN stays at 0 V until VIN comes, the input peak is 20.2 mA and READY follows regulation by 143.9 us. sequence_checks finds no edge off its cycle. The reset test is not built yet.
   * - The bias needs 13 uA to 16 uA rather than 10 uA.
     - minor
     - 15 uA carried in the current budget.
     - quiescent.
     - Quiescent current 106.5 uA at tt, with 10.4 uA in the bias cell.
   * - VIN rising at 1 V/ms with PD low: BIAS_OK comes at about 1.5 V, and READY follows at about 1.7 V, long before the 2.4 V that 10 mA needs at the slow corner.
     - serious
     - Condition of use: PD must be 1 whenever VIN is below 2.7 V, including after a loss of VIN.
     - The condition of use in the port table; listed as open (vin slow ramp), since nothing in the circuit checks VIN's level.
     - The bias cell alone at the slow corner with VIN rising at 1 V/ms, a deck run by hand outside CI: BIAS_OK rises at VIN = 0.97 V, so the case holds.
   * - A short power-down at light load leaves VOUT near 1.185 V; on restart EAO must slew down from VIN through Cc, and READY one cycle after HANDOVER can precede regulation.
     - serious
     - READY rises 100 cycles after HANDOVER.
     - ready_after_restart (project row, 100 uA, every corner).
     - Met at every corner. READY comes 108.6 us (slow) to 145.5 us after the output is back within 2%. The output restarts from 1.185 V and leaves the band for a while, as the case says. A build with READY one cycle after HANDOVER, run by hand outside CI at slow, still met the row with 9.6 us to spare, so the miss did not show in this design, but that margin was thin.
   * - The CI run is about 130 runs and 60 to 80 CPU-minutes, which fits 30 minutes only because the benches run side by side.
     - minor
     - Benches kept short; planted faults to be aimed at short benches.
     - CI's own time.
     - 8.5 minutes on 8 cores, 49 CPU-minutes, for 136 runs.

# Design failures

Each entry is a failure we met while building the regulator, with its cause and the fix now in the sources. All runs were schematic simulations at the typical corner unless the entry says otherwise; figures named as the CI run's come from `make test`.

## Error amplifier latched high at wake-up
- Seen: in the wake bench, EAO stayed at VIN for about 25 us after RAMP_EN, and the pass device then turned on at once; the input current peaked at 100 mA.
- Cause: at RAMP_EN both inputs sit near 0 V. With the input pair's bulk at the tail, the pair's threshold fell with the tail voltage and the folded nodes saturated the wrong way, a second stable state that the ramp left only slowly.
- Fix: the input pair's bulk goes to VIN. In the CI run the wake bench at tt, 2.7 V and 10 mA peaks at 20.2 mA and wakes in 117.8 us.

## Same-side positive feedback lowered the output resistance
- Seen: the amplifier's block bench gave less DC gain with the paper's positive feedback than without it.
- Cause: with a single-ended output, a cascode gate that follows its own folded node works against the output resistance.
- Fix: the feedback goes through the mirror side, from the output folded node through a PMOS follower to the NMOS cascode of the diode side, as the amplifier note derives.

## Mirror flicker noise above its budget
- Seen: input noise at 1 kHz above 100 nV/rtHz in the first sizing.
- Cause: short recycling and cascode mirror devices.
- Fix: longer mirror devices; the block bench gives 83 nV/rtHz at 1 kHz.

## Output noise read as zero
- Seen: the noise bench integrated a few nanovolts.
- Cause: .noise needs an AC source; the first deck had none.
- Fix: VIN carries `ac 1`, which moves no node and gives the analysis its input.

## Level shifter held its output high with DVDD absent
- Seen: with DVDD at 0 V, the VIN-side latch settled with BIAS_EN high.
- Cause: with both pull-downs off, the cross-coupled latch keeps whichever state it powers up in.
- Fix: a gate capacitor to VIN lifts the inverted side as VIN rises, and a wide PMOS that is always off leaks it towards VIN at twice the pull-down's leakage, so the latch settles to off when DVDD is absent.

## Level shifter did not flip at the low DVDD
- Seen: at ss, -40 C, the shifter did not flip with DVDD below 1.0 V against VIN = 3.6 V.
- Cause: the hv pull-downs, driven by only DVDD, were too weak against the cross-coupled PMOS.
- Fix: wider pull-downs and longer latch PMOS.

## Bias device sizes in metres
- Seen: the bias cell's devices came out a million times too large, and the operating point failed.
- Cause: a size written as an expression followed by a unit suffix, `w={2*k}u`, was read in metres.
- Fix: the cell gives each size as a plain number with its suffix.

## Soft-start ramp drifted over corners
- Seen: the ramp time spread beyond 85 us to 130 us over the corners.
- Cause: first, a copy of the bias current; then an lv mirror whose ratio moved with its drain voltages; then (VREF - Vgs)/R, whose Vgs moves with the corner.
- Fix: a small amplifier holds VREF across a 580 kOhm rppd resistor, and hv mirror units copy that current into C_ss. The ramp takes 105 us at tt, 126 us at the slow corner and 88 us at the fast one in the soft-start bench.

## dvdd unknown inside .control
- Seen: the wake bench's thresholds at half of DVDD read as zero.
- Cause: a netlist parameter is not a vector inside .control.
- Fix: `.csparam logic = {dvdd}`.

## A failed measure voided the run
- Seen: signoff rejected a whole wake run.
- Cause: a `meas ... when` that found no crossing on the 2% band was used by later lines.
- Fix: the band is a vector, `outside`, and the last time outside it is `vecmax(time*outside)`, which always has a value.

## vlnggen named its library ".so"
- Seen: d_cosim could not open the sequencer's library.
- Cause: vlnggen names its output after the first argument ending in .v; our sources end in .sv, so it wrote ".so", and it exits 0 even when Verilator fails.
- Fix: the Makefile moves ".so" to build/seq/touna_seq_cosim.so, and that move fails the rule when Verilator failed.

## False operating points at the slow corner
- Seen: at ss, -40 C the error bench gave -6% at 3 sigma, and four of the six loop runs started from outputs of 0.61 V to 1.16 V.
- Cause: Newton did not converge at those points, and ngspice fell back to its 10 us transient operating point. Rz and Cc settle in tens of microseconds, so the transient's end was taken as DC while Cc still held the wrong voltage (the Rz-Cc node sat 1.6 V away from EAO with no DC path between them).
- Fix: the DC and small-signal benches run that fallback for 2 ms, and each prints its output at the operating point, which a project row holds to the 2% band. The error bench then gave -0.87% at 3 sigma at the slow corner.

## Operating point stopped on analog and event-driven alternations
- Seen: at ss, -40 C the whole-circuit decks stopped before the transient with "Too many analog/event-driven solution alternations" at the BIAS_OK bridge.
- Cause: the power-down operating point is found there only by the transient fallback, and the bridges did not settle between passes.
- Fix: the whole-circuit decks set `noopalter`, keep the first analog solution, and let the transient settle the logic while PD is still high.

## Amplifier gain short at the top of its window, fast
- Seen: in the amplifier bench at ff, 3.6 V, 125 C, the gain with EAO at VIN - 0.9 V was 78.9 dB against at least 80 dB (CI run of the first cut, schematic).
- Cause: the PMOS mirror XM9/XM10 (w=4u l=4u) ran at a saturation voltage of 0.56 V with the fast bias, and the cascode bias put 0.69 V across it. That left XM8 0.21 V against its own 0.24 V, so XM8 was in triode and its output resistance was lost.
- Attempt 1: XM9/XM10 widened to w=12u l=4u, ng=3, which brings their saturation voltage to 0.35 V. The gain at fast rose to 88.5 dB and the row was met, but XM8 still had 36 mV less than its saturation voltage across it, because the cascode bias had not moved.
- Attempt 2: the cascode bias diode XCP widened from w=1u to w=1.5u, which moves about 0.15 V from XM10 to XM8. The gain at fast is 92.8 dB, with XM8 0.12 V and XM10 0.19 V above saturation; at slow XM10 keeps 0.09 V. This is the fix now in the cell.
- Attempt 3, not kept: XCN widened from w=1u to w=1.5u to lower the output folded node and widen the bottom of the window at fast (XM6 had 56 mV to spare at EAO = 0.8 V). It cost XM3AR its own margin (0.08 V to 0.14 V), and the gain at the top of the window at fast fell back to 87.8 dB, so XCN stays at w=1u.
- All figures are from `signoff sim signoff/touna.toml ota` at tt, slow and fast and from operating-point probes of the same deck run by hand, on the schematic. Noise moved by less than 2% (13.1 nV/rtHz white and 82.4 nV/rtHz at 1 kHz at tt).

## Amplifier bench read its in-band noise from the wrong analysis
- Seen: the amplifier note gave 48.5 uVrms of input noise from 10 Hz to 100 kHz at tt, about five times what the regulator's noise suggests.
- Cause: each .noise writes a spectrum plot and then a total plot. The bench ran 10 Hz to 10 MHz and then 10 Hz to 100 kHz, and read the total of noise2, which belongs to the first run.
- Fix: the bench names each vector with its plot (noise1 for the wide spectrum, noise2 and noise4 for the two totals). The in-band figure at tt is now 9.8 uVrms, and 50.9 uVrms is the 10 Hz to 10 MHz total.

## Drawn amplifier's bench stopped on its derived figures
- Seen: on the extracted netlist of the drawn amplifier, every run of the ota bench stopped with "no such device or model name n.x1.xna.nsg13_hv_pmos".
- Cause: signoff renumbers the devices of a drawn cell, and the bench read the operating point of named devices for its derived figures.
- Fix: the derivation moved to benches/ota_derived.sp, which no row uses and which runs on the schematic by hand (`signoff sim signoff/touna.toml ota_derived --schematic`). benches/ota.sp keeps the figures that it measures at the amplifier's nets, and runs on both netlists.

## pSD gaps at the corners of the substrate-tie ring
- Seen: signoff's drc found 10 pSD.b violations (pSD space at least 0.31 um) at the corners of the NMOS tie ring and where its inner strips meet it.
- Cause: each ptap1 draws its pSD 0.03 um beyond its Activ, and strips that meet 0.3 um apart left gaps of 0.24 um.
- Fix: the layout script draws one pSD box over each run of substrate ties.

## pSD over the new n-well ties
- Seen: signoff's drc found Cnt.g1 and Cnt.g2 violations at the n-well tie strips added between the groups of the top PMOS band.
- Cause: one pSD box covered the whole top row, and so the new ntap strips inside it.
- Fix: one pSD box for each group.

## Amplifier white noise above its budget when hot
- Seen: the amplifier bench, run by hand outside CI at the crossings of the corners, gave 16.6 nV/rtHz of white input noise at ss, 2.7 V, 125 C with wcs passives, 15.95 at ff, 3.6 V, 125 C with wcs passives, and 15.0 at tt, 125 C, against at most 15. The 1 kHz density was 100.3 nV/rtHz at ss, 125 C.
- Cause: the b devices carry 87% of the white noise and of the 1 kHz noise (ngspice's device breakdown at ss, 125 C). They run in weak inversion, where gm falls as 1/T, so the white density rises faster than kT when hot.
- Attempt 1, not kept: the tail alone raised from 8 to 10 units. The extra b current went into the diode M3b, which lowered the recycling gain K, and the white density at ss, 125 C fell only to 15.3 nV/rtHz.
- Attempt 2, not kept: a tail of 12 units (30 uA), with the DC path M3c widened to take the added b current so that M3b and K kept their values. The noise was met (13.7 nV/rtHz and 97.9 nV/rtHz at ss, 125 C, extracted), but each cascode branch is M3a's current less the a device's, and with M3c large the branch fell to 1.8 uA at slow against its 3.75 uA design value, too close to zero for a folded cascode.
- Attempt 3, not kept: the 30 uA tail with the mirrors scaled to 4:3 units (M3a 10 uA, M3b 7.5 uA, M3c 3.75 uA). The branches came back to 3.7 uA at slow, and white noise was met at 14.3 nV/rtHz, but the 1 kHz density at ss, 125 C was 99.8 nV/rtHz, 0.2% inside its limit.
- Fix: attempt 3 with the b devices widened from 120 um to 160 um, so the split is a:b = 1:4 and the pair has 100 um2 a side for flicker, and M3c at w=5u (next entry). On the extracted layout (`signoff run signoff/touna_ota.toml`) the white density is at most 13.5 nV/rtHz and the 1 kHz density at most 87.3 nV/rtHz, at -40 C, 27 C and 125 C at every corner, and the branch current is 2.5 uA at slow. The amplifier draws 46.8 uA at the tt bias unit, 9 uA more than before, and its drawn area grew from 6272 um2 to 8187 um2.
- The amplifier's rows now run at -40 C, 27 C and 125 C at every corner, which reaches the slow and hot crossing in CI.

## PSRR at fast fell to 51.8 dB with the 1:4 split
- Seen: with the 1:4 pair, 4:3 mirrors and M3c at w=3.6u, the PSRR bench gave 51.8 dB at fast (ff, 2.7 V, 125 C, 10 mA) against at least 50 dB, where the previous amplifier gave 58.9 dB; tt and slow stayed at 61 dB (`signoff sim signoff/touna.toml psrr`, extracted amplifier).
- Cause: the loop gain at 1 kHz was unchanged (67 dB at fast, from the loop bench run by hand with a 1 kHz measure), so the loss is ripple that the amplifier itself turns into a differential current. The PBIAS units on VIN (tail, shifter source, cascode bias source) carry the supply ripple through their output conductance, and the two sides of the folded cascode cancel it only in part. The residue moved with the split between M3b and M3c: with M3c at w=2.5u, 3.6u, 4.5u, 5u and 6u the PSRR at fast was 37.6, 51.8, 60.8, 62.7 and 63.5 dB on the schematic. Lengthening the PBIAS units instead moved it by a few dB either way, since their terms partly cancel.
- Fix: M3c at w=5u (6.25 uA), on the flat part of that curve. The PSRR bench gives 62.1 dB to 62.7 dB at the three corners. The cascode branches carry 3.9 uA at tt and 2.5 uA at slow.

## Soft-start ramp left its window when slow and hot
- Seen: at ss, 2.7 V, wcs and 125 C the soft-start bench gave 132.1 us against at most 130 us. Over the three corners at -40 C, 27 C and 125 C the ramp spread from 83.3 us to 132.1 us, a ratio of 1.59 against the window's 1.53 (`signoff sim signoff/touna.toml softstart --corner tt,slow,fast --at temp=-40,27,125 -j 3`).
- Cause: R and C alone take 1.21/0.81 = 1.49 of that ratio, which leaves 2.4% for everything else. Decks run by hand outside signoff, with probes in copies of the cell, split the ramp into parts. Most of the temperature drift was in the last two percent. XMPO, sourced from VREF, works in weak inversion, so its current falls as 1 - exp(-Vds/Vt) while SS nears VREF, and at 98% only about 10 mV is left across it. That tail grew with kT/q, from 5.2 us at -40 C to 9.8 us at 125 C at tt, while the linear part of the ramp moved by less than 1%. The corners drifted apart for two further reasons. The amplifier's tail current came from a long PMOS on VIN and spread from 0.3 uA to 1.2 uA, which moved the pair's offset with the supply. The NMOS copy drifted by 2.5% at PREF's low drain voltage.
- Fix: XMB is seven units of XMA, so SENSE sits n*Vt*ln(7) above VREF (56 mV at -40 C, 94 mV at 125 C). The ramp current then rises with temperature as fast as the tail slows it. The tail is a copy of the resistor current, with a start-up branch that XMK1 turns off. The mirrors are longer, and the VREF-side pair sits deeper in weak inversion on a 0.1 uA leg. rppd is 1275 um long, which centres the ramp. In the same signoff run the ramp takes 85.8 us to 128.9 us, a ratio of 1.503. That leaves about 0.85% at each end of the window, before mismatch.

## VREF dipped at RAMP_EN
- Seen: in the same run VREF fell by 30 mV (slow, 125 C) to 143 mV (fast, -40 C) for a few nanoseconds as RAMP_EN rose (vref_glitch_mv).
- Cause: the 40 um tail device was also the enable switch, so RAMP_ENB's full-swing edge reached its gate. Its channel pulled TAIL to -2 V, and XMA's gate capacitance carried the step to VREF behind the 10 kOhm source. A later trial switch that held PREF at VREF while off did the same through its own overlap and gave 20 mV to 55 mV.
- Fix: the tail's switches are small devices beside TAIL, the current source sits on the VIN side, and PREF is left free while off. The dip is now 0.2 mV to 0.6 mV in the same run.

## Ramp time moved with unrelated netlist edits
- Seen: in decks run by hand outside signoff, zero-volt probes or a 0.2% longer rppd moved the ramp at ss -40 C by up to 0.5 us, in either direction.
- Cause: while off, TOP and NDIODE floated at voltages set by leakage. The start of each ramp, and so the ramp time, depended on where the operating point left them.
- Fix: XMTOFF holds TOP at VIN and XMNOFF holds NDIODE at ground while RAMP_EN is low. The same 0.2% longer resistor now moves every corner by 0.15%.

## HANDOVER resistance doubled when hot
- Seen: in the signoff run above, 181 Ohm at ss -40 C and 2.7 V but 362 Ohm at 125 C.
- Cause: the NMOS switch loses mobility when hot. With its source at 0.6 V, it has only about 2.1 V of gate drive at 2.7 V.
- Fix: XMH is twice as wide (20 um, eight fingers), which gives 58 Ohm to 181 Ohm over the corners at -40 C and 125 C.

## Wider HANDOVER switch kicked SS
- Seen: after XMH was widened, `signoff sim signoff/touna.toml vinlate --corner tt` peaked at 25.6 mA of input current, against 20.2 mA in the CI run of the previous cell. The peak came at HANDOVER, not during the ramp. In hand-run soft-start decks, SS rose by 2.6 mV (tt) to 3.6 mV (fast) for about 0.3 us as the switch closed.
- Cause: as XMH turns on, its channel charge comes from SS and VREF. Doubling the width doubled that charge, and the amplifier answered the step in SS with a burst of output current.
- Fix: XMHD, a dummy of XMH with its source and drain on SS, is driven by HANDOVERB and gives the charge back as XMH takes it. In the hand-run decks the kick falls to about 1 mV, which is VREF's own recovery once the ramp's leg stops. The same vinlate command now peaks at 20.3 mA, and `signoff sim signoff/touna.toml wake --corner slow --at vdd=2.7 --at iload=0.01` peaks at 18.2 mA.

## Start-up gate went below ground
- Seen: in hand-run soft-start decks, KILL fell to -0.43 V at RAMP_EN with the first start-up branch. At 3.6 V that puts 4 V across the start-up PMOS's gate for about 0.1 us.
- Cause: the start-up device was the 40 um long PMOS itself, with KILL on its gate. When RAMP_EN closed the tail switch, T1 dropped by about 1 V, and the device's channel capacitance carried the drop to KILL. Once that was moved, XMK1, a full mirror unit, still coupled TOP's fall into KILL, which went to -0.39 V.
- Fix: a small switch on the VIN side (XMSU) now carries KILL, the long device (XMSL) has its gate on ground, and XMK1 is a small device. KILL now dips to -0.14 V (ss -40 C) to -0.18 V (fast -40 C), the remainder coming through XMKR's overlap as RAMP_ENB falls.

## Regulator's DC solve failed at tt after the soft-start rework
- Seen: in the CI run (`make test`) every DC and small-signal bench of the regulator at tt stopped with "Transient op failed, timestep too small", and the quiescent bench, which starts its transient from the failed solve, gave 303.8 uA against at most 150 uA. slow and fast converged.
- Cause: after HANDOVER the soft-start amplifier is idle, and its tail node T1 was left between the off tail copy, the off HANDOVER switch and the start-up branch. With that node floating, gmin and source stepping both failed in the whole regulator, though the soft-start alone converged. Removing the start-up device, or holding T1, TAIL or S1, each let the solve converge in hand-run decks.
- Fix: XMTHOLD holds the start-up node S1 at VIN while HANDOVER is high, on the VIN side of the cell, away from VREF. Holding T1 instead converged too, but the soft-start bench at tt and fast, -40 C, then stopped at the HANDOVER edge on 'timestep too small' at VREF (second CI run). The quiescent bench at tt then gives 119.7 uA, and the loop, PSRR and noise benches at tt converge (`signoff sim signoff/touna.toml iq psrr loop noise --corner tt`).

## Model bench took its output level from an unsettled operating point
- Seen: the first model bench read ERR_PCT and IQ_UA from the idle-current deck. At slow, 2.7 V and 10 mA it gave -1.19% and 280 uA (`signoff sim signoff/touna.toml model --corner slow --at vdd=2.7 --at iload=0.01`).
- Cause: Newton failed at that operating point, ngspice fell back to its short transient, and the deck's average from 20 us to 40 us still held the loop settling behind Rz and Cc.
- Fix: the model bench's own level deck lets the fallback run for 2 ms, as the loop bench does. The same command then gives -0.05% and 88.3 uA.

## Model's clock rose half a cycle late
- Seen: in the model's wake bench BIAS_EN rose at 6.0 us and RAMP_EN at 16.0 us; the transistor bench gives 6.5 us and 16.5 us.
- Cause: the bench's clock first rose at 1.0 us, not 0.5 us, so PD fell at 5 us exactly on a rising edge, a race whose winner depends on the simulator.
- Fix: the clock rises at 0.5 us and every microsecond after, as in the transistor benches. The model's wake-up at tt went from 116.0 us to 116.5 us, against 118.2 us on transistors.

## Model emptied the soft-start when the bias stopped
- Seen: in a scratch copy of the sequencer bench, a VIN dip of 0.3 us between two clock edges let HANDOVER close with SS below 98% of VREF.
- Cause: the first model cut discharged C_ss whenever the bias stopped. The sequencer never saw so short a loss, so it went on counting. In the circuit only the switch on RAMP_ENB discharges C_ss.
- Fix: in the model a loss of the bias pauses the ramp and C_ss keeps its charge. The sequencer bench now holds two such dips and passes.

## Model's load step had no dip
- Seen: in a scratch bench of the first model cut, outside CI with the tt parameters, a load step of 100 uA to 10 mA left VOUT where it was.
- Cause: the pass current took the load current directly and added only the charge that the crossover's time constant asked for, a feed-forward that the circuit does not have.
- Fix: the pass current is the error times gm = 2 pi f_c C_out, plus its integral from a decade below f_c, with f_c following the pass current. In the same scratch bench, with the phase margin's lag poles added later, the step now dips 1.2 mV and overshoots 10.1 mV on the way back, against 5.5 mV and 5.1 mV on transistors (`make plots`). The model still lacks the Rz–Cc doublet's slow tail.

## Circuit fault one does not move the model's wake-up past its row
- Seen: no slip that we tried moves the model's wake-up at 2.7 V and 10 mA past 200 us while the benches can still read it. Each attempt below other than the first is a patched copy run by hand with `signoff sim signoff/touna.toml model` (or `wake`) at one corner:
  - C_ss drawn twice as long (68 pF): 163.1 us, 164.9 us and 161.9 us in the model at tt, slow and fast, and 164.5 us, 166.0 us and 163.1 us on transistors, from 116.3 us and 118.2 us at tt (the CI run's fault softstart_capacitor_wake).
  - pass device drawn 4.5 um long instead of 0.45 um: its current at the buffer's full drive falls from 190.6 mA to 15.5 mA (tt) and 12.7 mA (slow), and the wake-up becomes 138.0 us and 196.8 us in the model, 150.5 us and 190.8 us on transistors.
  - Rz drawn ten times as long: the loop at 10 mA has -23 deg of phase margin and oscillates, with 103 mA peaks of input current, but the limit cycle stays inside the 2% band, and the wake-up is 118.4 us on transistors at tt.
  - BIAS_OK reference drawn 1 um long instead of 10 um: BIAS_OK never rises at tt, slow or fast, so nothing wakes up, the model bench stops at its bias deck, and signoff's faults check counts that as a crash rather than a catch.
- Cause: HANDOVER comes at a count, 150 cycles after RAMP_EN, and ties SS to VREF wherever the ramp has got to. The loop then follows in about 3 us, so the wake-up stays near 166 us however slow the ramp is. Only a pass device starved to within a few milliamps of the load, or a stall, takes it further, and a stall leaves no figure.
- Fix: none in the design, which this bound protects. The doubled capacitor and the BIAS_OK reference stay planted on model_wake as listed misses, and the doubled capacitor is planted a second time on the ramp row, which catches it. The model bench's pass deck now drives the pass device through the buffer, as the circuit does, since the attempt with the longer pass device showed that its current with the gate at ground (384 mA) was twice what the buffer can reach.

## Model's wake-up passed at a wrong output level
- Seen: in review, the model bench read 116.58 us with ERR_PCT = -5, the model settling at 1.140 V, and 116.48 us with ERR_PCT = -75 (0.300 V); both passed model_wake and model_wake_agreement. The transistor wake deck with the BIAS_OK reference fault printed t_wake_us = 225.94 around a final level of 30 nV.
- Cause: both benches drew their 2% band around the run's own final average, so an output that settled anywhere, even at nothing, counted as settled.
- Fix: the model bench and the wake, restart and late-VIN decks time to the last sample outside 2% of the final output or outside 1.176 V to 1.224 V, whichever is later; an output that never enters the band is outside at the run's last point, so its figure is the run's end less the enable time. The model's final output has its own row, model_final_level. In a scratch Icarus run of the model bench's own code with the tt parameters, ERR_PCT = -5 now gives 295.00 us at 1.1400 V and ERR_PCT = -75 gives 295.00 us at 0.3000 V, against 116.40 us at 1.1997 V for the block runs' -0.02.

## BIAS_OK that never rose stopped the model bench
- Seen: with the BIAS_OK reference drawn 1 um long, the bias deck's measure found no crossing and the model bench stopped, which signoff's faults check counts as a crash (review, and the earlier note on circuit fault one).
- Cause: the deck measured the crossing unconditionally, and the model had no way to withhold BIAS_OK.
- Fix: the bias deck prints bias_ok_rose, and where BIAS_OK never rose it prints the highest VIN of its run and the time from the enable to the end as its other figures. The model's parameter BIAS_OK_RISES withholds BIAS_OK, and the model bench lets the wake deck's sequencer-step measures fail, since a stalled wake-up never reaches them. On a patched copy, `signoff sim signoff/touna.toml model --corner tt --at vdd=2.7 --at iload=0.01` gives 295 us for the model and the transistors, and final outputs of 0 V and 30 nV, so model_wake and model_final_level miss.

## Sequencer bench ran the model on typed-in parameters
- Seen: in review, the model bench's block runs give C_SS_PF 67.9 pF with the doubled soft-start capacitor, and the sequencer bench fed with them fails 45 of 717 checks; as committed it ran the model's defaults, one CI run's tt figures, and printed 0 whatever the circuit did.
- Cause: the model had default parameters, and the logic bench ran no circuit.
- Fix: the model has no defaults. The logic bench runs the model bench's block decks at its corner through the same code and passes every parameter to the sequencer bench; logic_bench_corners holds it at tt, slow and fast. The bench's PD moments and short dips now follow RAMP_EN's planned edge rather than typed-in times from the release. `signoff sim signoff/touna.toml logic --corner tt` on a copy with the doubled capacitor gives 45 failures of 719, and the same on the clean worktree gives 0 at tt, slow and fast.

## Model's bias deck loaded the bias with other unit counts
- Seen: benches/model/bias.sp said it loaded PBIAS and NBIAS with one unit each but placed 16 PMOS units and 12 NMOS units (review).
- Cause: the loads were never counted from the cells.
- Fix: counted from cells/touna_ota.spice, touna_buffer.spice and touna_softstart.spice, PBIAS drives 22 PMOS units (the amplifier's tail 12, level shift 1 and cascode bias 1, the buffer's source 8) and NBIAS one NMOS unit (the amplifier's cascode bias); the soft-start uses neither. The deck now places those, with touna_core's wire loads of 60 fF and 40 fF. In the model bench at tt, 2.7 V, VIN_BIAS_OK_V went from 0.922 V to 0.913 V and T_BIAS_US from 0.0954 us to 0.0969 us.

## Circuit fault one caught on the model's ramp
- Seen: the doubled soft-start capacitor moved the model's wake-up only to 163.1 us at tt, under the 200 us row, because HANDOVER comes at a count (earlier note).
- Cause: no row read the model's own ramp.
- Fix: the model bench runs the model's soft-start alone beside the wake-up, RAMP_EN high and HANDOVER low as the transistor ramp deck does, and prints its time from 0 to 98% of VREF under model_ramp_time (85 us to 130 us). `signoff sim signoff/touna.toml model --corner tt --at vdd=2.7 --at iload=0.01` gives 104.9 us on the clean worktree and 206.1 us on a copy with the doubled capacitor, whose model wake-up stays at 163.1 us (164.6 us on transistors). The entry on model_wake stays as a listed miss.

## Gain margin below 10 dB at slow, 10 mA
- Seen: the new gain_margin row read 9.5 dB at slow, 10 mA and 100 mOhm, with the crossover at 2.46 MHz, and 10.0 dB with 10 mOhm (`signoff sim signoff/touna.toml loop --corner slow --at iload=1e-4,1e-3,1e-2 --at esr=0.01,0.1`). A hand run of the same six decks with the kit's mos_sf libraries (sf, -40 C, 2.7 V, wcs) gave 8.9 dB at 2.69 MHz.
- Cause: Rz was 300 kOhm of rhigh, which runs from 179 kOhm at fast to 436 kOhm at slow (its sheet spread and -2300 ppm/K). The 10 mA crossover followed it up to 1.48 MHz, near the poles at PG, at EAO and inside the amplifier, where the phase reaches -180 degrees at about 3.6 MHz.
- Tried, in hand runs of copies of the loop decks with touna_comp edited: rhigh at 200 kOhm and 180 kOhm put the slow 10 mA crossover at 1.00 and 0.90 MHz with 13.5 and 14.7 dB, but the phase margin at fast, 100 uA fell to 52.8 and 48.5 degrees, since the zero, with rhigh at its lowest, closed on the 100 uA crossover. Cc at 250 pF (0.067 mm² more) gave back only 62.9 and 58.6 degrees.
- Fix: Rz is 200 kOhm of rppd, which spreads from 184 kOhm to 218 kOhm, and Cc stays at 150 pF. The same command at the three corners gives the 10 mA crossover at 0.64 MHz to 0.74 MHz, a least gain margin of 16.5 dB (slow, 10 mA, 100 mOhm) and a least phase margin of 70.0 degrees (fast, 100 uA); the sf crossing gives 16.0 dB.

## Device noise totals read far too high
- Seen: with each source's output total kept (`noise v(vout) VIN dec 40 10 100k 1`), ngspice's own total for each device of the kit's OSDI models read about a thousand times its sources. In the noise bench at tt and 10 mA, run by hand, R1 of the divider read 5.27 mV against 4.69 uV of thermal and 2.10 uV of flicker noise.
- Cause: the device's total holds the input-referred integral of one of its sources (5.27 mV is exactly R1's thermal noise referred to VIN, which reaches VOUT about 60 dB down), as if ngspice's OSDI noise code indexed its integration buffer one column short. The sources themselves are right: their root sum of squares gives onoise_total within 1e-5. The deck can't sum them by name, since the rppd model names its sources with spaces ("body thermal noise") and the MOS model names two sources "flicker".
- Fix: the noise bench writes the integrated totals to an ASCII raw file in its run folder, and benches/noise_shares.py sums each share from the sources alone, leaving out each device's own total. It fails when a share has no source or no noise, and the row noise_share_sum holds the sum of every source to onoise_total.

## Soft-start ramp left its window with mismatch
- Seen: with 12 mismatch seeds the ramp spread from 119.5 us to 133.3 us at slow and from 81.7 us to 87.8 us at fast (design review). In decks run by hand outside signoff, mismatch on one group of devices at a time, 12 seeds at slow -40 C, the ramp's sigma was 1.97% from the NMOS copy XMNI/XMNO, 1.37% from the VREF-side copy XMPI/XMPO, 0.96% from the VIN-side copy XMD/XMC, 0.48% from the amplifier's load, 0.21% from its pair and 0.05% from rppd and C_ss.
- Cause: all three copies worked in weak inversion at 50 nA to 250 nA a unit, where 1 mV of threshold mismatch moves the current by about 3.5% at -40 C. R and C alone take a ratio of 1.494 of the window's 1.529, which leaves about 1.2% at each end for everything else. The last two copies sit below VREF, PREF at 0.19 V at ss -40 C, so they cannot be strongly inverted.
- Attempt 1: the same three copies, 1:1 where they could be, larger and longer (lv NMOS copy of two 800 um² devices, lv PMOS copy from VREF of two 800 um² devices, hv PMOS copy at l=40u), the amplifier's pair twice as large. In the same hand-run decks the sigma fell to 0.72% at slow -40 C, 0.46% at slow 125 C and 0.40% at fast 125 C, but the ramp moved to 141.1 us at slow -40 C and 79.8 us at fast 125 C: PREF's 23 pF of gate took about 10 us to settle behind the 0.2 uA leg, and the lv NMOS copy moved with the corner. Three of 12 seeds at fast -40 C stopped at the HANDOVER edge.
- Fix (attempt 2): one copy, on the VIN side and strongly inverted. XMR, one 2u/100u unit against five in XMD, drives C_ss from VIN through XMON. A comparator, XMP1 against XMP2 at 9:8, turns DONE low when SS is 2 mV to 5 mV below VREF, after 98% of the ramp; XMDUMP then takes the current and XMF closes the last millivolts through 260 kOhm. The amplifier's pair is four times larger at a ratio of 4, and its tail is a long PMOS from VIN, so the loop needs no start-up and KILL is gone. In hand-run decks the spread at slow -40 C is now 0.20% from XMD/XMR and 0.07% from the pair. `signoff sim signoff/touna.toml softstart --corner tt --samples 30` (and slow, fast), schematic, 30 samples at -40 C and 125 C with no run lost: tt 105.4 us to 106.7 us, slow 127.7 us to 128.9 us, fast 85.8 us to 87.1 us, sigma 0.22% to 0.23% everywhere. VREF now supplies only the finishing current, 0.005 uA to 0.024 uA.

## Soft-start operating point ended in NaN at ff -40 C
- Seen: in hand-run mismatch decks of the soft-start bench, the operating point at ff -40 C ended in NaN on 1 to 3 seeds in 30, with the previous cell as with the new one; which seed failed moved with any small edit to the cell or its options. With ideal sources in place of the level shifters, 0 of 90 failed.
- Cause: not found in one device. The level shifters' latches and the cell's idle tail nodes, held only by leakage, leave the Newton steps badly conditioned.
- Fix: the soft-start benches set rshunt=1e13, 10 TOhm from every node to ground, 0.4 pA at most. The same hand-run decks then gave 0 failures in 270 operating points over the three corners at -40 C and 125 C.

## Soft-start loop lost its margin with the larger pair
- Seen: with the pair four times larger and 0.15 pF at GATE, the softstart_loop bench gave 36.6 deg of phase margin and 22% overshoot at fast -40 C (schematic, hand-run).
- Cause: the larger XMB loads SENSE, the follower's pole there came down to a few MHz, and the tail from the long PMOS runs four times faster at fast -40 C than at slow. 0.6 pF at GATE gave 53 deg but slowed the start at slow more than at fast, which widened the ratio of the slow ramp to the fast one from 1.491 to 1.497. Degenerating the pair gave 73 deg but multiplied the load's mismatch: 0.32% of ramp sigma from XMLA/XMLB. A shorter load gave 51 deg and 0.3% of sigma.
- Fix: 265 kOhm of rppd in series with the 0.15 pF, whose zero answers the pole at SENSE. `signoff sim signoff/touna.toml softstart_loop --corner tt` (and slow, fast): 57.5 deg to 70.3 deg, overshoot at most 2.2%, loop gain at 10 Hz at least 51.0 dB, SENSE 41.3 mV to 67.6 mV above VREF.

## Soft-start gates kicked outside their rails after the rework
- Seen: in the reworked cell, hand-run at tt and fast: CO fell to -32 mV as its hold let go at RAMP_EN, DONE to -83 mV at HANDOVER, CD to -20 mV and GATE to -13 mV at fast 125 C, and the long tail device's drain, when it sat between two switches, to -19 V in the simulation.
- Cause: each hold that lets go, and each device that turns on with a floating drain, moves charge into a small node. At RAMP_EN the comparator and amplifier had not yet started to drive CO, CD and GATE; at HANDOVER, XMCOH pulled CO down so fast that XMS2 carried the edge into DONE.
- Fix: HOLD, a copy of RAMP_ENB that falls 0.1 us to 0.2 us later, lets go of GATE, CO and CD once they are driven; XMCOH is long; the tail switches are long and sit beside the tails, with the long devices on VIN. The lowest gate is now -3.7 mV (slow -40 C) and the highest 4.4 mV above VIN (slow 125 C) in `signoff sim signoff/touna.toml softstart --corner tt --at temp=-40,27,125 --samples 0` (and slow, fast). The row softstart_gate_low holds the lowest at -10 mV or above.

## Enable lines leave their rails at their own edges
- Seen: in the same runs RAMP_EN dips to -83 mV (slow -40 C) to -182 mV (fast 125 C) as it rises, HANDOVER to about -60 mV, and RAMP_ENB and HANDOVERB overshoot VIN by 10 mV to 20 mV (enable_min_mv, enable_over_vin_mv).
- Cause: inside touna_levelshift, INB falls and releases XMN2 before the weak latch PMOS XMP2 has turned on; the charge that XMN2's channel returns, and that XMP2's forming channel draws, lands on OUT while nothing holds it.
- Attempt 1: a dummy NMOS on OUT, gated by IN, to take back XMN2's charge (w = 1u, 2u, 4u; hand-run soft-start deck, fast 125 C, no mismatch): -140 mV, -108 mV, -72 mV. IN rises before INB falls, so the dummy's channel forms while XMN2 still holds OUT.
- Attempt 2: INB's pull-down XMIN made weak and long, so that INB falls over a few ns and XMN2 holds OUT while XMP2 turns on. At w=0.15u, l = 1u, 3u, 6u, 10u and 20u gave -34, -20, -16, -15 and -14 mV, with OUT rising 3 ns to 14 ns later.
- Attempt 3: a PMOS gate capacitor from OUT to VIN (2u x 2u, then 4u x 2u) on top of attempt 2 moved the dip by 1 mV to 2 mV only.
- Kept: XMIN at w=0.15u l=10u. `signoff sim signoff/touna.toml softstart --corner tt --at temp=-40` (and 125 C, slow, fast), schematic, no mismatch: -4.1 mV (slow -40 C) to -14.7 mV (fast 125 C), -10.4 mV at tt 125 C. The row enable_outputs_low holds -10 mV and stays listed as unmet with the fast 125 C figure.
- Later: the shifter gained driven outputs, for the operating point (below, "Error bench lost a mismatch sample to the shifters' weak latch"), and that also met the row.

## Soft-start bench stopped on 'timestep too small' at the enable edges
- Seen: 3 of 12 tt seeds stopped at the HANDOVER edge with the default step (design review). In hand-run decks of the reworked cell, 3 of 12 seeds at fast -40 C stopped there with the default step, and 2 of 30 stopped at RAMP_EN with a 5 ns maximum step while the finishing switch was a PMOS with its well on VREF.
- Cause: not pinned down. ngspice named VREF each time, the node behind 10 kOhm that the enable edges reach through the pairs' gates and, then, that well's junctions.
- Fix: a 5 ns maximum step in the bench, and the finishing switch an NMOS behind 260 kOhm. No run was lost in the signoff runs above (180 sampled and 9 nominal).
- Later: at 5 ns each run took about 26 s of CPU, and the 186 runs of the ramp rows with the planted doubled C_ss ran past signoff's hour in CI. A 50 ns maximum step gives the same ramp times within 0.05 us at slow 125 C, 3 s a run, and lost no run in `signoff sim signoff/touna.toml softstart --corner tt --at temp=-40` (and 125 C, slow, fast), 186 runs.

## Regulator's operating point unsolved after the new soft-start
- Seen: in CI, quiescent read 382 uA at tt, and 11 of 90 dcerr runs and one loop run of the planted buffer fault stopped on "Transient op failed, timestep too small". The operating point fell back to its transient, which left VOUT at 1.177 V and still charging the 1 uF.
- Cause: after HANDOVER, the tails of the soft-start's amplifier and comparator are held only by leakage; gmin stepping and source stepping then failed on the whole regulator. With the previous soft-start the same deck converged by gmin stepping.
- Fix: XMTG and XMCG ground both tails while HANDOVER is high, which holds both pairs off with no current. `signoff sim signoff/touna.toml iq --corner tt --at iload=1e-4`: 114.9 uA; dcerr with 30 samples at tt, slow and fast: no run lost.
- Seen again: with that fix, the model bench's wake deck at tt (with the slow INB of the level shifter) and the PSRR bench at slow in the next CI run still stopped on "Transient op failed". Which edit tips it changed from run to run, so the operating point was on an edge in every bench that solves the whole regulator.
- Fix: those benches set rshunt=1e13, 10 TOhm from every node to ground, as the soft-start benches already did. gmin stepping then converges on its own: the PSRR deck at slow in 3.7 s with 62.03 dB, the wake deck at tt with the figures of the run without it, and the loop and noise benches at slow with no transient fallback (`signoff sim signoff/touna.toml loop --corner slow`, and noise at tt: 18.81 uVrms, unchanged).

## Model bench's decks read a half-written include
- Seen: in a CI run, once the model bench ran its block decks side by side, one deck at tt stopped on "unknown subckt: touna_core", and the sequencer bench, which runs the same decks, lost its figures at tt and fast.
- Cause: every deck wrote its own copy of touna_core.spice into the run's folder, and one deck read the copy while another was rewriting it.
- Fix: the bench writes every deck, and with them the shared copies, before it starts any ngspice. `signoff sim signoff/touna.toml logic --corner fast`: 0 failures; the model bench at fast gives the CI run's figures.


## Regulator's operating point missed by Newton at ff, -40 C
- Seen: `signoff sim signoff/touna.toml noise --corner fast --at temp=-40 --at vdd=2.7 --at iload=0.01` printed no operating point. Dynamic and true gmin stepping and source stepping failed, the 2 ms transient fallback stopped on "timestep too small" with NaN on every node, and the noise analysis then solved its own operating point and printed 16.08 uVrms. `signoff sim signoff/touna.toml softstart_loop --corner tt,slow,fast` fell back to the transient at tt and slow, -40 C, and at fast, 125 C. At tt, -40 C, the explicit operating point and the second AC run came from the fallback and the first AC run from gmin stepping, so Tian's two injections could be taken at two operating points.
- Cause: gmin stepping puts a conductance of up to 10 mS from every node to ground, the devices' internal gate nodes included. A level shifter holds its output high only through its 0.3u/2u latch PMOS, so with about 1.4 uS of gmin the three enables sat between 1.1 V and 2.1 V of 2.7 V, PG stayed above the level that passes 10 mA, and VOUT rose from -2.7 V at 1.44 uS to -0.95 V at 1.397 uS, where the steps stalled. The kit's devices have no voltage limiting, and Newton ran out of its 50 iterations a step there. In the soft-start loop bench, whose amplifier nodes carry tens of nanoamperes, gmin stepping stalled near 40 nS at slow, -40 C.
- Tried: operating-point decks cut from that run's deck (extracted amplifier, the other leaves schematic), run by hand at 120 random points of corner (tt, slow, fast, ss with bcs, ff with wcs, sf, fs), temperature (-40 C to 125 C), supply (2.7 V to 3.6 V), load (100 uA to 10 mA) and mismatch seed (none, or one of 30). Nodesets on the shifters' OUT and OUTB at {vdd} and 0 missed 3 points, on NBIAS and PBIAS 4, on both 5, against 1 without nodesets: a nodeset seeds only the first iteration, and gmin stepping then starts afresh at 1 mS. A load that cannot pull VOUT below ground, in place of the ideal current sink, moved the stall to the load's turn-on.
- Diagnosis: at the 31 points that any variant of these hand runs missed, the enables as ideal sources, or the latch PMOS XMP2 at w=2u l=0.45u, solved all 31 with the default limits. Neither is a fix in the benches: the first is an ideal source between the blocks, and the second works against the pull-down that must flip the latch at the low DVDD.
- Fix: the noise, PSRR, loop, error, quiescent and soft-start loop benches give gmin stepping 400 Newton iterations a step and steps of 3 (itl2 and gminfactor, from 50 and 10), and turn off ngspice's default transient fallback (`optran 1 1 1 0 0 0`), so that a missed operating point stops the run and fails its rows rather than passing on a transient's end. `signoff sim signoff/touna.toml noise psrr loop dcerr iq softstart_loop --corner tt,slow,fast -j 3` (123 runs, the error bench's 90 mismatch samples included) solved every operating point by gmin stepping, with the figures of the earlier runs above (18.81 uVrms at tt, 62.03 dB at slow, least gain margin 16.5 dB, least phase margin 70.0 deg, 114.9 uA at tt), and `make crossings` (168 runs, doc/crossings.md) solved all but four by gmin stepping and those by source stepping.
- Also tried: 400 iterations for the operating point and for each step (itl1 and itl2) with steps of 10 missed fewer of the hand-run points (none of the 150 random points of which the defaults missed 13, and 3 of another 300, against 5 and 4 with the settings kept), but in the same confirm command it lost the error bench's slow sample 23 and took 1835 s of CPU against 1509 s. itl2 alone at 400 missed the soft-start loop bench's point at slow, -40 C.
- Left: which points a setting solves moves with any edit of the circuit or the options, and about 2% of the hand-run random points are still missed. The shifters' weak outputs remain the root; a latch that drives its output harder would make the solve robust.
- Later: the long mismatch run lost one sample to the same cause, and the shifters now drive their lines from inverters on VIN ("Error bench lost a mismatch sample to the shifters' weak latch"). `make crossings` then solved all 432 operating points by dynamic gmin stepping, with no source stepping.

## Soft-start bench's operating point with the amplifier as its load
- Seen: with the stand-in PMOS on SS replaced by touna_ota (INN on SS, biased by touna_bias, touna_comp on EAO) and INP tied straight to SS, the soft-start bench's operating point at tt, -40 C missed both gmin and source stepping and fell back to a transient, and the ramp was 0.46 us longer, because SS also charged INP's gates.
- Cause: in the regulator the loop holds INP at SS and supplies INP's charge from the divider; tied to SS in the bench, INP's pair half became part of SS's load and the open amplifier's two inputs formed one node.
- Fix: a voltage-controlled source in the bench makes INP follow SS, so SS carries INN alone, as in the regulator. With EAO forced to either rail the ramp moved by less than 1 ns. `signoff sim signoff/touna.toml softstart --corner tt,slow,fast -j 3` (186 runs, none lost): ramp 105.3 us to 106.5 us at tt, 127.4 us to 128.6 us at slow, 85.64 us to 86.85 us at fast; each run takes about 3.5 times the CPU of the stand-in's, mostly in the extracted amplifier.

## Error bench lost a mismatch sample to the shifters' weak latch
- Seen: in `make mismatch` on commit 54cea49, slow sample 94 of 200 gave no figures: dynamic and true gmin stepping and source stepping all failed, and with no transient fallback the run stopped. At the last step of source stepping, VIN at 1.85 V, RAMP_EN_H sat at 15 mV with its complement at 0.89 V. The other 599 runs solved by gmin stepping.
- Cause: the one found before ("Regulator's operating point missed by Newton at ff, -40 C"): each enable line was held high only by its latch's 0.3u/2u PMOS, so under gmin the lines sagged to mid-rail.
- Fix: each shifter's latch now drives its two lines through an inverter on VIN (2u PMOS, 1u NMOS, l = 0.45u), so the lines are held by devices with about thirty times the latch PMOS's W/L, and the latch nodes stay inside the cell. On its own that made the lines dip further below ground as they rose, -33 mV at fast 125 C, because LB's fast fall kicks OUT through the drivers' gate-drain capacitance; the hand-run soft-start bench at fast 125 C, no mismatch, gave:

| change | RAMP_EN and HANDOVER, lowest | DONE or CO, lowest |
|---|---|---|
| drivers only | -33.3 mV | -10.2 mV (DONE) |
| drivers at l = 2u, pull-downs 1u | -121 mV to -156 mV | -6.0 mV |
| pull-downs 1u x 1 | -10.1 mV | -10.3 mV |
| PMOS gate capacitors 8u x 4u from each line to VIN, pull-downs 1u | -4.8 mV | -9.0 mV (DONE, -9.6 mV at fast -40 C) |
| and XMCOH at l = 10u | -4.8 mV | -7.9 mV (CO) |
| and XMCOH at l = 7u | -4.8 mV | -6.4 mV (CO) |
| and pull-downs 2u x 2 | -6.3 mV (-7.3 mV at fast -40 C) | -6.5 mV (CO) |
| and pull-downs 4u x 4, as before (kept) | -8.1 mV (-9.3 mV at fast -40 C) | -6.5 mV (CO) |

- The pull-downs stay at 4u x 4. At 2u x 2, `signoff sim signoff/touna.toml softstart_loop --corner tt,slow,fast --at temp=-40,125` found no operating point at slow -40 C, slow 125 C and fast -40 C, and the model bench's bias deck none at slow: in source stepping, with DVDD scaled down, the pull-down no longer flips the latch, and gmin stepping failed as well. A latch PMOS of l = 4u with 2u x 2 failed at tt and slow -40 C. With 4u x 4 all six soft-start loop points and the model bench at slow solved, with the margins of before (57.5 deg to 70.3 deg). The long drivers failed because a conducting channel of 2u adds half its gate capacitance to the drain.
- The soft-start bench then lost one run of 180 (tt -40 C sample 9, with pull-downs of 2u x 2) on a failed transient operating point; 36 of its 186 runs had fallen back to the transient. With gmin stepping given 400 iterations a step and steps of 3, as in the regulator benches, and no fallback, 12 of 186 runs found no operating point; with the fallback kept, the kept shifter lost slow -40 C sample 23, with 11 runs in the fallback.
- Grounding the soft-start's idle amplifier and comparator tails, and the nodes between their series switches, while RAMP_ENB is high (four NMOS) let those 11 solve by gmin stepping, run by hand, but the next full run, its draws moved, again put 11 in the fallback and lost tt -40 C sample 8, and in CI the four devices made the soft-start loop bench's operating point fail at slow -40 C and 125 C. They were taken out.
- Kept: the soft-start bench powers its supplies and VREF up from 0 V over 1 us under uic and solves no operating point; the ramp still starts at 5 us. Hand-run, every lost and fallback deck ran, and the nominal ramps moved by 5 ns at most. In the CI run on commit b9689b8 the 186 runs of the soft-start bench all ran and every row was met: ramp 105.4 us to 106.5 us at tt, 127.5 us to 128.6 us at slow and 85.8 us to 86.9 us at fast; SS is at most 0.46 mV above VREF before HANDOVER; the lowest enable line is -9.3 mV (fast -40 C) and the lowest gate -6.5 mV (fast 125 C).

## HANDOVER's faster edge lifts SS
- Seen: in both CI runs with the driven shifters, with and without the idle-tail grounds, the input current at fast, 10 mA, 2.7 V peaked at 29.3 mA 0.15 us after HANDOVER, against 24.4 mA before. A hand-run copy of that wake deck showed VREF and SS rising 3.5 mV at HANDOVER and decaying over about 1 us, EAO falling 0.25 V and VOUT rising 2.5 mV. The soft-start bench at fast 125 C shows SS 3.35 mV above VREF after HANDOVER, where the earlier shifter gave none.
- Cause, as far as the variants below show: HANDOVER now rises within about a nanosecond from LB's fall, while HANDOVERB falls only after LT has risen through the weak latch PMOS, so XMH closes well before its dummy XMHD opens, and the dummy's charge no longer cancels XMH's.
- Tried, in the soft-start bench at fast 125 C: HANDOVERB driven from HANDOVER, +1.8 mV; HANDOVER driven from HANDOVERB, so that the dummy opens first, +1.4 mV, and with HANDOVER's pull-up at 0.3u/1u, none, but a line held that weakly is what the drivers were added to end. With HANDOVER driven from HANDOVERB, the soft-start loop bench's operating point failed at tt and slow -40 C, and gminfactor 10 solved tt only.
- Left: the kept cell, with the inrush row met (29.3 mA at fast in the CI run, against 30 mA). The wake bench's VOUT step at HANDOVER, read after the edge has settled, does not show the 2.5 mV excursion; no row reads it.

## Soft-start bench read its thresholds at 0 V after the power-up change
- Seen: reading the change again, the bench still took RAMP_EN's and DONEB's thresholds from the first sample of DVDD and VIN, which the power-up from 0 V had made 0 V. In the CI run on commit b9689b8 RAMP_EN was timed at 5.000 us instead of 5.0015 us, and the stop point was read where DONEB first rose above 0 V, which put SS's stop 8.2 mV below to 0.2 mV above VREF.
- Cause: `v(dvdd)[0]` and `v(vin)[0]` were the supplies' values while they were constant.
- Fix: both thresholds take the supply's last sample. `signoff sim signoff/touna.toml softstart --corner tt,slow,fast -j 8`: every row met with the figures of the CI run to 0.1 us and 0.01 mV (ramp 105.4 us to 106.5 us at tt, 127.5 us to 128.6 us at slow, 85.8 us to 86.9 us at fast; SS at most 0.46 mV above VREF before HANDOVER), and the stop point 6.6 mV below to 0.4 mV above VREF, four of the 30 samples at slow, -40 C above it.


## Lockout's trip 23 mV above VREF
- Seen: the first touna_uvlo rose at 2.647 V at tt in its block bench (`signoff sim signoff/touna.toml uvlo --corner tt`), against a ratio that puts the trip at 2.55 V.
- Cause: the fixed sink that makes a starved comparator read as lockout was 17% of the tail, and the 8u/4u pair sat in moderate inversion (gm/I about 14 /V), so the sink took about 23 mV of the pair's input to overcome.
- Fix: the sink is about 5% of the tail and the pair 32u/4u (gm/I about 20 /V). The trip moved to 2.565 V at tt; with 30 samples at every corner and at -40 C and 125 C it is 2.549 V to 2.609 V.

## Lockout's mismatch runs stopped at the enable edge
- Seen: 3 of the lockout block bench's 180 mismatch runs stopped on "timestep too small" at the enable edge or at a trip. A tighter trtol or a shorter time step only moved the failures to other samples.
- Cause: nodes left floating in power-down. The divider, cut at the bottom, floated at VIN, and so did the hysteresis switch's gate; the bench's second lockout, whose bias pins are cut to read the divider's current alone, hung its floating pair on the shared VREF through its gate capacitance.
- Fix: the divider is cut at the top, so it rests at ground in power-down; a small PMOS on EN holds the hysteresis gate at VIN; the second lockout's VREF pin is tied to its own VIN. All 180 runs then finished with the default tolerances.

## Noise shares lost the divider after its split
- Seen: with R1 and R2 each split in two for the power-good tap, the noise bench's post step stopped on "no noise source under xdut.xpass.xr1, xdut.xpass.xr2", so the noise rows were not measured.
- Cause: benches/noise_shares.py summed the divider's share from the instance names of the whole resistors.
- Fix: it sums the four pieces, xr1a, xr1b, xr2a and xr2b. The noise at tt is 18.81 uVrms, as before the split, with the divider's share 7.29 uVrms (`signoff sim signoff/touna.toml noise --corner tt`).

## Planted BIAS_OK fault stopped applying after the reference check
- Seen: `git apply --check` refused tests/faults/bias_ok_reference_short.patch once touna_bias held the reference check: the patch's context still showed the current check's sink going to ground.
- Cause: the sink now goes through the reference check's switch, which changed the context lines around the reference PMOS.
- Fix: the patch was made again from the new cell with the same one-line change, and every patch in tests/faults/ is checked with `git apply --check` after a cell changes.

## Power-good's fixed pull-down did not follow the tail
- Seen: in the power-good block bench the falling threshold sat at 95.1% of 1.2 V at tt, 125 C, against 92.7% at -40 C.
- Cause: the fixed pull-down that makes a starved comparator read not good was a 0.3u/15u NMOS copy of NBIAS, which drew 0.10 of the PBIAS tail at -40 C and 0.17 at 125 C.
- Fix: the pull-down is one tail-shaped PBIAS finger through an 8:1 NMOS mirror, 1/32 of the tail at every corner. With 30 samples at every corner and at -40 C and 125 C the falling threshold is 91.99% to 93.17%.

## Power-good comparator over its current and hysteresis
- Seen: the first cut, with half a bias unit as its tail and a 0.15u/10u DVDD pull-up, drew 2.66 uA at fast, 125 C, the pull-up alone 1.06 uA at fast, -40 C; two switched mirror fingers of six gave 3.4% of hysteresis at tt, and an 8u/2u pair put the falling threshold near 91.6% at fast, 125 C with a sigma of about 0.45%.
- Cause: the pair sat in moderate inversion, above the n Vt ln(ratio) estimate of the hysteresis, and its small area set the offset.
- Fix: a quarter-unit tail and a 30 um pull-up (1.44 uA at most), a hysteresis ratio of 2/11 (1.29% to 2.53% over corners and samples), and a 16u/4u pair with a 10/11 mirror (sigma about 0.25%).

## Level shifter stalled the solver when BIAS_EN fell in mismatch runs
- Seen: in the power-good block bench, a BIAS_EN fall stopped ngspice with "timestep too small" at the shifter's latch node in 1 of 8 samples at ss, -40 C with a 3 ns pin edge, and in 6 of 30 with a 1 us edge; a 2 ns maximum step did not help.
- Cause: not found. The stall is in the shifter's latch as it flips, in mismatch samples only.
- Fix: none in the shifter. The bench takes its power-down figures in its first 2 us, before BIAS_EN rises. No bench of the configuration powers down with mismatch; one that does will meet the stall.

## Lockout and reference check benches stopped at their trips when shortened
- Seen: the first CI run with the new blocks, on commit 34c9c30, lost 9 of the lockout bench's 180 mismatch runs and 1 of the reference check bench's to "timestep too small ... trouble with node vref", all at -40 C and each at a trip, after both benches had been made to sweep twice as fast. The lockout bench's earlier form had lost none of 180; a DC sweep in its place hopped between the two stable states at some points (2.44 V on a falling sweep at tt, -40 C), so it could not stand in.
- Cause: the lockout's trip is regenerative through its hysteresis switch, whose gate node LOCK held only a few femtofarads, and the solver failed to follow the edge on some samples; which samples failed moved with any change of tolerance or step, so the edge itself was the trouble. The reference check's trip has no hysteresis, and its failure at the faster sweep did not recur at the original 10 mV/us.
- Fix: 55 fF of cap_cmim on LOCK, so that the hysteresis switch closes over a few hundred nanoseconds, and trtol=1 in the lockout bench; the reference check bench went back to 10 mV/us. `signoff sim signoff/touna.toml uvlo --corner tt,slow,fast --samples 30` then finished all 186 runs (rising threshold 2.552 V to 2.611 V), and the reference check bench all 186 at 10 mV/us.

## CI over its 30 minutes
- Seen: with the lockout, the reference check and power-good, `.ci/run` in a fresh clone took 41.9 minutes on commit 34c9c30 (rows 27.6 min, faults 14.1 min, 16412 CPU-s), against 23.4 minutes before them.
- Cause: four whole-circuit transients were added (the slow VIN ramp and the brown-out at every corner, late VREF at tt), each run of the whole circuit carries the two new comparators and the 35-unit divider, the new blocks' mismatch runs came to 558, and the model bench, which three planted faults rerun at every corner, runs the transistors' wake-up.
- Attempt 1, commit 34c9c30: the reference check, lockout and power-good benches sweep only near their thresholds, from 40 s, 10 s and 6 s a run to 6 s, 3 s and 2 s. 41.9 minutes.
- Attempt 2, commit 42fdec4: the new blocks' 30-sample rows run at each corner's own temperature, with rows at -40 C and 125 C without mismatch beside them; the model bench stops its transistor wake-up at 220 us; the whole-circuit rows come first among the project's, so that those runs start early. 36.6 minutes (rows 27.2 min, faults 8.8 min, 15464 CPU-s).
- Attempt 3, not kept: a 50 ns maximum step in place of 20 ns on the wake bench took 7% off its runs at tt and fast (436 s to 406 s of CPU) with the figures within 0.03 us; DC sweeps in place of the lockout bench's slow ramps hopped between the two stable states, so they could not stand in.
- Left: the rows' whole-circuit runs need about 7000 CPU-s and the soft-start's 186 mismatch runs about 2900, which fill 8 cores for about 22 minutes before the planted faults. The item stands in signoff/pending.

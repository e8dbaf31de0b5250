# touna_ota: error amplifier

touna_ota is the regulator's error amplifier: a modified recycling folded cascode (MRFC) OTA of sg13_hv devices with a single-ended output, after "Modified recycling folded cascode OTA with enhancement in transconductance and output impedance" (Venishetty and Sundaram, 2019). We keep the paper's split input pair and split recycling mirrors, and move its positive feedback so that the output cascodes stay saturated from EAO = 0.8 V to VIN - 0.9 V.

## Ports

| pin | kind | note |
|---|---|---|
| VIN | supply | 2.7 V to 3.6 V |
| GND | ground | |
| INP | input | feedback (FB, about 0.6 V); raising INP raises EAO |
| INN | input | reference (soft-start node, 0 V to 0.6 V) |
| EAO | output | gate of the PMOS follower and Rz-Cc to VIN |
| PBIAS | bias | gate of the PMOS unit (w=2u l=2u, 2.5 uA) per the bias contract |
| NBIAS | bias | gate of the NMOS unit (w=1u l=2u, 2.5 uA) per the bias contract |

## Design

- Tail: 12 PMOS units, 30 uA. The pair's bulk is at VIN. With the bulk at the tail, the folded nodes followed the tail up at 0 V common mode, where the soft-start begins, and the positive feedback then held EAO at VIN (Design failures, "Error amplifier latched high at wake-up"). The body effect costs some gm and lifts the tail to about 1.3 V at 0 V common mode.
- Input pair split a:b = 1:4 on each side (x = 0.2 in the paper's notation): the a devices carry 3 uA, the b devices 12 uA. The b devices set the white noise, and the tail is sized for them when hot (Design failures, "Amplifier white noise above its budget when hot").
- Recycling mirrors: on each side an NMOS diode M3b (5.75 uA) mirrors into M3a (7.7 uA), K = 4/3. The DC path M3c (6.25 uA) sits on the same node with its gate on a separate bias, so the b device's signal current all goes into the diode and DC and AC take separate paths. M3a and M3b are 4 and 3 units of 6u/6u.
- Crossing: the output-side folded node A_R takes INN's a device and its mirror is fed by INP's b device; the diode side is the mirror image. Raising INP lowers the current in M6 and raises it in M5, and the PMOS cascode mirror M9/M10, M7/M8 turns that into current into EAO.
- Branch currents: M3a less the a device, 4.7 uA in each cascode branch at the tt unit (3.9 uA at tt, 2.5 uA at slow and 6.5 uA at fast, as the bias moves). M3c is sized for supply rejection as well (Design failures, "PSRR at fast fell to 51.8 dB with the 1:4 split").
- Cascode biases: M6's gate from a PBIAS unit into a long NMOS diode (A_R near 0.5 V); M7/M8's gate from an NBIAS unit out of a PMOS diode, XCP, that leaves M9/M10 0.1 V to 0.2 V above their saturation voltage.
- Positive feedback: a PMOS source follower (gate on A_R, bulk at VIN, one PBIAS unit) shifts the output folded node up by about 1 V and drives the gate of M5, the NMOS cascode of the diode-side branch. Its drain current feeds the diode XDC that biases both M3c (2.5 times XDC), so the shifter costs no extra current.
- Supply current: 30 + 2 x 4.7 + 3 x 2.5 = 46.8 uA at the tt unit of 2.5 uA.

### Why the feedback goes to M5

In the paper's Figure 3 the PMOS output cascode gates sit on the folded nodes, near ground, and EAO saturates only below about 1 V. With a single-ended output a gate that follows its own folded node lowers the output resistance instead of raising it. The loop that helps goes through the mirror. When EAO rises by v, A_R rises by about v/(gm6 ro6). The shifter and M5 copy that rise to A_L with gain k = kf k5, where kf = gm/(gm + gmb + gds) of the shifter and k5 the same for M5. The extra current in the diode-side branch is then mirrored into EAO in the direction of v. The signal stays on ground-referred nodes, so the shift does not have to track VIN, and EAO's window is set only by M6 and M8.

The shifter's bulk is at VIN, so the body effect (gmb/gm near 0.3) holds kf at 0.74 to 0.76. The shifter's gate-source voltage, about 1.2 V with body effect, is cancelled by M5's high gate-source voltage (w=2u l=4u). The remaining difference between A_L and A_R costs 0.1 mV to 0.3 mV of systematic offset through the output resistance of M3a and the a device.

## Derivation

### Transconductance (adapting Eq. 7)

The paper's Eq. 4 to Eq. 7 hold with the output branch current as a free parameter. Let IB be half the tail (15 uA), x the a fraction, and β the branch current over IB. M3a then carries (x + β)IB, M3b carries yIB and M3c zIB, with y + z = 1 - x. M3c's gate is not on the signal node, so the diode alone takes the b current and K = gm3a/gm3b = (x + β)/y. With u = 0 (the top PMOS form the single-ended mirror, not a second recycled path), Eq. 7 becomes

    Gm_eff = gm1a [1 + (1 - x)(x + β)/(x y)]  =  gm_a + K gm_b

With x = 0.2, y = 0.38, z = 0.42 and β = 0.31: K = 4/3 and Gm_eff = 6.3 gm_a at equal current density. The bench derives 410 uS at tt from the operating point and measures 386 uS. The paper's ratios (x = 0.5, y = z = 0.25, β = 1) would give K = 6. We spend the recycling on separate DC and AC paths and on noise rather than on Gm, because the compensation sets the 10 mA crossover from Gm_eff times Rz: with 337 uS to 449 uS and Rz = 200 kOhm it lies at 0.64 MHz to 0.74 MHz (section "Compensation").

### Output resistance (adapting Eq. 10)

With R_A = ro3a || ro1a at the output folded node:

    R_N = (gm6 + gmb6) ro6 R_A        R_P = (gm8 + gmb8) ro8 ro10
    Rout = 1 / [ (1 - k) / R_N + 1 / R_P ]

The loop through the shifter, M5 and the mirror cancels a fraction k of R_N's conductance. This plays the part of the positive-feedback factor in Eq. 9 and Eq. 10. The loop gain of this positive feedback is

    T = k R_P / (R_N + R_P)

It stays below k, and the bench derives 0.58 to 0.60 at the three corners, just under k, because R_P is far above R_N. A value of T near 1 would latch the folded nodes, so we keep k low with the shifter's body effect rather than a larger gain. At mid window Rout is 620 MOhm to 830 MOhm, so DC gain = Gm_eff Rout is about 109 dB.

### Noise (adapting Eq. 21 and Eq. 24)

Each device's drain noise reaches EAO with the same gain as its signal: 1 for the a devices, M3a, M9 and M10, and K for the b devices, M3b and M3c, which inject into the diode node. Referred to the input:

    S_white = 4kTγ [gm_a,L + gm_a,R + K² (gm_b + gm3b + gm3c)_L + K² (gm_b + gm3b + gm3c)_R + gm3a,L + gm3a,R + gm9 + gm10] / Gm_eff²

For K gm_b much larger than gm_a this is about 8kTγ/gm_b · (1 + (gm3b + gm3c)/gm_b): the pair noise is that of the b devices alone, the result of Eq. 21 with φ/ψ² replaced by our K. With γ = 0.7 it gives 10.0 nV/rtHz at tt against 10.7 measured. ngspice's device breakdown at ss, 125 C puts 87% of the white noise in the two b devices, which run in weak inversion. Their gm then falls as 1/T, so the density rises faster than kT when hot, and the b current is what holds it.

For flicker (Eq. 24) the same gains apply, and each term is weighted by 1/(WL) of the device. The b devices carry most of it too, so they are 160u/0.5u, which gives the pair 100 um² a side. In the first sizing the mirrors at l=3u carried 37% of the 1 kHz noise, which is why M3a and M3b are l=6u and M3c l=12u. Lengthening the pair to l=1u at the same area made both white and flicker noise worse, so l=0.5u stays.

### Offset (adapting Eq. 31)

With the kit's Pelgrom coefficients (7 mV um for hv NMOS, 4.5 mV um for hv PMOS), and each device weighted by its gain as above:

    σ²(Vos) = Σ_i (g_i gm_i A_VT,i)² / (W_i L_i) / Gm_eff²

The b devices dominate. The bench derives 2.0 mV at 3σ from the operating point, within the 4 mV budget. The derivation leaves out the kit's width and length draws, which do not shrink with area.

In the regulator, `make mismatch` (200 samples a corner, commit b9689b8, note "Mismatch and the output error") gives the extracted amplifier an offset sigma of 0.74 mV to 0.83 mV, 2.2 mV to 2.5 mV at 3σ, and its schematic 1.79 mV at tt: the schematic draws one width and one length for all the fingers of a device, the extracted layout one for each finger.

## Device sizes

| device | role | w / l / ng | current at the tt unit |
|---|---|---|---|
| XTAIL | tail | 24u / 2u / 12 | 30 uA |
| XPA, XNA | pair, a | 40u / 0.5u / 4 | 3 uA |
| XPB, XNB | pair, b | 160u / 0.5u / 16 | 12 uA |
| XM3AL, XM3AR | recycling mirror out (x + β) | 24u / 6u / 4 | 7.7 uA |
| XM3BL, XM3BR | recycling diode (y) | 18u / 6u / 3 | 5.75 uA |
| XM3CL, XM3CR | DC path (z) | 5u / 12u / 1 | 6.25 uA |
| XDC | DC path bias diode | 2u / 12u / 1 | 2.5 uA |
| XM5 | diode-side NMOS cascode | 2u / 4u / 1 | 4.7 uA |
| XM6 | output NMOS cascode | 20u / 2u / 2 | 4.7 uA |
| XM9, XM10 | PMOS mirror | 12u / 4u / 3 | 4.7 uA |
| XM7, XM8 | PMOS cascodes | 20u / 2u / 2 | 4.7 uA |
| XLSS | shifter source, 1 unit | 2u / 2u / 1 | 2.5 uA |
| XLS | level shifter | 8u / 1u / 1 | 2.5 uA |
| XCNS, XCN | NMOS cascode bias | 2u / 2u / 1; 1u / 6u / 1 | 2.5 uA |
| XCPS, XCP | PMOS cascode bias | 1u / 2u / 1; 1.5u / 4u / 1 | 2.5 uA |

## Compensation

touna_comp puts Rz in series with Cc from EAO to VIN. Below the Rz-Cc zero the amplifier's gain is Gm_eff/(2πf Cc), high for PSRR and accuracy; above it the gain is Gm_eff Rz, so the loop is single-pole from the output pole to the crossover. The 10 mA crossover is Gm_eff Rz A_buf gm_pass β / (2π C_out), and Rz is sized from it.

| device | value | reason |
|---|---|---|
| XRZ | rppd, w = 0.5 um, l = 394 um: 200 kOhm | 10 mA crossover at 0.64 MHz to 0.74 MHz; EAO pole at 9.2 MHz to 11.1 MHz with the 78 fF on EAO |
| XCC | cap_cmim, 316 um square: 150 pF | Rz-Cc zero at 4.4 kHz to 6.4 kHz, 2.5 to 5.1 times below the 100 uA crossover |

- Rz was 300 kOhm of rhigh. rhigh's sheet resistance spreads from 1020 to 1700 Ohm/sq over the corners and falls by 2300 ppm/K, so Rz ran from 179 kOhm (fast) to 436 kOhm (slow). The 10 mA crossover followed it from 0.62 MHz to 1.48 MHz, and at slow, 10 mA and 100 mOhm the gain margin was 9.5 dB (Design failures, "Gain margin below 10 dB at slow, 10 mA").
- rppd spreads from 184 kOhm (fast) to 218 kOhm (slow) for the same drawn size, so the crossovers now move with Gm_eff and the pass device alone. The 100 uA crossover lands at 16.0 kHz to 22.6 kHz, and the 10 mA one at 0.64 MHz to 0.74 MHz.
- A lower rhigh could not do both. At 200 kOhm the 10 mA crossover was 0.36 MHz to 1.0 MHz, and the zero at fast came so close to the 100 uA crossover that the phase margin there fell to 52.8 degrees; 250 pF of Cc (0.067 mm² more) gave it back only to 62.9 degrees.
- Rz carries no DC current, so its rppd flicker noise stays out; its thermal noise adds 0.43 uVrms at the output (noise shares below). It is 197 um² of poly against rhigh's 46 um²; Cc keeps its 0.0999 mm².
- At fast the zero sits 2.5 times below the 100 uA crossover (2.4 times before). A third would take Cc to 200 pF (365 um square, 33,400 um² more), which gives 74.6 degrees at fast, 100 uA, at about 2.5 dB less loop gain at 1 kHz. We keep 150 pF, since the margin there is 70.0 degrees.

The loop bench (benches/loop.sp) breaks the loop at FB by Tian's method. It prints the phase margin at the crossover and the gain margin, gm_db: minus the loop gain where its phase first falls through -180 degrees above the crossover. Below the Rz-Cc zero the phase comes near -180 degrees while the gain is still far above 0 dB, so the search starts at the crossover. If the phase never falls through -180 degrees up to the sweep's end at 100 MHz, the bench prints no gain margin and the row fails as not measured; we would rather extend the sweep than read a bound as a margin. A phase already past -180 degrees at the crossover reads 0 dB.

Figures from `signoff sim signoff/touna.toml loop --corner C --at iload=1e-4,1e-3,1e-2 --at esr=0.01,0.1`, extracted amplifier, other blocks from their schematics:

| figure | tt | slow | fast |
|---|---|---|---|
| crossover, 100 uA, 10 mOhm (kHz) | 20.1 | 22.6 | 16.0 |
| crossover, 1 mA, 10 mOhm (kHz) | 105 | 119 | 88 |
| crossover, 10 mA, 10 mOhm (MHz) | 0.71 | 0.74 | 0.64 |
| crossover, 10 mA, 100 mOhm (MHz) | 0.81 | 0.85 | 0.72 |
| phase margin, least of six (deg) | 78.1 (100 uA) | 82.8 (100 uA) | 70.0 (100 uA) |
| gain margin, least of six (dB) | 16.9 (10 mA, 100 mOhm) | 16.5 (10 mA, 100 mOhm) | 17.5 (10 mA, 100 mOhm) |
| frequency of -180 deg, 10 mA, 10 mOhm (MHz) | 4.87 | 4.22 | 5.54 |

Before, with 300 kOhm of rhigh, the same command gave a least phase margin of 75.3, 56.7 and 69.0 degrees and a least gain margin of 12.7, 9.5 and 17.9 dB.

- The crossing at sf, -40 C, 2.7 V with wcs passives is outside signoff's corners. We ran the six loop decks of the slow corner by hand in ngspice with the kit's mos_sf libraries for lv and hv in place of mos_ss: at 10 mA it gives 0.79 MHz, 81.1 degrees and 17.4 dB with 10 mOhm, and 0.91 MHz, 103.7 degrees and 16.0 dB with 100 mOhm; the least of the six are 81.1 degrees and 16.0 dB. With 300 kOhm of rhigh the same decks gave 2.69 MHz and 8.9 dB with 100 mOhm.
- The EAO pole was read in a copy of the 10 mA, 10 mOhm loop deck with the loop opened at SENSE by 1 GH and 1 F and a test current into EAO: the impedance falls 3 dB below Rz at 10.1 MHz (tt), 9.2 MHz (slow) and 11.1 MHz (fast), 78 fF in all. With rhigh it was 8.6 MHz at tt.
- PSRR at 1 kHz, 10 mA, 2.7 V (`signoff sim signoff/touna.toml psrr --corner C --at vdd=2.7 --at iload=0.01`): 62.5, 62.1 and 62.7 dB at tt, slow and fast, against 62.6, 62.1 and 62.7 dB in the last CI run with rhigh; the CI run with the benches' 10 TOhm shunts gives 62.5, 62.0 and 62.7 dB. Below the zero the loop gain is set by Cc, which did not change.
- Wake-up at 10 mA and 2.7 V (`signoff sim signoff/touna.toml wake --corner C --at vdd=2.7 --at iload=0.01`, whole circuit): 141.1 us at slow and 97.5 us at fast, input peak 18.2 and 23.0 mA, VOUT step at HANDOVER 2.5 and 2.3 mV.

## Results

The bench is benches/ota.sp. PBIAS and NBIAS come from touna_bias, enabled through touna_levelshift, so the bias spreads with the corner as it does in the regulator. EAO carries its next stage as in the regulator (benches/ota_fixture.inc): touna_comp to VIN, the follower touna_buffer with its PBIAS from the same bias cell and RAMP_EN high through its own level shifter, touna_pass on PG, and EAO's 15 fF of wire. These cells are not in signoff/touna_ota.toml's library, so signoff simulates them from their own schematics, which the fixture includes. They run from a supply of their own, so that the supply current is the amplifier's. VOUT is held at 1.2 V, which keeps the pass device in saturation: at tt it carries 15 mA at mid window, 147 mA with EAO at 0.8 V and nothing at VIN - 0.9 V, and only its gate capacitance reaches EAO through the follower. A DC servo (an ideal source with a large inductor to INN) holds EAO at the target, and INN is an AC ground above 1 uHz. The input source resistors are noiseless. The real load, whose Rz and follower make noise of their own, moves the white density by 0.2% against the earlier noiseless ideal load (10.715 against 10.691 nV/rtHz at tt, 27 C). A twin with its EAO held at the target gives the short-circuit Gm_eff. Gain is read at 1 mHz, below the Rout-Cc pole at a few Hz. The white density is read at 1 MHz, where it is flat; the 100 kHz value still carries flicker and is printed beside it. Each .noise writes a spectrum and then a total, and the bench reads each figure from the analysis that made it. Supply current comes from a 20 us transient.

The measured figures are from `signoff sim signoff/touna_ota.toml ota --corner C --at temp=-40,27,125` at each corner, on the extracted layout (capacitance only), with the fixture above. The corners are tt at 3.3 V and 27 C, slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives). The derived column is computed from the schematic's operating point by benches/ota_derived.sp (`signoff sim signoff/touna.toml ota_derived --schematic`), for tt / slow / fast. It reads named devices, so it cannot run on the extracted netlist.

| figure | derived | tt | slow | fast |
|---|---|---|---|---|
| Gm_eff (uS) | 410 / 355 / 485 | 386 | 337 | 449 |
| Rout at mid window (MOhm) | 912 / 1031 / 721 | 740 | 832 | 617 |
| gain at mid window (dB) | 111.5 / 111.3 / 110.9 | 109.1 | 109.0 | 108.9 |
| gain at EAO = 0.8 V (dB) | | 103.9 | 105.7 | 94.7 |
| gain at EAO = VIN - 0.9 V (dB) | | 101.6 | 110.1 | 96.3 |
| white noise, 1 MHz (nV/rtHz) | 10.0 / 9.5 / 10.6 | 10.7 | 10.2 | 11.4 |
| noise at 100 kHz (nV/rtHz) | | 11.8 | 11.1 | 12.7 |
| noise at 1 kHz (nV/rtHz) | | 72.0 | 64.6 | 82.0 |
| input noise 10 Hz to 100 kHz (uVrms) | | 8.5 | 7.7 | 9.6 |
| input noise 10 Hz to 10 MHz (uVrms) | | 41.9 | 41.2 | 43.1 |
| bias cell current (uA) | | 10.4 | 7.2 | 16.0 |
| supply current (uA) | 46.8 at the tt unit | 44.9 | 30.7 | 71.3 |
| systematic offset (mV) | | 0.38 | 0.28 | 0.14 |
| random offset, 3σ (mV) | 2.0 / 2.0 / 2.0 | | | |
| positive-feedback loop gain | 0.60 / 0.58 / 0.60 | | | |
| shifter gain kf | 0.755 / 0.738 / 0.761 | 0.755 | 0.738 | 0.761 |
| Gm_eff phase lag at 600 kHz (deg) | | 5.5 | 6.3 | 5.0 |

The amplifier's rows run at -40 C, 27 C and 125 C at each corner, which reaches the slow and hot crossing. Over those nine points, on the extracted layout:

| row | limit | worst | where |
|---|---|---|---|
| ota_gain_low | at least 80 dB | 94.7 dB | fast, 125 C |
| ota_gain_high | at least 80 dB | 91.4 dB | fast, -40 C |
| ota_noise_white | at most 15 nV/rtHz | 13.5 nV/rtHz | slow, 125 C |
| ota_noise_1k | at most 100 nV/rtHz | 87.3 nV/rtHz | slow, 125 C |

- Gain stays above 91 dB over the window at every point. At the top of the window the output devices keep 0.12 V (XM8) and 0.19 V (XM10) above saturation at fast, on operating-point probes of the schematic before the pair was resized (Design failures, "Amplifier gain short at the top of its window, fast").
- The derived Rout is 10% to 25% above the measured one. The derivation leaves out the output conductance of the diode-side folded node, which makes the real feedback gain smaller than k.
- The Gm_eff lag of 5.0 to 6.3 degrees at 600 kHz is what a single internal pole near 6 MHz would give. We expect the slowest node to be M3b's diode with the gates of M3a, but we have not checked it apart from the others.
- The real load lowers the 10 MHz input noise by about 6% against the ideal one (44.5 to 41.9 uVrms at tt); the figures to 100 kHz move by 0.6% or less. The ideal load's figures are from the same command with the earlier fixture, which loaded EAO with an ideal 300 kOhm and 150 pF to VIN and 0.2 pF to ground.
- The regulator's output noise is split by device in the section "Noise in the regulator" below.

## Noise in the regulator

The noise bench (benches/noise.sp) runs .noise from 10 Hz to 100 kHz at 10 mA and keeps each noise source's output total. benches/noise_shares.py sums the squares of the sources of each share; a share with no source, or with no noise, fails the bench. ngspice also gives each device a total of its own, but for the kit's OSDI models it holds an input-referred term and reads about a thousand times too high, so we sum the sources (Design failures, "Device noise totals read far too high"). The sum over every source in the circuit is checked against ngspice's onoise_total by the row noise_share_sum.

Figures from `signoff sim signoff/touna.toml noise --corner C --at iload=0.01`, extracted amplifier, other blocks from their schematics:

| share (uVrms) | tt | slow | fast | budget |
|---|---|---|---|---|
| amplifier, touna_ota | 15.50 | 13.98 | 17.54 | 30 |
| 10 kOhm reference source | 7.71 | 6.68 | 9.01 | 9.4 |
| divider, R1 and R2 | 7.28 | 6.69 | 8.03 | 8 |
| every source, root sum of squares | 18.81 | 16.91 | 21.32 | |
| bench total, onoise_total | 18.81 | 16.91 | 21.32 | at most 40 |

- The root sum of squares of every source and the bench total agree within 1e-5 at each corner.
- At tt each rppd of the divider gives 4.69 uVrms of thermal and 2.10 uVrms of flicker noise. 4kTR of 15 kOhm is 15.7 nV/rtHz at the output for each resistor, and R1 with Cff, at 177 kHz, leaves 4.75 uVrms of it in the band, so the kit's rppd does make noise in .noise.
- Every other block stays below 0.8 uVrms at tt: the soft-start 0.71, the bias 0.60, touna_comp 0.43 (Rz) and the follower 0.25 uVrms.
- The amplifier's share is less than twice its 8.5 uVrms of input noise because Cff's zero at 177 kHz lowers the noise gain from 2 towards 1; at 100 kHz it is already 1.81.
- At fast the divider's share is 8.03 uVrms against its budget line of 8 uVrms; the total keeps 19 uVrms to its limit.

## Open items

- The amplifier's own bench has no mismatch; its random offset is measured in the regulator by `make mismatch` (Offset, above).
- The power-down case (PBIAS = VIN, NBIAS = GND, EAO = VIN) is argued, not simulated in this bench. The power-down bench covers it in the regulator.
- The bench has no mismatch samples, so the rows above hold the nominal amplifier only.

## Layout

The drawn cell is layout/touna_ota.py, a KLayout script that places the kit's sg13_hv PCells (SG13_dev: pmosHV, nmosHV, ptap1, ntap1 and via_stack) one at a time and draws its own straight wires. `make gds` writes build/gds/touna_ota.gds, and `make layout-plot` draws doc/touna_ota_layout.png from it. The schematic, cells/touna_ota.spice, is the LVS reference and holds no estimated wire loads.

![touna_ota layout](touna_ota_layout.png)

### Floorplan

The cell is 128.2 um wide and 63.8 um high, wells included. From the bottom up:

| band | well | groups, left to right |
|---|---|---|
| 1 | substrate (GND) | recycling mirrors XM3AL, XM3BL, XM3AR, XM3BR: 17 units of 6u/6u |
| 2 | substrate (GND) | XCPS, XCN; DC path XM3CL, XDC, XM3CR; XM5, XM6 |
| 3, left | own n-well | PBIAS units: XLSS, XTAIL (12 fingers), XCNS |
| 3, right | own n-well | input pair: 20 units of 2 fingers, 10u/0.5u |
| 4 | one n-well | XCP, XLS; cascodes XM7, XM8; mirror XM9, XM10 |

- Each device's gate fingers are strapped in poly above the device and contacted to a Metal1 strip. Sources and drains drop through Via1 onto Metal2 tracks that run along the row, over the devices or just below them. Metal3 risers join the rows.
- The folded nodes al, ar, bl and br rise on four Metal3 risers side by side, between the DC path and XM5, from the mirrors past XM5 and XM6 to the input pair.
- A ptap ring surrounds both NMOS rows, with one strip between the rows and two between the groups of band 2. Each of the three n-wells has its own ntap ring to VIN, and band 4 has ntap strips between its groups.
- The pair's well reaches VIN only through its own ring, on the track that also feeds its dummies.

| port | layer | where |
|---|---|---|
| VIN | Metal1 | top tie ring |
| GND | Metal1 | bottom tie ring |
| INP, INN | Metal2 | right edge, band 3 |
| EAO | Metal2 | right edge, band 4 |
| PBIAS | Metal2 | left edge, band 3 |
| NBIAS | Metal2 | left edge, band 2 |

### Matching

- Input pair: XPA (2 units), XPB (8), XNA (2) and XNB (8) in one row, B D A B D C B D B D D B D B C D B A D B, with A for XPA, B for XPB, C for XNA and D for XNB. The row is its own mirror image, so every device's centroid lies at the row's centre, and there is a dummy at each end.
- Recycling mirrors: one row of single-finger units, dummy, BL BR AR AL AL AR BR, dummy, BL AL AR AR AL BL BR, dummy (A for M3a, B for M3b). The right half is the left half mirrored with L and R exchanged, and all four centroids sit on the centre dummy.
- DC path: XM3CL, XDC and XM3CR (5u, 2u and 5u at l=12u) in a group of their own, with a dummy at each end.
- PMOS mirror: 9 10 10 D 9 9 10 with a dummy at each end (4u/4u units, three a side), both centroids at the centre dummy.
- Cascodes: 7 8 8 7 with a dummy at each end (10u/2u units).
- PBIAS units: XLSS, XTAIL and XCNS in one row, with a dummy at each end.
- All units of a group have the same orientation. Dummies have gate, source and drain on their supply, and lvs drops them.
- INP and INN run side by side on Metal2 between three VIN shields, both from the pair's left end to the right edge, and every gate stub in the pair reaches the INN track. The extraction gives INP 48.9 fF and INN 49.2 fF.

### Results

All figures are from the CI run of `signoff run signoff/touna_ota.toml`, which ended SIGNOFF PASS. It runs the ota bench on Magic's extraction with capacitance only.

| check | result |
|---|---|
| drc | no violation in the kit's main and maximal KLayout decks, latch-up rules included |
| lvs | 24 devices and 7 ports match |
| pex | 470 fF of wiring capacitance, no resistance |
| spec | every amplifier row met at -40 C, 27 C and 125 C at each corner (table above) |
| faults | tests/faults/ota_well_on_tail.patch, the pair's well tied to the tail, caught by lvs |

The area, touna_ota.area_um2, is 8187 um², the cell's extent including its wells. The drc check does not run the density rules (only for cells with density = true) or the antenna rules.

The largest extracted loads in the CI run, each net's capacitance to ground and to other nets (a coupling capacitor counts on both of its nets):

| net | fF | net | fF |
|---|---|---|---|
| VIN | 182.9 | ar | 36.1 |
| GND | 154.4 | nb | 35.9 |
| br | 99.7 | dl | 30.6 |
| bl | 99.0 | al | 28.9 |
| tail | 52.6 | vbp | 22.2 |
| INN | 49.2 | PBIAS | 20.2 |
| INP | 48.9 | f, vbn | 18.8, 18.8 |

The drawn cell and its schematic agree within 0.5% in Gm_eff, gain, white noise and supply current at the three corners (`signoff sim signoff/touna_ota.toml ota --schematic`, run by hand, against the CI run). The wiring adds 0.5 to 0.7 degrees of Gm_eff lag at 600 kHz (5.0, 5.7 and 4.5 degrees on the schematic at tt, slow and fast). The largest signal loads are the mirror gate nodes bl and br, which run the length of the mirror row and rise to the pair. We have not checked which node adds the lag.

In the regulator, signoff/touna.toml gives touna_ota its layout, so every bench there (noise, loop, wake and the rest) simulates this extraction.

### Open items for the layout

- Wire resistance is not extracted (parasitics "c").
- Density and antenna rules are not run by the drc check.

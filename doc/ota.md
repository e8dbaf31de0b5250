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

- Tail: 8 PMOS units, 20 uA. The pair's bulk is at VIN. With the bulk at the tail, the folded nodes followed the tail up at 0 V common mode, where the soft-start begins, and the positive feedback then held EAO at VIN (Design failures, "Error amplifier latched high at wake-up"). The body effect costs some gm and lifts the tail to about 1.3 V at 0 V common mode.
- Input pair split a:b = 1:3 on each side (x = 0.25 in the paper's notation): the a devices carry 2.5 uA, the b devices 7.5 uA.
- Recycling mirrors: on each side an NMOS diode M3b (5 uA) mirrors into M3a (7.5 uA), K = 1.5. The DC path M3c (2.5 uA) sits on the same node with its gate on a separate bias, so the b device's signal current all goes into the diode and DC and AC take separate paths. The ratio M3a:M3b:M3c is 3:2:1.
- Crossing: the output-side folded node A_R takes INN's a device and its mirror is fed by INP's b device; the diode side is the mirror image. Raising INP lowers the current in M6 and raises it in M5, and the PMOS cascode mirror M9/M10, M7/M8 turns that into current into EAO.
- Branch currents: M3a less the a device, 5 uA in each cascode branch.
- Cascode biases: M6's gate from a PBIAS unit into a long NMOS diode (A_R near 0.4 V); M7/M8's gate from an NBIAS unit out of a long PMOS diode (0.3 V across M9/M10).
- Positive feedback: a PMOS source follower (gate on A_R, bulk at VIN, one PBIAS unit) shifts the output folded node up by about 1 V and drives the gate of M5, the NMOS cascode of the diode-side branch. Its drain current feeds the diode that biases both M3c, so the shifter costs no extra current.
- Supply current: 20 + 2 x 5 + 3 x 2.5 = 37.5 uA.

### Why the feedback goes to M5

In the paper's Figure 3 the PMOS output cascode gates sit on the folded nodes, near ground, and EAO saturates only below about 1 V. With a single-ended output a gate that follows its own folded node lowers the output resistance instead of raising it. The loop that helps goes through the mirror. When EAO rises by v, A_R rises by about v/(gm6 ro6). The shifter and M5 copy that rise to A_L with gain k = kf k5, where kf = gm/(gm + gmb + gds) of the shifter and k5 the same for M5. The extra current in the diode-side branch is then mirrored into EAO in the direction of v. The signal stays on ground-referred nodes, so the shift does not have to track VIN, and EAO's window is set only by M6 and M8.

The shifter's bulk is at VIN, so the body effect (gmb/gm near 0.3) holds kf at 0.74 to 0.76. The shifter's gate-source voltage, about 1.2 V with body effect, is cancelled by M5's high gate-source voltage (w=2u l=4u). This leaves A_L 0.06 V to 0.15 V above A_R, which costs 0.1 mV to 0.27 mV of systematic offset through the output resistance of M3a and the a device.

## Derivation

### Transconductance (adapting Eq. 7)

The paper's Eq. 4 to Eq. 7 hold with the output branch current as a free parameter. Let IB be half the tail (10 uA), x the a fraction, and β the branch current over IB (0.5 here, 1 in the paper). M3a then carries (x + β)IB, M3b carries yIB and M3c zIB, with y + z = 1 - x. M3c's gate is not on the signal node, so the diode alone takes the b current and K = gm3a/gm3b = (x + β)/y. With u = 0 (the top PMOS form the single-ended mirror, not a second recycled path), Eq. 7 becomes

    Gm_eff = gm1a [1 + (1 - x)(x + β)/(x y)]  =  gm_a + K gm_b

With x = 0.25, y = 0.5, z = 0.25 and β = 0.5: K = 1.5 and Gm_eff = 5.5 gm_a at equal current density. At the tt operating point gm_a = 54 uS, gm_b = 157 uS and K = 1.43 to 1.50, which gives 288 uS. The paper's ratios (x = 0.5, y = z = 0.25, β = 1) would give K = 6 and about 2.5 times the plan's Gm_eff: the compensation (Rz 250 kOhm to 350 kOhm) is sized for about 250 uS, so we spend the recycling gain on noise rather than on Gm.

### Output resistance (adapting Eq. 10)

With R_A = ro3a || ro1a at the output folded node:

    R_N = (gm6 + gmb6) ro6 R_A        R_P = (gm8 + gmb8) ro8 ro10
    Rout = 1 / [ (1 - k) / R_N + 1 / R_P ]

The loop through the shifter, M5 and the mirror cancels a fraction k of R_N's conductance. This plays the part of the positive-feedback factor in Eq. 9 and Eq. 10. The loop gain of this positive feedback is

    T = k R_P / (R_N + R_P)

It stays below k, and the bench derives 0.54 to 0.56 at the three corners, just under k, because R_P is far above R_N. A value of T near 1 would latch the folded nodes, so we keep k low with the shifter's body effect rather than a larger gain. At mid window Rout is about 1 GOhm, so DC gain = Gm_eff Rout.

### Noise (adapting Eq. 21 and Eq. 24)

Each device's drain noise reaches EAO with the same gain as its signal: 1 for the a devices, M3a, M9 and M10, and K for the b devices, M3b and M3c, which inject into the diode node. Referred to the input:

    S_white = 4kTγ [gm_a,L + gm_a,R + K² (gm_b + gm3b + gm3c)_L + K² (gm_b + gm3b + gm3c)_R + gm3a,L + gm3a,R + gm9 + gm10] / Gm_eff²

For K gm_b much larger than gm_a this is about 8kTγ/gm_b · (1 + (gm3b + gm3c)/gm_b): the pair noise is that of the b devices alone, the result of Eq. 21 with φ/ψ² replaced by our K. With γ = 0.7 it gives 12.7 nV/rtHz at tt. The mirrors add about 30% in power, and that is why M3c is long (l=12u) and M3b/M3a run at a low gm/Id.

For flicker (Eq. 24) the same gains apply, and each term is weighted by 1/(WL) of the device. The bench's per-device noise breakdown at 1 kHz, tt, shows that the b devices carry 69%, the a devices 12%, M3b 8%, M3a 6%, the PMOS mirror 4% and M3c 2%. With M3a/M3b at l=3u the mirrors carried 37% and the 1 kHz density was 100 nV/rtHz, which is why they are now l=6u. The pair is held at the plan's 80 um² a side. Lengthening it to l=1u at the same area made both white and flicker noise worse (207 uS, 17.7 nV, 90.7 nV at 1 kHz), so l=0.5u stays.

### Offset (adapting Eq. 31)

With the kit's Pelgrom coefficients (7 mV um for hv NMOS, 4.5 mV um for hv PMOS), and each device weighted by its gain as above:

    σ²(Vos) = Σ_i (g_i gm_i A_VT,i)² / (W_i L_i) / Gm_eff²

The b devices dominate, at 0.58 mV each times K gm_b / Gm_eff. The bench computes 2.4 mV at 3σ from the operating point, within the 4 mV budget.

## Device sizes

| device | role | w / l / ng | current |
|---|---|---|---|
| XTAIL | tail | 16u / 2u / 8 | 20 uA |
| XPA, XNA | pair, a | 40u / 0.5u / 4 | 2.5 uA |
| XPB, XNB | pair, b | 120u / 0.5u / 12 | 7.5 uA |
| XM3AL, XM3AR | recycling mirror out (1+x → x+β) | 18u / 6u / 3 | 7.5 uA |
| XM3BL, XM3BR | recycling diode (y) | 12u / 6u / 2 | 5 uA |
| XM3CL, XM3CR | DC path (z) | 2u / 12u / 1 | 2.5 uA |
| XDC | DC path bias diode | 2u / 12u / 1 | 2.5 uA |
| XM5 | diode-side NMOS cascode | 2u / 4u / 1 | 5 uA |
| XM6 | output NMOS cascode | 20u / 2u / 2 | 5 uA |
| XM9, XM10 | PMOS mirror | 4u / 4u / 1 | 5 uA |
| XM7, XM8 | PMOS cascodes | 20u / 2u / 2 | 5 uA |
| XLSS | shifter source, 1 unit | 2u / 2u / 1 | 2.5 uA |
| XLS | level shifter | 8u / 1u / 1 | 2.5 uA |
| XCNS, XCN | NMOS cascode bias | 2u / 2u / 1; 1u / 6u / 1 | 2.5 uA |
| XCPS, XCP | PMOS cascode bias | 1u / 2u / 1; 1u / 4u / 1 | 2.5 uA |

## Results

The bench is benches/ota.sp. PBIAS and NBIAS come from touna_bias, enabled through touna_levelshift, so the bias spreads with the corner as it does in the regulator. EAO carries Rz = 300 kOhm with Cc = 150 pF to VIN and 0.2 pF to ground. A DC servo (an ideal source with a large inductor to INN) holds EAO at the target, and INN is an AC ground above 1 uHz. The loads and the input source resistors are noiseless, so the noise is the OTA's own. A twin with its EAO held at the target gives the short-circuit Gm_eff. Gain is read at 1 mHz, below the Rout-Cc pole at a few Hz. The white density is read at 1 MHz, where it is flat; the 100 kHz value still carries flicker and is printed beside it. Supply current comes from a 20 us transient. All figures are from the schematic.

| figure | derived | tt | slow | fast |
|---|---|---|---|---|
| Gm_eff (uS) | 307 / 265 / 363 | 292 | 255 | 343 |
| Rout at mid window (MOhm) | 880 / 977 / 691 | 713 | 787 | 617 |
| gain at mid window (dB) | 108.6 / 108.3 / 108.0 | 106.4 | 106.0 | 106.5 |
| gain at EAO = 0.8 V (dB) | | 101.4 | 102.9 | 93.2 |
| gain at EAO = VIN - 0.9 V (dB) | | 97.6 | 106.7 | 78.9 |
| white noise, 1 MHz (nV/rtHz) | 12.2 / 11.5 / 12.8 | 12.9 | 12.3 | 13.7 |
| noise at 100 kHz (nV/rtHz) | | 14.2 | 13.3 | 15.2 |
| noise at 1 kHz (nV/rtHz) | | 83.1 | 74.5 | 94.7 |
| input noise 10 Hz to 100 kHz (uVrms) | | 48.5 | 46.8 | 50.9 |
| bias unit current (uA) | | 10.4 | 7.2 | 16.0 |
| supply current (uA) | 37.5 at the tt unit | 36.5 | 25.0 | 57.8 |
| systematic offset (mV) | | 0.39 | 0.30 | 0.09 |
| random offset, 3σ (mV) | 2.3 / 2.3 / 2.3 | | | |
| positive-feedback loop gain | 0.58 / 0.56 / 0.58 | | | |
| shifter gain kf | 0.756 / 0.739 / 0.761 | 0.755 | 0.738 | 0.761 |
| Gm_eff phase lag at 600 kHz (deg) | | 4.0 | 4.5 | 3.7 |

The figures are from `signoff sim signoff/touna.toml ota` at each corner, on the schematic. The derived column is computed from the operating point by benches/ota_derived.sp (`signoff sim signoff/touna.toml ota_derived`), for tt / slow / fast; it reads named devices, so it runs on the schematic only. The bias current is the touna_bias cell's total, which moves with its corner, and the amplifier's currents move with it. The corners are tt at 3.3 V and 27 C; slow is ss at 2.7 V and -40 C; fast is ff at 3.6 V and 125 C.

- Gain stays above 93 dB over the window at tt and slow and at the bottom of the window at fast. At fast with EAO = 2.7 V it falls to 78.9 dB, against the 80 dB of the amplifier's row, because the fast bias gives M8 more current and less than 0.6 V across it.
- The derived Rout is 15% to 25% above the measured one. The derivation leaves out the output conductance of the diode-side folded node, which makes the real feedback gain smaller than k.
- The Gm_eff lag of 3.7 to 4.7 degrees at the 10 mA crossover (0.6 MHz) is what a single internal pole at 7 MHz to 9 MHz would give. We expect the slowest node to be M3b's diode with the gates of M3a, but we have not checked it apart from the others.

## Open items

- Gain at the top of the window at fast is 78.9 dB, 1.1 dB short of the row. It stands in the pending list.
- White noise now meets 15 nV/rtHz at every corner (13.7 at fast), since the fast bias runs the pair at 1.5 times its tt current.
- The pair's flicker noise falls faster than 1/f below 1 kHz, so the bench's input noise from 10 Hz to 100 kHz is 48.5 uVrms at tt and 50.9 uVrms at fast, with EAO held by the bench's servo. In the regulator the noise bench gives 20.9 uVrms at the output at tt (18.8 at slow, 23.7 at fast), so the servo's figure overstates the amplifier's share in the loop. We have not traced the difference yet.
- The random offset is derived only; the error bench's mismatch run covers it in the regulator.
- The power-down case (PBIAS = VIN, NBIAS = GND, EAO = VIN) is argued, not simulated in this bench. The power-down bench covers it in the regulator.

## Layout

The drawn cell is layout/touna_ota.py, a KLayout script that places the kit's sg13_hv PCells (SG13_dev: pmosHV, nmosHV, ptap1, ntap1 and via_stack) one at a time and draws its own straight wires. `make gds` writes build/gds/touna_ota.gds, and `make layout-plot` draws doc/touna_ota_layout.png from it. The schematic, cells/touna_ota.spice, is the LVS reference and no longer holds the estimated wire loads on dl and f.

![touna_ota layout](touna_ota_layout.png)

### Floorplan

The cell is 98.2 um wide and 63.8 um high. From the bottom up:

| band | well | groups, left to right |
|---|---|---|
| 1 | substrate (GND) | recycling mirrors XM3AL, XM3BL, XM3AR, XM3BR: 13 units of 6u/6u |
| 2 | substrate (GND) | XCPS, XCN; DC path XM3CL, XDC, XM3CR; XM5, XM6 |
| 3, left | own n-well | PBIAS units: XLSS, XTAIL (8 fingers), XCNS |
| 3, right | own n-well | input pair: 16 units of 2 fingers, 10u/0.5u |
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

- Input pair: XPA (2 units), XPB (6), XNA (2) and XNB (6) in one row in the order B D A B D C B D D B C D B A D B, with A for XPA, B for XPB, C for XNA and D for XNB. Every device's centroid lies at the row's centre, and there is a dummy at each end.
- Recycling mirrors: one row of single-finger units, dummy, AL AR BL BR AR, dummy, AL BR BL AL AR, dummy. M3a (3 units a side) and M3b (2 a side) have their centroids at the centre dummy, and the row is mirror symmetric, AL against AR.
- DC path: XM3CL, XDC and XM3CR (2u/12u) in a group of their own, with a dummy at each end.
- PMOS mirror: 9 10 10 D 9 9 10 with a dummy at each end (4u/4u units, three a side), both centroids at the centre dummy.
- Cascodes: 7 8 8 7 with a dummy at each end (10u/2u units).
- PBIAS units: XLSS, XTAIL and XCNS in one row, with a dummy at each end.
- All units of a group have the same orientation. Dummies have gate, source and drain on their supply, and lvs drops them.
- INP and INN run side by side on Metal2 between three VIN shields, both from the pair's left end to the right edge, and every gate stub in the pair reaches the INN track. The extraction gives each input the same capacitance, 37.8 fF.

### Results

All figures are from `signoff run signoff/touna_ota.toml -j 3`, which ended SIGNOFF PASS. It runs the ota bench on Magic's extraction with capacitance only.

| check | result | time |
|---|---|---|
| drc | no violation in the kit's main and maximal KLayout decks, latch-up rules included | 8.5 s |
| lvs | 24 devices and 7 ports match | 1.1 s |
| pex | 391.9 fF of wiring capacitance, no resistance | 1.1 s |
| spec | ota_noise_white: 13.07, 12.42 and 13.81 nV/rtHz at tt, slow and fast (at most 15) | 12.6 s |
| faults | tests/faults/ota_well_on_tail.patch caught by lvs | 4.1 s |

The area, touna_ota.area_um2, is 6271.6 um², the cell's extent including its wells. The drc check does not run the density rules (only for cells with density = true) or the antenna rules.

The extracted capacitance on each net, to ground and to other nets, is given below. Each coupling capacitor counts on both of its nets.

| net | fF | net | fF |
|---|---|---|---|
| VIN | 150.3 | dl | 30.4 |
| GND | 117.9 | nb | 29.1 |
| br | 73.2 | vbn | 27.5 |
| bl | 72.8 | al | 27.0 |
| tail | 41.6 | f | 26.7 |
| INP | 37.8 | vbp | 22.2 |
| INN | 37.8 | PBIAS | 14.7 |
| ar | 35.1 | pl, pr | 13.7, 11.7 |
| EAO | 13.1 | NBIAS | 1.3 |

The schematic had estimated 20 fF on dl and 10 fF on f; the drawing gives 30.4 fF and 26.7 fF.

The drawn cell and its schematic agree within 0.3% in gain, Gm_eff, Rout, noise and supply current at every corner. The schematic figures are from `signoff sim signoff/touna_ota.toml ota --corner C --schematic`, which no longer holds the wire loads. The wiring delays Gm_eff a little more:

| figure | schematic, tt / slow / fast | drawn, tt / slow / fast |
|---|---|---|
| white noise, 1 MHz (nV/rtHz) | 13.09 / 12.44 / 13.85 | 13.07 / 12.42 / 13.81 |
| gain at mid window (dB) | 106.78 / 106.39 / 107.16 | 106.78 / 106.39 / 107.15 |
| Gm_eff phase lag at 600 kHz (deg) | 4.40 / 4.93 / 4.06 | 4.89 / 5.51 / 4.48 |

The largest signal loads are the 73 fF on each of the mirror gate nodes bl and br, which run the length of the mirror row and rise to the pair. We have not checked which node adds the lag.

### Open items for the layout

- The regulator's configuration, signoff/touna.toml, still simulates the amplifier's schematic. Its noise and loop benches have not run on the drawn cell yet.
- Wire resistance is not extracted (parasitics "c").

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

With x = 0.2, y = 0.38, z = 0.42 and β = 0.31: K = 4/3 and Gm_eff = 6.3 gm_a at equal current density. The bench derives 410 uS at tt from the operating point and measures 386 uS. The paper's ratios (x = 0.5, y = z = 0.25, β = 1) would give K = 6. We spend the recycling on separate DC and AC paths and on noise rather than on Gm, because the compensation (Rz = 300 kOhm) sets the 10 mA crossover from Gm_eff: with 340 uS to 450 uS it lies at 0.6 MHz to 1.5 MHz, where the loop keeps at least 56.7 degrees of margin in the CI run.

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

The b devices dominate. The bench derives 2.0 mV at 3σ from the operating point, within the 4 mV budget.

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

## Results

The bench is benches/ota.sp. PBIAS and NBIAS come from touna_bias, enabled through touna_levelshift, so the bias spreads with the corner as it does in the regulator. EAO carries Rz = 300 kOhm with Cc = 150 pF to VIN and 0.2 pF to ground. A DC servo (an ideal source with a large inductor to INN) holds EAO at the target, and INN is an AC ground above 1 uHz. The loads and the input source resistors are noiseless, so the noise is the OTA's own. A twin with its EAO held at the target gives the short-circuit Gm_eff. Gain is read at 1 mHz, below the Rout-Cc pole at a few Hz. The white density is read at 1 MHz, where it is flat; the 100 kHz value still carries flicker and is printed beside it. Each .noise writes a spectrum and then a total, and the bench reads each figure from the analysis that made it. Supply current comes from a 20 us transient.

The measured figures are from the CI run (`make test`, which runs `signoff run signoff/touna_ota.toml`), on the extracted layout (capacitance only). The corners are tt at 3.3 V and 27 C, slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives). The derived column is computed from the schematic's operating point by benches/ota_derived.sp (`signoff sim signoff/touna.toml ota_derived --schematic`), for tt / slow / fast. It reads named devices, so it cannot run on the extracted netlist.

| figure | derived | tt | slow | fast |
|---|---|---|---|---|
| Gm_eff (uS) | 410 / 355 / 485 | 386 | 337 | 449 |
| Rout at mid window (MOhm) | 912 / 1031 / 721 | 740 | 832 | 624 |
| gain at mid window (dB) | 111.5 / 111.3 / 110.9 | 109.1 | 109.0 | 108.9 |
| gain at EAO = 0.8 V (dB) | | 103.9 | 105.7 | 94.7 |
| gain at EAO = VIN - 0.9 V (dB) | | 101.6 | 110.1 | 96.3 |
| white noise, 1 MHz (nV/rtHz) | 10.0 / 9.5 / 10.6 | 10.7 | 10.2 | 11.3 |
| noise at 100 kHz (nV/rtHz) | | 11.8 | 11.1 | 12.7 |
| noise at 1 kHz (nV/rtHz) | | 72.0 | 64.6 | 82.0 |
| input noise 10 Hz to 100 kHz (uVrms) | | 8.5 | 7.7 | 9.6 |
| input noise 10 Hz to 10 MHz (uVrms) | | 44.5 | 43.9 | 45.9 |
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
- In the regulator the noise gain at low frequency is 2, so the amplifier's 8.5 uVrms from 10 Hz to 100 kHz gives about 17 uVrms at the output. The 10 kOhm reference source adds 8.1 uVrms (12.9 nV/rtHz times 2 over 100 kHz). Their root sum of squares is 18.8 uVrms, and the regulator's noise bench gives 18.8 uVrms at tt in the same CI run. We have not split the output noise by device, so the small share of the divider and the other blocks is not shown. The first version of this note compared the 10 MHz figure with the output noise.

## Open items

- The random offset is derived only; the error bench's mismatch run covers it in the regulator.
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

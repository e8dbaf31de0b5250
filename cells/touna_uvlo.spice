.subckt touna_uvlo VIN GND DVDD VREF EN ENB PBIAS NBIAS UV_OK
* divider, 35 equal units: 26 above TAP, 8 below, 1 shorted while locked out
* Cut at the top, so it rests at ground in power-down; floating at VIN, it stopped some mismatch runs at the enable edge in ngspice.
XRT1 SWITCHED TOP1 GND rhigh w=0.5u l=80u        ; 260 kOhm a unit at tt, 9.1 MOhm in all: 0.68 uA at 3.6 V, bcs and 125 C
XRT2 TOP1 TOP2 GND rhigh w=0.5u l=80u
XRT3 TOP2 TOP3 GND rhigh w=0.5u l=80u
XRT4 TOP3 TOP4 GND rhigh w=0.5u l=80u
XRT5 TOP4 TOP5 GND rhigh w=0.5u l=80u
XRT6 TOP5 TOP6 GND rhigh w=0.5u l=80u
XRT7 TOP6 TOP7 GND rhigh w=0.5u l=80u
XRT8 TOP7 TOP8 GND rhigh w=0.5u l=80u
XRT9 TOP8 TOP9 GND rhigh w=0.5u l=80u
XRT10 TOP9 TOP10 GND rhigh w=0.5u l=80u
XRT11 TOP10 TOP11 GND rhigh w=0.5u l=80u
XRT12 TOP11 TOP12 GND rhigh w=0.5u l=80u
XRT13 TOP12 TOP13 GND rhigh w=0.5u l=80u
XRT14 TOP13 TOP14 GND rhigh w=0.5u l=80u
XRT15 TOP14 TOP15 GND rhigh w=0.5u l=80u
XRT16 TOP15 TOP16 GND rhigh w=0.5u l=80u
XRT17 TOP16 TOP17 GND rhigh w=0.5u l=80u
XRT18 TOP17 TOP18 GND rhigh w=0.5u l=80u
XRT19 TOP18 TOP19 GND rhigh w=0.5u l=80u
XRT20 TOP19 TOP20 GND rhigh w=0.5u l=80u
XRT21 TOP20 TOP21 GND rhigh w=0.5u l=80u
XRT22 TOP21 TOP22 GND rhigh w=0.5u l=80u
XRT23 TOP22 TOP23 GND rhigh w=0.5u l=80u
XRT24 TOP23 TOP24 GND rhigh w=0.5u l=80u
XRT25 TOP24 TOP25 GND rhigh w=0.5u l=80u
XRT26 TOP25 TAP GND rhigh w=0.5u l=80u
XRB1 TAP BOTTOM1 GND rhigh w=0.5u l=80u        ; 8 of 34 units: rising threshold 4.25 VREF = 2.55 V
XRB2 BOTTOM1 BOTTOM2 GND rhigh w=0.5u l=80u
XRB3 BOTTOM2 BOTTOM3 GND rhigh w=0.5u l=80u
XRB4 BOTTOM3 BOTTOM4 GND rhigh w=0.5u l=80u
XRB5 BOTTOM4 BOTTOM5 GND rhigh w=0.5u l=80u
XRB6 BOTTOM5 BOTTOM6 GND rhigh w=0.5u l=80u
XRB7 BOTTOM6 BOTTOM7 GND rhigh w=0.5u l=80u
XRB8 BOTTOM7 HYSTERESIS GND rhigh w=0.5u l=80u
XRH HYSTERESIS GND GND rhigh w=0.5u l=80u ; 9 of 35 units once good: falling threshold 3.89 VREF = 2.33 V
XMH HYSTERESIS LOCK GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; a few kOhm against 260 kOhm
XMEN SWITCHED ENB VIN VIN sg13_hv_pmos w=1u l=1u ng=1    ; long for low leakage at 3.6 V in power-down

* comparator, TAP against VREF
XMT TAIL PBIAS VIN VIN sg13_hv_pmos w=1u l=4u ng=1     ; a quarter PBIAS unit, 0.6 uA at tt
XM1 MIRROR TAP TAIL TAIL sg13_hv_pmos w=32u l=4u ng=8  ; wide for gm/I near weak inversion, large for matching
XM2 DECIDE VREF TAIL TAIL sg13_hv_pmos w=32u l=4u ng=8  ; matched to XM1
XMN1 MIRROR MIRROR GND GND sg13_hv_nmos w=2u l=8u ng=1 ; long: low gm against the pair's, so its mismatch counts less
XMN2 DECIDE MIRROR GND GND sg13_hv_nmos w=2u l=8u ng=1 ; matched to XMN1
* DECIDE rises only when XM2 carries more than XM1's copy plus this fixed sink, so a starved pair locks out
XMF DECIDE NBIAS GND GND sg13_hv_nmos w=0.3u l=40u ng=1 ; about 5% of the tail: with the switches, the trip sits 3 to 9 mV above VREF
XMDD DECIDE ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum: holds DECIDE low in power-down

* hysteresis switch drive
XMLP LOCK PBIAS VIN VIN sg13_hv_pmos w=0.3u l=8u ng=1   ; about 0.1 uA pull-up, locked out by default
XMLN LOCK DECIDE GND GND sg13_hv_nmos w=1u l=1u ng=1     ; beats the pull-up once DECIDE passes its threshold
XCL LOCK GND cap_cmim w=6u l=6u                            ; about 55 fF: the hysteresis switch closes over a few hundred ns, which the solver follows at the trip
XMLE LOCK EN VIN VIN sg13_hv_pmos w=0.3u l=0.45u ng=1    ; minimum: holds LOCK at VIN in power-down

* current check on DVDD
XMUS SENSE DECIDE SINK GND sg13_hv_nmos w=1u l=0.45u ng=1 ; switch on the decision
XMUB SINK NBIAS GND GND sg13_hv_nmos w=1u l=2u ng=1       ; one NBIAS unit against the reference below
XMUR SENSE GND DVDD DVDD sg13_lv_pmos w=0.15u l=20u ng=1  ; reference, about 0.3 uA, an eighth of the unit
XMUP UV_OK SENSE DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; inverter as on BIAS_OK
XMUN UV_OK SENSE GND GND sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends touna_uvlo

.subckt touna_softstart_body VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB SENSE FEEDBACK
* SENSE is the resistor node and FEEDBACK the amplifier input; touna_softstart joins them, and the loop bench opens them for its probe
* The ramp current is a copy of the resistor current from VIN; a comparator stops it just short of VREF, and a weak switch closes the last few millivolts.

* late, slow copy of RAMP_ENB
* The holds on GATE and CO let go only once the amplifier and comparator drive those nodes, so their release does not kick them below ground.
XMHP HOLD RAMP_EN VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMHN HOLD RAMP_EN H1 GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMHL H1 VIN GND GND sg13_hv_nmos w=0.3u l=20u ng=1          ; a few microamperes: HOLD falls 0.1 us to 0.2 us after RAMP_EN
XCH HOLD GND cap_cmim w=15u l=15u                           ; 0.34 pF

* amplifier tail
XMTS T1 GND VIN VIN sg13_hv_pmos w=0.3u l=40u ng=1          ; 0.3 uA to 1.2 uA, no start-up needed
XMTR T2 RAMP_ENB T1 VIN sg13_hv_pmos w=0.5u l=4u ng=1       ; switch beside TAIL, long so that TAIL rises over a few ns and the pair's channel charge does not pull GATE below ground
XMT1 TAIL HANDOVER T2 VIN sg13_hv_pmos w=0.5u l=0.45u ng=1

* amplifier holds SENSE at VREF plus n*Vt*ln(4)
XMA AMPD VREF TAIL VIN sg13_hv_pmos w=40u l=2u ng=8
XMB GATE FEEDBACK TAIL VIN sg13_hv_pmos w=160u l=2u ng=32   ; four units of XMA: 41 mV at -40 C, 68 mV at 125 C, which cancels rppd's rise when hot
XMLA AMPD AMPD GND GND sg13_hv_nmos w=2u l=20u ng=1
XMLB GATE AMPD GND GND sg13_hv_nmos w=2u l=20u ng=1
XRZ GATE GZ GND rppd w=0.5u l=510u                          ; 265 kOhm: its zero answers the pole at SENSE
XCC GZ GND cap_cmim w=10u l=10u                             ; 0.15 pF
XMOFF1 GATE HOLD GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMOFF2 GATE HANDOVER GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMTG TAIL HANDOVER GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1    ; a floating tail after handover left the regulator's operating point unsolved

* VREF plus offset across rppd, current from VIN
XMO TOP GATE SENSE GND sg13_hv_nmos w=40u l=1u ng=8         ; wide: low Vgs keeps GATE below TAIL at ss -40 C
XRR SENSE GND GND rppd w=0.5u l=1293u                       ; 670 kOhm, about 1 uA: sets the ramp with C_ss

* ramp current, one copy of the resistor current
XMD TOP TOP VIN VIN sg13_hv_pmos w=10u l=100u ng=5          ; five units of 0.2 uA, strongly inverted: 0.1% of mismatch against XMR
XMR RAMP TOP VIN VIN sg13_hv_pmos w=2u l=100u ng=1
XMTOFF TOP RAMP_EN VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMTH TOP HANDOVERB VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMON RAMP DONEB SS VIN sg13_hv_pmos w=1u l=0.5u ng=1        ; on while RAMP_EN is low too, so RAMP sits on SS and never floats
XMDUMP RAMP DONE GND VIN sg13_hv_pmos w=1u l=0.5u ng=1

* comparator: DONE falls when SS is within n*Vt*ln(9/8) of VREF, after 98% of the ramp
XMCS C1 GND VIN VIN sg13_hv_pmos w=0.3u l=20u ng=1          ; 0.6 uA to 2.4 uA
XMCR C2 RAMP_ENB C1 VIN sg13_hv_pmos w=0.5u l=4u ng=1       ; long, as XMTR
XMCH CTAIL HANDOVER C2 VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMCG CTAIL HANDOVER GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1    ; as XMTG
XMP1 CO VREF CTAIL VIN sg13_hv_pmos w=54u l=2u ng=9         ; nine units against XMP2's eight: SS stops 6.6 mV below to 0.4 mV above VREF (30 samples, -40 C and 125 C, tt, slow and fast)
XMP2 CD SS CTAIL VIN sg13_hv_pmos w=48u l=2u ng=8
XMN1 CD CD GND GND sg13_hv_nmos w=1u l=20u ng=1
XMN2 CO CD GND GND sg13_hv_nmos w=1u l=20u ng=1
XMCOFF CO HOLD GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMCDOFF CD HOLD GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1     ; holds CD while XMP2 turns on: its channel charge pulled CD 7 mV below ground
XMCOH CO HANDOVER GND GND sg13_hv_nmos w=0.3u l=7u ng=1     ; weak: a fast fall of CO pulls DONE below ground through XMS2; at l = 10u XMP1 pulled CO itself below
XMS2 DONE CO GND GND sg13_hv_nmos w=1u l=1u ng=1
XML2 DONE GND VIN VIN sg13_hv_pmos w=0.3u l=40u ng=1        ; always on; DONE stays at VIN whenever CO is low
XMIP DONEB DONE VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMIN DONEB DONE GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1

* finishing switch
XRF VREF FIN GND rppd w=0.5u l=500u                         ; 260 kOhm: at most tens of nA from VREF, and DONEB's edge stays off VREF
XMF FIN DONEB SS GND sg13_hv_nmos w=0.3u l=0.45u ng=1

* soft-start capacitor
XCSS SS GND cap_cmim w=150u l=150u                          ; 34 pF

* discharge and handover
XMDIS SS RAMP_ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMH VREF HANDOVER SS GND sg13_hv_nmos w=20u l=0.45u ng=8    ; about 180 Ohm at ss 125 C and 2.7 V
XMHD SS HANDOVERB SS GND sg13_hv_nmos w=20u l=0.45u ng=8   ; dummy of XMH: takes back the channel charge that XMH draws from SS and VREF as it turns on
.ends touna_softstart_body

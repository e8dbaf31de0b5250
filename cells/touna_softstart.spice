.subckt touna_softstart VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB
* error amplifier holds SENSE at VREF; on while RAMP_EN is high and HANDOVER low
XMT1 T1 HANDOVER VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMTL TAIL RAMP_ENB T1 VIN sg13_hv_pmos w=0.3u l=40u ng=1  ; tail about 0.7 uA; its spread only moves the amplifier's speed
XMA AMPD VREF TAIL VIN sg13_hv_pmos w=2u l=4u ng=2         ; long: high Vsg keeps headroom for GATE
XMB GATE SENSE TAIL VIN sg13_hv_pmos w=2u l=4u ng=2
XMLA AMPD AMPD GND GND sg13_hv_nmos w=1u l=2u ng=1
XMLB GATE AMPD GND GND sg13_hv_nmos w=1u l=2u ng=1
XCC GATE GND cap_cmim w=10u l=10u                          ; 0.15 pF dominant pole
XMOFF1 GATE RAMP_ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMOFF2 GATE HANDOVER GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* VREF across rppd, current from VIN
XMO TOP GATE SENSE GND sg13_hv_nmos w=10u l=1u ng=2        ; wide: low Vgs for GATE headroom
XRR SENSE GND GND rppd w=0.5u l=1115u                      ; 580 kOhm, 1 uA: sets the ramp with C_ss
* copies down to the ramp
XMD TOP TOP VIN VIN sg13_hv_pmos w=8u l=4u ng=4            ; four units of 0.25 uA
XMC NDIODE TOP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMNI NDIODE NDIODE GND GND sg13_hv_nmos w=5u l=10u ng=5      ; five units of 50 nA; hv: the diode sits above the copy's drain at every corner, which keeps the ratio within 2 percent
XMNO PREF NDIODE GND GND sg13_hv_nmos w=1u l=10u ng=1
XMPI PREF PREF VREF VREF sg13_lv_pmos w=2u l=4u ng=1       ; 50 nA from VREF
XMPO SS PREF VREF VREF sg13_lv_pmos w=8u l=4u ng=4         ; 0.2 uA ramp from VREF, so SS stops at VREF
* soft-start capacitor
XCSS SS GND cap_cmim w=150u l=150u                         ; 34 pF
* discharge and handover
XMDIS SS RAMP_ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMH VREF HANDOVER SS GND sg13_hv_nmos w=10u l=0.45u ng=4   ; about 180 Ohm at ss -40 C and 2.7 V
.ends touna_softstart

.subckt touna_softstart VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB
XBODY VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB SENSE SENSE touna_softstart_body
.ends touna_softstart

.subckt touna_softstart_body VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB SENSE FEEDBACK
* SENSE is the resistor node and FEEDBACK the amplifier input; touna_softstart joins them, and the loop bench opens them for its probe

* amplifier tail, a copy of the resistor current
XMTM T1 TOP VIN VIN sg13_hv_pmos w=4u l=8u ng=2             ; two units of XMD: about 0.5 uA at every supply
XMTR T2 RAMP_ENB T1 VIN sg13_hv_pmos w=0.5u l=0.45u ng=1    ; small switches beside TAIL, so the enable edges barely reach VREF
XMT1 TAIL HANDOVER T2 VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMTHOLD S1 HANDOVERB VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1  ; start-up node held at VIN after HANDOVER: left floating, it stopped the regulator's DC solve at tt

* start-up until the resistor current flows
XMSU S1 KILL VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1       ; small switch on the VIN side: T1's drop at RAMP_EN barely reaches KILL
XMSL T1 GND S1 VIN sg13_hv_pmos w=0.3u l=20u ng=1           ; 0.6 uA to 2.4 uA of start-up current
XMK1 KILL TOP VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1          ; lifts KILL once TOP falls; small, so that little of TOP's drop reaches KILL
XMKR KILL RAMP_ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1

* amplifier holds SENSE at VREF plus a PTAT offset; on while RAMP_EN is high and HANDOVER low
XMA AMPD VREF TAIL VIN sg13_hv_pmos w=10u l=1u ng=2         ; wide and short: near weak inversion, so the offset below follows Vt
XMB GATE FEEDBACK TAIL VIN sg13_hv_pmos w=70u l=1u ng=14    ; seven units of XMA: the offset n*Vt*ln(7), about 70 mV at 27 C, cancels the ramp's slower tail and rppd's rise when hot
XMLA AMPD AMPD GND GND sg13_hv_nmos w=1u l=2u ng=1
XMLB GATE AMPD GND GND sg13_hv_nmos w=1u l=2u ng=1
XCC GATE GND cap_cmim w=10u l=10u                           ; 0.15 pF dominant pole
XMOFF1 GATE RAMP_ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMOFF2 GATE HANDOVER GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1

* VREF plus offset across rppd, current from VIN
XMO TOP GATE SENSE GND sg13_hv_nmos w=40u l=1u ng=8         ; wide: low Vgs keeps GATE below TAIL at ss -40 C
XRR SENSE GND GND rppd w=0.5u l=1275u                       ; 660 kOhm, 1 uA: sets the ramp with C_ss

* copies down to the ramp
XMD TOP TOP VIN VIN sg13_hv_pmos w=8u l=8u ng=4             ; four units of 0.25 uA; long against the supply's pull on XMC
XMC NDIODE TOP VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMNI NDIODE NDIODE GND GND sg13_hv_nmos w=40u l=8u ng=5     ; five units of 50 nA, wide and long so that the copy holds its ratio at PREF's low drain voltage
XMNO PREF NDIODE GND GND sg13_hv_nmos w=16u l=8u ng=2       ; two units: the 0.1 uA leg
XMPI PREF PREF VREF VREF sg13_lv_pmos w=8u l=4u ng=1        ; 0.1 uA from VREF; weak inversion, so the ramp holds its current until SS is close to VREF
XMPO SS PREF VREF VREF sg13_lv_pmos w=16u l=4u ng=2         ; 0.2 uA ramp from VREF, so SS stops at VREF

* mirror gates held while off, so that every ramp starts from the same state
XMTOFF TOP RAMP_EN VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1  ; small: these only hold nodes that carry no current
XMNOFF NDIODE RAMP_ENB GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1

* soft-start capacitor
XCSS SS GND cap_cmim w=150u l=150u                          ; 34 pF

* discharge and handover
XMDIS SS RAMP_ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMH VREF HANDOVER SS GND sg13_hv_nmos w=20u l=0.45u ng=8    ; about 180 Ohm at ss 125 C and 2.7 V
XMHD SS HANDOVERB SS GND sg13_hv_nmos w=20u l=0.45u ng=8   ; dummy of XMH: takes back the channel charge that XMH draws from SS and VREF as it turns on
.ends touna_softstart_body

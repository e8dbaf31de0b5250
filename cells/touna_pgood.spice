.subckt touna_pgood VIN GND DVDD VREF TAP EN ENB PBIAS NBIAS OUT_OK
* input pair
XMT TAIL PBIAS VIN VIN sg13_hv_pmos w=2u l=8u ng=4                ; four fingers of XMFP, about 0.6 uA at tt; the block's whole budget is 2.5 uA at ff
XMPA MIRROR TAP TAIL TAIL sg13_hv_pmos w=16u l=4u ng=4            ; 64 um2 for offset; W/L = 4 keeps the pair near weak inversion
XMPB DECISION VREF TAIL TAIL sg13_hv_pmos w=16u l=4u ng=4

* mirror loads
XMNA MIRROR MIRROR GND GND sg13_hv_nmos w=11u l=6u ng=11          ; 11 fingers of 1u/6u, long for matching
XMNB DECISION MIRROR GND GND sg13_hv_nmos w=10u l=6u ng=10        ; 10/11 of the TAP side: the good state falls just below VREF

* hysteresis
XMNH DECISION MIRROR HYSTERESIS GND sg13_hv_nmos w=2u l=6u ng=2   ; 2/11 more while not good, about 1.4% at -40 C to 2.3% at 125 C
XMNS HYSTERESIS SENSE GND GND sg13_hv_nmos w=1u l=0.45u ng=1      ; switch, on from DVDD while OUT_OK is low

* fixed pull-down, so that a starved pair reads not good
XMFP FIXED PBIAS VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1            ; one tail finger, so that the pull-down follows the tail at every corner
XMFD FIXED FIXED GND GND sg13_hv_nmos w=8u l=6u ng=8              ; eight mirror fingers: DECISION sinks 1/32 of the tail
XMNF DECISION FIXED GND GND sg13_hv_nmos w=1u l=6u ng=1

* power-down
XMNP DECISION ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1        ; holds DECISION low with the bias cut

* current check on DVDD
XMNO SENSE DECISION SINK GND sg13_hv_nmos w=0.3u l=0.45u ng=1     ; small, so that its gate loads DECISION little
XMNE SINK EN GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1             ; open in power-down
XMPR SENSE GND DVDD DVDD sg13_lv_pmos w=0.15u l=30u ng=1          ; pull-up, 0.09 uA to 0.35 uA, the only current on DVDD
XMIP OUT_OK SENSE DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u ng=1       ; as BIAS_OK's inverter
XMIN OUT_OK SENSE GND GND sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends touna_pgood

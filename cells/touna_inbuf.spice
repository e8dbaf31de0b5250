.subckt touna_inbuf DVDD GND IN OUT
* input stage, small pin load
XMP1 MID IN DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2:1 for a mid-rail threshold
XMN1 MID IN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
* output stage
XMP2 OUT MID DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u ng=1  ; drives a shifter or a few gates in a few ns
XMN2 OUT MID GND GND sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends touna_inbuf

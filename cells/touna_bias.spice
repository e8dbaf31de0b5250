.subckt touna_bias VIN GND DVDD VREF EN ENB PBIAS NBIAS BIAS_OK
* constant-gm core, 5 uA a branch
XMP1 NBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=2     ; two PBIAS units
XMP2 PBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=2     ; two PBIAS units, diode
XMN1 NBIAS NBIAS GND GND sg13_hv_nmos w=2u l=2u ng=2     ; two NBIAS units, diode
XMN2 PBIAS NBIAS DEGEN GND sg13_hv_nmos w=8u l=2u ng=8   ; K = 4
XRS DEGEN GND GND rppd w=0.5u l=55.5u                   ; 29 kOhm sets 2.5 uA a unit at tt
* power-down
XMPD PBIAS EN VIN VIN sg13_hv_pmos w=0.3u l=0.45u ng=1
XMND NBIAS ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* start-up
XMSR KICK ENB VIN VIN sg13_hv_pmos w=0.3u l=60u ng=1    ; weak pull-up, about 0.5 uA, off in power-down
XMSD KICK NBIAS GND GND sg13_hv_nmos w=1u l=2u ng=1      ; one unit beats the pull-up once the bias runs
XMSC KICK ENB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1   ; holds the kick off in power-down
XMS PBIAS KICK GND GND sg13_hv_nmos w=0.3u l=4u ng=1     ; draws the PBIAS diode out of the zero state
* reference check, VREF against a device threshold
XMRP CHECK PBIAS VIN VIN sg13_hv_pmos w=1u l=2u ng=1      ; half a PBIAS unit
XMRC CHECK DVDD CHECKL GND sg13_hv_nmos w=2u l=0.45u ng=1 ; cascode: holds the thin-oxide drain below DVDD
XMRV CHECKL VREF GND GND sg13_lv_nmos w=0.5u l=2u ng=1    ; carries the half unit from VREF = 0.36 V at ff to 0.45 V at ss, either temperature
XMRIP REF_OK CHECK VIN VIN sg13_hv_pmos w=0.3u l=0.45u ng=1
XMRIN REF_OK CHECK GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1

* current check on DVDD, through the reference check
XMOK SENSE NBIAS OKSINK GND sg13_hv_nmos w=1u l=2u ng=1  ; one unit against the reference below
XMOS OKSINK REF_OK GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; open without VREF, so BIAS_OK falls
XMOR SENSE GND DVDD DVDD sg13_lv_pmos w=0.15u l=10u ng=1 ; reference, about 0.5 uA, a fifth of the unit
XMOP BIAS_OK SENSE DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMON BIAS_OK SENSE GND GND sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends touna_bias

.subckt touna_pass VIN PG VOUT FB TAP GND
* pass device
* 10 mA at Vsg = 1.0 V needs 3.2 mm at ss, -40 C (3.1 mA per mm there)
XMP VOUT PG VIN VIN sg13_hv_pmos w=3200u l=0.45u ng=320

* divider, 40 uA at 1.2 V
* 81.2 um x 1.4 um gives 15 kOhm and 114 um2; the kit's mismatch gives R1/R2 a sigma of about 0.23%, or 0.34% on VOUT at 3 sigma
* R1 and R2 are split alike, so each carries four heads and FB stays at VOUT/2
XR1A VOUT TAP GND rppd w=1.4u l=75.325u
XR1B TAP FB GND rppd w=1.4u l=5.875u     ; 1.085 kOhm with its heads puts TAP at 0.5376 VOUT
XR2A FB R2MIDDLE GND rppd w=1.4u l=75.325u
XR2B R2MIDDLE GND GND rppd w=1.4u l=5.875u  ; as XR1B

* feed-forward capacitor across R1
* 60 pF puts its zero at 177 kHz and its pole at 354 kHz, between the two crossovers
XCFF VOUT FB cap_cmim w=200u l=200u

* wire loads
CWPG PG GND 150f
CWFB FB GND 30f
CWTAP TAP GND 20f
.ends touna_pass

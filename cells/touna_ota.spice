.subckt touna_ota VIN GND INP INN EAO PBIAS NBIAS
* tail
XTAIL tail PBIAS VIN VIN sg13_hv_pmos w=24u l=2u ng=12 $ 12 units, 30 uA: the b devices' current sets the white noise when hot
* input pair, a:b = 1:4
* bulk at VIN: the body effect lifts the tail to 1.3 V at 0 V common mode, where the soft-start begins;
* with bulk at the tail the folded nodes reached the tail and the positive feedback held EAO at VIN
XPA al INP tail VIN sg13_hv_pmos w=40u l=0.5u ng=4 $ 3 uA; with XPB 100 um2 a side for flicker
XPB br INP tail VIN sg13_hv_pmos w=160u l=0.5u ng=16 $ 12 uA in weak inversion for white noise
XNA ar INN tail VIN sg13_hv_pmos w=40u l=0.5u ng=4 $ as XPA
XNB bl INN tail VIN sg13_hv_pmos w=160u l=0.5u ng=16 $ as XPB
* recycling mirrors, 4:3 and the DC path
XM3AL al bl GND GND sg13_hv_nmos w=24u l=6u ng=4 $ 7.7 uA, K = 4/3 over XM3BL; long for flicker, Vdsat 0.2 V
XM3BL bl bl GND GND sg13_hv_nmos w=18u l=6u ng=3 $ 5.75 uA diode, AC path
XM3CL bl nb GND GND sg13_hv_nmos w=5u l=12u ng=1 $ 6.25 uA DC path, 2.5 times XDC; below 4.5u the supply ripple it balances out sets the PSRR at fast
XM3AR ar br GND GND sg13_hv_nmos w=24u l=6u ng=4 $ as XM3AL
XM3BR br br GND GND sg13_hv_nmos w=18u l=6u ng=3 $ as XM3BL
XM3CR br nb GND GND sg13_hv_nmos w=5u l=12u ng=1 $ as XM3CL
* NMOS cascodes
XM5 dl f al GND sg13_hv_nmos w=2u l=4u ng=1 $ high Vgs cancels the level shift, folded nodes within 0.2 V
XM6 EAO vbn ar GND sg13_hv_nmos w=20u l=2u ng=2 $ low Vdsat for EAO down to 0.8 V
* PMOS cascode mirror
XM9 pl dl VIN VIN sg13_hv_pmos w=12u l=4u ng=3 $ 4.7 uA; wide for a Vdsat of 0.35 V at fast, long for matching
XM10 pr dl VIN VIN sg13_hv_pmos w=12u l=4u ng=3 $ as XM9
XM7 dl vbp pl VIN sg13_hv_pmos w=20u l=2u ng=2 $ low Vdsat for EAO up to VIN - 0.45 V
XM8 EAO vbp pr VIN sg13_hv_pmos w=20u l=2u ng=2 $ as XM7
* level shift of the output folded node
XLSS f PBIAS VIN VIN sg13_hv_pmos w=2u l=2u ng=1 $ 1 unit
XLS nb ar f VIN sg13_hv_pmos w=8u l=1u ng=1 $ bulk at VIN: gain 0.74-0.76 keeps the loop gain below 0.6
XDC nb nb GND GND sg13_hv_nmos w=2u l=12u ng=1 $ reuses the shifter current for the DC path
* cascode gate bias
XCNS vbn PBIAS VIN VIN sg13_hv_pmos w=2u l=2u ng=1 $ 1 unit
XCN vbn vbn GND GND sg13_hv_nmos w=1u l=6u ng=1 $ sets the output folded node near 0.4 V
XCPS vbp NBIAS GND GND sg13_hv_nmos w=1u l=2u ng=1 $ 1 unit
XCP vbp vbp VIN VIN sg13_hv_pmos w=1.5u l=4u ng=1 $ leaves 0.1 V to 0.2 V over Vdsat across XM9, XM10
.ends

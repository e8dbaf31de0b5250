.subckt touna_levelshift DVDD VIN GND IN OUT OUTB
* input inverter on DVDD
XMIP INB IN DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN INB IN GND GND sg13_lv_nmos w=0.15u l=10u ng=1    ; slow fall of INB: XMN2 holds LT while XMP2 turns on
* pull-downs
XMN1 LB IN GND GND sg13_hv_nmos w=4u l=0.45u ng=4     ; wide: must beat the latch with 1.08 V of gate drive at ss -40 C
XMN2 LT INB GND GND sg13_hv_nmos w=4u l=0.45u ng=4
* cross-coupled latch
XMP1 LB LT VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1     ; weak and long so the pull-downs win
XMP2 LT LB VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1
* power-up default
XMN3 LT LB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1     ; holds LT low once LB is high
XMC VIN LB VIN VIN sg13_hv_pmos w=1u l=1u ng=1           ; gate capacitor to VIN lifts LB as VIN rises without DVDD
XML LB VIN VIN VIN sg13_hv_pmos w=40u l=0.45u ng=10      ; off-state leakage twice XMN1's at fs, so with DVDD absent LB drifts high
* output drivers
XMOP OUT LB VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1       ; the latch is too weak to hold a line: a stall in gmin stepping, and dips at the edges
XMON OUT LB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMOBP OUTB LT VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1
XMOBN OUTB LT GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XCO VIN OUT VIN VIN sg13_hv_pmos w=8u l=4u ng=1          ; gate capacitor to VIN: slows the edges and divides the drivers' kick below ground as OUT starts to rise
XCOB VIN OUTB VIN VIN sg13_hv_pmos w=8u l=4u ng=1
.ends touna_levelshift

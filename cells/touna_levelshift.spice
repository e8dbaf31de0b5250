.subckt touna_levelshift DVDD VIN GND IN OUT OUTB
* input inverter on DVDD
XMIP INB IN DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN INB IN GND GND sg13_lv_nmos w=0.15u l=10u ng=1    ; slow fall of INB: XMN2 holds OUT while XMP2 turns on, or its channel charge kicked OUT 0.18 V below ground
* pull-downs
XMN1 OUTB IN GND GND sg13_hv_nmos w=4u l=0.45u ng=4     ; wide: must beat the latch with 1.08 V of gate drive at ss -40 C
XMN2 OUT INB GND GND sg13_hv_nmos w=4u l=0.45u ng=4
* cross-coupled latch
XMP1 OUTB OUT VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1     ; weak and long so the pull-downs win
XMP2 OUT OUTB VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1
* power-up default
XMN3 OUT OUTB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1   ; holds OUT low once OUTB is high
XMC VIN OUTB VIN VIN sg13_hv_pmos w=1u l=1u ng=1         ; gate capacitor to VIN lifts OUTB as VIN rises without DVDD
XML OUTB VIN VIN VIN sg13_hv_pmos w=40u l=0.45u ng=10     ; off-state leakage twice XMN1's at fs, so with DVDD absent OUTB drifts high
.ends touna_levelshift

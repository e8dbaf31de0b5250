.subckt touna_comp EAO VIN GND
* lead network, Rz in series with Cc to VIN
* Rz 300 kOhm sets the 10 mA crossover near 0.6 MHz with Gm_eff of 250 uS
XRZ EAO ZERO GND rhigh w=0.5u l=92.5u
* Cc 150 pF puts the Rz-Cc zero at 3.5 kHz, below a third of the 100 uA crossover
* bottom plate on VIN, so its parasitic lands on an AC ground
XCC ZERO VIN cap_cmim w=316u l=316u
.ends touna_comp

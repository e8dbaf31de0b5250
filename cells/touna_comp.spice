.subckt touna_comp EAO VIN GND
* lead network, Rz in series with Cc to VIN
* Rz 200 kOhm of rppd, which spreads 184 kOhm to 218 kOhm over the corners against rhigh's 179 kOhm to 436 kOhm,
* puts the 10 mA crossover at 0.64 MHz to 0.74 MHz and the 100 uA crossover at 16 kHz to 23 kHz;
* with the 78 fF on EAO, its own end included, the EAO pole lies at 9.2 MHz to 11.1 MHz
XRZ EAO ZERO GND rppd w=0.5u l=394u
* Cc 150 pF puts the Rz-Cc zero at 4.4 kHz to 6.4 kHz, 2.5 to 5 times below the 100 uA crossover
* bottom plate on VIN, so its parasitic lands on an AC ground
XCC ZERO VIN cap_cmim w=316u l=316u
.ends touna_comp

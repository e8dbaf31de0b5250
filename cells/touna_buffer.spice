.subckt touna_buffer VIN GND EAO PG PBIAS RAMP_EN
* source follower, bulk in its own well at PG
* 20 um keeps Vsg under 0.9 V at 20 uA, ss, -40 C; its gate load on EAO is bootstrapped
XMF DRAIN EAO PG PG sg13_hv_pmos w=20u l=0.45u ng=4

* current source, 8 units of 2.5 uA
XMS PG PBIAS VIN VIN sg13_hv_pmos w=16u l=2u ng=8

* hold EAO and PG at VIN while RAMP_EN is low
* the EAO pull-up is minimum size because its drain loads the EAO pole
XMPE EAO RAMP_EN VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
XMPG PG RAMP_EN VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1

* follower drain open while RAMP_EN is low
XMD DRAIN RAMP_EN GND GND sg13_hv_nmos w=2u l=0.45u ng=1
.ends touna_buffer

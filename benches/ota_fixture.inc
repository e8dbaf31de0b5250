* bias from its own cell, enabled through a level shifter
VB vinb 0 {vdd}
VDVDD dvdd 0 {dvdd}
XSHIFT dvdd vinb 0 dvdd enable enableb touna_levelshift
VREFB vrefb 0 0.6
XBIAS vinb 0 dvdd vrefb enable enableb pbias nbias bias_ok touna_bias

* EAO targets
VLO tlo 0 0.8
VHI thi 0 {vdd-0.9}
VTG tgt 0 {(vdd-0.1)/2}

* amplifier under test
VS vin 0 {vdd}
VP inps 0 dc 0.6 ac 1
RP inps inp 1k noisy=0
X1 vin 0 inp inn eao pbias nbias touna_ota

* DC servo: INN = 0.6 + (EAO - target) at DC, AC ground above 1 uHz
VRF ref 0 0.6
EFB fbk ref eao tgt 1
LFB fbk inn 1e12
CFB inn 0 1e3

* EAO load as in the regulator: the lead network, the follower with its PBIAS and RAMP_EN, and the pass device on PG,
* on a supply of their own, so that VS carries the amplifier's current alone
VL vinl 0 {vdd}
XSHIFTRAMP dvdd vinl 0 dvdd rampen rampenb touna_levelshift
XCOMP eao vinl 0 touna_comp
XBUF vinl 0 eao pg pbias rampen touna_buffer
XPASS vinl pg vout fb tap 0 touna_pass
CWEAO eao 0 15f
* the regulated output, which keeps the pass device in saturation
VOUT vout 0 1.2

.include $ROOT/cells/touna_comp.spice
.include $ROOT/cells/touna_buffer.spice
.include $ROOT/cells/touna_pass.spice

* bias from its own cell, enabled through a level shifter
VB vinb 0 {vdd}
VDVDD dvdd 0 {dvdd}
XSHIFT dvdd vinb 0 dvdd enable enableb touna_levelshift
XBIAS vinb 0 dvdd enable enableb pbias nbias bias_ok touna_bias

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

* EAO load: lead network to VIN, follower gate, wire
RZ eao z 300k noisy=0
CCZ z vin 150p
CG eao 0 0.2p

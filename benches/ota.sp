touna_ota open loop: gain over the EAO window, Gm_eff, noise, supply current
.option method=gear reltol=1e-4

* bias, amplifier, DC servo and EAO load
.include $ROOT/benches/ota_fixture.inc

* twin with EAO held at the target, for the short-circuit transconductance
VS2 vin2 0 {vdd}
VP2 inp2s 0 dc 0.6 ac 1
RP2 inp2s inp2 1k noisy=0
EIN2 inn2 0 inn 0 1
X2 vin2 0 inp2 inn2 eao2 pbias nbias touna_ota
VE2 eao2 tgt 0

.control
set num_threads=1

* supply current from a short transient (servo made fast for it)
alter LFB = 1e3
alter CFB = 1n
tran 0.1u 20u 0 0.1u
meas tran isup avg i(vs) from=10u to=20u
let isupply_ua = -isup*1e6
let ibias_ua = -i(VB)*1e6
set isupply_ua = $&isupply_ua
set ibias_ua = $&ibias_ua
alter LFB = 1e12
alter CFB = 1e3

* operating point at mid window
op
set vdd = $&v(vin)
set vlo = $&v(tlo)
set vhi = $&v(thi)
let vos = (v(inn) - v(inp))*1e3
set vos_sys_mv = $&vos
set eao_mid = $&v(eao)
set va_out = $&v(x1.ar)
set va_diode = $&v(x1.al)
set vtail = $&v(x1.tail)

* open loop at mid window: Gm_eff, Rout, gain, noise
ac dec 10 1u 100meg
let gmv = mag(i(ve2))
meas ac gm1 find gmv at=1e-3
meas ac gmid find vdb(eao) at=1e-3
let gph = 180/pi*cph(i(ve2))
meas ac gph0 find gph at=1e-3
meas ac gph6 find gph at=6e5
let gm_lag_600k_deg = abs(gph6 - gph0)
set gm_lag_600k_deg = $&gm_lag_600k_deg
let kfollow = mag(v(x1.f))/mag(v(x1.ar))
meas ac kfm find kfollow at=1e-3
let gm_eff_us = gm1*1e6
let rout_mohm = 10^(gmid/20)/gm1/1e6
set gm_eff_us = $&gm_eff_us
set rout_mohm = $&rout_mohm
set gain_db_mid = $&gmid
set follower_gain = $&kfm
* each .noise writes a spectrum plot and then a total plot, so the two runs give noise1 to noise4
noise v(eao) vp dec 10 10 10meg
noise v(eao) vp dec 10 10 100k
* points at 10^(1 + n/10) Hz: n = 20 is 1 kHz, 40 is 100 kHz, 50 is 1 MHz
let a = noise1.inoise_spectrum[20]*1e9
let b = noise1.inoise_spectrum[40]*1e9
let c = noise1.inoise_spectrum[50]*1e9
let vint = noise4.inoise_total*1e6
let vwide = noise2.inoise_total*1e6
set vn_1k_nv = $&a
set vn_100k_nv = $&b
set vn_white_nv = $&c
set vn_10_100k_uv = $&vint
set vn_10_10meg_uv = $&vwide

* gain at both ends of the EAO window
alter VTG dc = $vlo
op
set eao_low = $&v(eao)
ac dec 10 1u 1
meas ac glo find vdb(eao) at=1e-3
set gain_db_low = $&glo
alter VTG dc = $vhi
op
set eao_high = $&v(eao)
ac dec 10 1u 1
meas ac ghi find vdb(eao) at=1e-3
set gain_db_high = $&ghi

echo "vdd = $vdd"
echo "ibias_ua = $ibias_ua"
echo "isupply_ua = $isupply_ua"
echo "gm_eff_us = $gm_eff_us"
echo "rout_mohm = $rout_mohm"
echo "eao_mid = $eao_mid"
echo "gain_db_mid = $gain_db_mid"
echo "eao_low = $eao_low"
echo "gain_db_low = $gain_db_low"
echo "eao_high = $eao_high"
echo "gain_db_high = $gain_db_high"
echo "gm_lag_600k_deg = $gm_lag_600k_deg"
echo "vn_white_nv = $vn_white_nv"
echo "vn_100k_nv = $vn_100k_nv"
echo "vn_1k_nv = $vn_1k_nv"
echo "vos_sys_mv = $vos_sys_mv"
echo "vn_10_100k_uv = $vn_10_100k_uv"
echo "vn_10_10meg_uv = $vn_10_10meg_uv"
echo "follower_gain = $follower_gain"
echo "va_out = $va_out"
echo "va_diode = $va_diode"
echo "vtail = $vtail"
.endc

.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_ota.spice
.end

touna_ota operating point: Gm_eff, Rout, gain, white noise and random offset derived from the devices
.option method=gear reltol=1e-4

* bias, amplifier, DC servo and EAO load
.include $ROOT/benches/ota_fixture.inc

.control
set num_threads=1
op
let gmna = @n.x1.xna.nsg13_hv_pmos[gm]
let gmpa = @n.x1.xpa.nsg13_hv_pmos[gm]
let gmnb = @n.x1.xnb.nsg13_hv_pmos[gm]
let gmpb = @n.x1.xpb.nsg13_hv_pmos[gm]
let gm3al = @n.x1.xm3al.nsg13_hv_nmos[gm]
let gm3bl = @n.x1.xm3bl.nsg13_hv_nmos[gm]
let gm3cl = @n.x1.xm3cl.nsg13_hv_nmos[gm]
let gm3ar = @n.x1.xm3ar.nsg13_hv_nmos[gm]
let gm3br = @n.x1.xm3br.nsg13_hv_nmos[gm]
let gm3cr = @n.x1.xm3cr.nsg13_hv_nmos[gm]
let gm9 = @n.x1.xm9.nsg13_hv_pmos[gm]
let gm10 = @n.x1.xm10.nsg13_hv_pmos[gm]
let kl = gm3al/gm3bl
let kr = gm3ar/gm3br
let gmd = 0.5*(gmna + kr*gmpb + gmpa + kl*gmnb)
let ra = 1/(@n.x1.xm3ar.nsg13_hv_nmos[gds] + @n.x1.xna.nsg13_hv_pmos[gds])
let gn = @n.x1.xm6.nsg13_hv_nmos[gds]/((@n.x1.xm6.nsg13_hv_nmos[gm] + @n.x1.xm6.nsg13_hv_nmos[gmb])*ra)
let gp = @n.x1.xm8.nsg13_hv_pmos[gds]*@n.x1.xm10.nsg13_hv_pmos[gds]/(@n.x1.xm8.nsg13_hv_pmos[gm] + @n.x1.xm8.nsg13_hv_pmos[gmb])
let kf = @n.x1.xls.nsg13_hv_pmos[gm]/(@n.x1.xls.nsg13_hv_pmos[gm] + @n.x1.xls.nsg13_hv_pmos[gmb] + @n.x1.xls.nsg13_hv_pmos[gds])
let k5 = @n.x1.xm5.nsg13_hv_nmos[gm]/(@n.x1.xm5.nsg13_hv_nmos[gm] + @n.x1.xm5.nsg13_hv_nmos[gmb] + @n.x1.xm5.nsg13_hv_nmos[gds])
let kpf = kf*k5
let tpf = kpf*gn/(gn + gp)
let routd = 1/(gn*(1 - kpf) + gp)
let gaind = 20*log10(gmd*routd)
let tk = @n.x1.xna.nsg13_hv_pmos[tk]
let sw = 4*1.380649e-23*tk*0.7*(gmna + gmpa + kr*kr*(gmpb + gm3br + gm3cr) + kl*kl*(gmnb + gm3bl + gm3cl) + gm3al + gm3ar + gm9 + gm10)
let vnwd = sqrt(sw)/gmd*1e9
* random offset from the kit's Pelgrom coefficients, 7 mV um (NMOS) and 4.5 mV um (PMOS)
let sa = 4.5e-3/sqrt(20)
let sb = 4.5e-3/sqrt(80)
let s3a = 7e-3/sqrt(144)
let s3b = 7e-3/sqrt(108)
let s3c = 7e-3/sqrt(60)
let s9 = 4.5e-3/sqrt(48)
let vv = (gmna*sa)^2 + (gmpa*sa)^2 + (kr*gmpb*sb)^2 + (kl*gmnb*sb)^2 + (kr*gm3br*s3b)^2 + (kl*gm3bl*s3b)^2 + (kr*gm3cr*s3c)^2 + (kl*gm3cl*s3c)^2 + (gm3ar*s3a)^2 + (gm3al*s3a)^2 + (gm9*s9)^2 + (gm10*s9)^2
let vos3 = 3*sqrt(vv)/gmd*1e3
set vos_3sigma_derived_mv = $&vos3
* supply current, from the devices on VIN
let isupply = @n.x1.xtail.nsg13_hv_pmos[ids] + @n.x1.xm9.nsg13_hv_pmos[ids] + @n.x1.xm10.nsg13_hv_pmos[ids] + @n.x1.xlss.nsg13_hv_pmos[ids] + @n.x1.xcns.nsg13_hv_pmos[ids] + @n.x1.xcp.nsg13_hv_pmos[ids]
let isupply_ua = isupply*1e6
set isupply_derived_ua = $&isupply_ua
let gmd_us = gmd*1e6
let routd_m = routd/1e6
set gm_eff_derived_us = $&gmd_us
set rout_derived_mohm = $&routd_m
set gain_db_mid_derived = $&gaind
set vn_white_derived_nv = $&vnwd
set follower_gain_derived = $&kf
set pf_loop_gain_derived = $&tpf
echo "isupply_derived_ua = $isupply_derived_ua"
echo "gm_eff_derived_us = $gm_eff_derived_us"
echo "rout_derived_mohm = $rout_derived_mohm"
echo "gain_db_mid_derived = $gain_db_mid_derived"
echo "vn_white_derived_nv = $vn_white_derived_nv"
echo "vos_3sigma_derived_mv = $vos_3sigma_derived_mv"
echo "follower_gain_derived = $follower_gain_derived"
echo "pf_loop_gain_derived = $pf_loop_gain_derived"
.endc

.include $ROOT/cells/touna_levelshift.spice
.include $ROOT/cells/touna_bias.spice
.include $ROOT/cells/touna_ota.spice
.end

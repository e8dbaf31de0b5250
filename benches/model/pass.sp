TOUNA model parameters: pass device current limit and dropout resistance
.include $ROOT/cells/touna_pass.spice
.option method=gear reltol=1e-4
VIN vin 0 {vdd}
VPG pg 0 0
VOUT vout 0 1.2
XPASS vin pg vout fb 0 touna_pass
.control
set num_threads=1
op
let i_pass_max_ma = (i(VOUT) + v(vout)/30e3)*1e3
echo "i_pass_max_ma = $&i_pass_max_ma"
let vdrop = v(vin) - 0.05
alter VOUT dc = $&vdrop
op
let r_pass_ohm = (v(vin) - v(vout))/(i(VOUT) + v(vout)/30e3)
echo "r_pass_ohm = $&r_pass_ohm"
.endc
.end

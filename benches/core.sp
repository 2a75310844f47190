core amplifier transfer, swept up and down, and its operating point

.include build/receiver.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias
xcore vdda 0 in_p in_n casc_p casc_n tia_p tia_n ncore nfollow en tia_core
ctia_p tia_p 0 50f
ctia_n tia_n 0 50f

* differential input about the common mode of 0.71 vdda, through 1 kohm
vcm cm 0 {0.71*vdd}
vd dp cm dc 0
ed dn cm dp cm -1
rin_p dp in_p 1k
rin_n dn in_n 1k

.control
op
let vds1_minus_vdsat1_mv = (@n.xcore.xm1p.nsg13_lv_nmos[vds] - @n.xcore.xm1p.nsg13_lv_nmos[vdss]) * 1000
let cascode_gate_ff = @n.xcore.xm3p.nsg13_lv_nmos[cgg] * 1e15
let casc_v = v(casc_p)
let tail_v = v(xcore.tail)
echo "vds1_minus_vdsat1_mv = $&vds1_minus_vdsat1_mv"
echo "cascode_gate_ff = $&cascode_gate_ff"
echo "casc_v = $&casc_v"
echo "tail_v = $&tail_v"
* the kit's MOS subcircuit computes junction areas from w and ng when a netlist leaves them at 0
let pair_drain_area_pm2 = @n.xcore.xm1p.nsg13_lv_nmos[ad] * 1e12
echo "pair_drain_area_pm2 = $&pair_drain_area_pm2"

dc vd -0.04 0.04 0.0002
let out = v(casc_p) - v(casc_n)
meas dc cross_up_v when out=0 cross=1
dc vd 0.04 -0.04 -0.0002
let out = v(casc_p) - v(casc_n)
meas dc cross_down_v when out=0 cross=1
let hysteresis_mv = abs(dc1.cross_up_v - dc2.cross_down_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end

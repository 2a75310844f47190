core amplifier transfer, swept up and down, and its headroom

.include blocks/bias.sp
.include blocks/tia_core.sp

vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias
xcore vdda 0 in_p in_n casc_p casc_n tia_p tia_n ncore nfollow en tia_core
ctia_p tia_p 0 50f
ctia_n tia_n 0 50f

* differential input through 1 kohm, about the outputs' mean as in the receiver, where RF and the in_n
* divider carry no DC current; two resistors of RF's size from the outputs set that mean
xrcm_p casc_p cm 0 rppd w=2u l=9.4u b=0
xrcm_n casc_n cm 0 rppd w=2u l=9.4u b=0
vd dp cm dc 0
ed dn cm dp cm -1
rin_p dp in_p 1k
rin_n dn in_n 1k

* Replicas of the pair and cascode devices, biased from the core's own nets, give Vdsat.
* Probes of devices inside the core fail once it is extracted, because its devices are renumbered.
* Their sizes must equal xm1p and xm3p of tia_core (tests/test_bench_replicas.py).
xrep1p rep1p_d rep1p_g rep1p_s 0 sg13_lv_nmos w=48u l=0.13u ng=8
erep1p_d rep1p_d 0 xcore.drain_p 0 1
erep1p_g rep1p_g 0 in_p 0 1
erep1p_s rep1p_s 0 xcore.tail 0 1
xrep1n rep1n_d rep1n_g rep1n_s 0 sg13_lv_nmos w=48u l=0.13u ng=8
erep1n_d rep1n_d 0 xcore.drain_n 0 1
erep1n_g rep1n_g 0 in_n 0 1
erep1n_s rep1n_s 0 xcore.tail 0 1
xrep3p rep3p_d rep3p_g rep3p_s 0 sg13_lv_nmos w=60u l=0.2u ng=12
erep3p_d rep3p_d 0 casc_p 0 1
erep3p_g rep3p_g 0 xcore.gate_p 0 1
erep3p_s rep3p_s 0 xcore.drain_p 0 1
xrep3n rep3n_d rep3n_g rep3n_s 0 sg13_lv_nmos w=60u l=0.2u ng=12
erep3n_d rep3n_d 0 casc_n 0 1
erep3n_g rep3n_g 0 xcore.gate_n 0 1
erep3n_s rep3n_s 0 xcore.drain_n 0 1

.control
op
let pair_p_mv = (v(xcore.drain_p) - v(xcore.tail) - @n.xrep1p.nsg13_lv_nmos[vdss]) * 1000
let pair_n_mv = (v(xcore.drain_n) - v(xcore.tail) - @n.xrep1n.nsg13_lv_nmos[vdss]) * 1000
let pair_headroom_mv = min(pair_p_mv, pair_n_mv)
let cascode_p_mv = (v(casc_p) - v(xcore.drain_p) - @n.xrep3p.nsg13_lv_nmos[vdss]) * 1000
let cascode_n_mv = (v(casc_n) - v(xcore.drain_n) - @n.xrep3n.nsg13_lv_nmos[vdss]) * 1000
let cascode_headroom_mv = min(cascode_p_mv, cascode_n_mv)
let cascode_gate_ff = @n.xrep3p.nsg13_lv_nmos[cgg] * 1e15
let casc_v = v(casc_p)
let tail_v = v(xcore.tail)
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"
echo "cascode_gate_ff = $&cascode_gate_ff"
echo "casc_v = $&casc_v"
echo "tail_v = $&tail_v"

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

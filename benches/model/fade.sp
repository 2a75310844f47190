fast tail of the offset loop: its decay after the fall of fast and the opening of its switch

.include model_includes.spice
.include operating_point.spice

.param ton=20n toff=120n

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast_src 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0)
rfast fast_src fast 100
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

vtia_p tia_p 0 {tia_cm}
vtia_n tia_n 0 {tia_cm}
vpd pd 0 {pd_v}
xloop vdda 0 tia_p tia_n pd fast en nbias ploop vint vref offset_loop
* vint and gm1_out held where the loop settled, so the fast Gm's output sits at its running level
vhold vint 0 {vint_v}
vstage xloop.gm1_out 0 {gm1_out_v}

* fast tail
xrep_fast_tail xloop.tailf_sw xloop.pgmf vdda vdda replica_pmos w=48u l=1u ng=8

.save v(xloop.hold) @n.xrep_fast_tail.xm.nsg13_lv_pmos[ids]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 0.1n 900n
let itail = abs(@n.xrep_fast_tail.xm.nsg13_lv_pmos[ids])
wrdata fade.dat itail v(xloop.hold)
.endc
.end

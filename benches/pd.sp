power-down current of the receiver with the clock running

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp
.include benches/replicas.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* controls from the bench through 100 ohm, as in the other benches
ven en_src 0 0
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* tails of the injector, Gm2 and the first CML stage
xrep_inj_tail xrx.xinj.tail_sw xrx.ninj 0 0 replica_nmos w=20u l=0.5u ng=10
xrep_gm2_tail xrx.xloop.tail2g_sw xrx.ploop vdda vdda replica_pmos w=300u l=0.5u ng=50
xrep_cml1_tail xrx.xpost.cs1 xrx.xpost.pcml vdda vdda replica_pmos w=100u l=0.3u ng=25

.save i(vdda) i(vddd) @n.xrep_inj_tail.xm.nsg13_lv_nmos[ids] @n.xrep_gm2_tail.xm.nsg13_lv_pmos[ids] @n.xrep_cml1_tail.xm.nsg13_lv_pmos[ids]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 10p 60n
meas tran idd avg i(vdda) from=20n to=60n
meas tran iddd avg i(vddd) from=20n to=60n
let idd_ua = -idd * 1e6
let iddd_ua = -iddd * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"

* per-branch leaks, from the replicas
meas tran inj_tail avg @n.xrep_inj_tail.xm.nsg13_lv_nmos[ids] from=20n to=60n
meas tran gm2_tail avg @n.xrep_gm2_tail.xm.nsg13_lv_pmos[ids] from=20n to=60n
meas tran cml1_tail avg @n.xrep_cml1_tail.xm.nsg13_lv_pmos[ids] from=20n to=60n
let inj_tail_na = inj_tail * 1e9
let gm2_tail_na = abs(gm2_tail) * 1e9
let cml1_tail_na = abs(cml1_tail) * 1e9
echo "inj_tail_na = $&inj_tail_na"
echo "gm2_tail_na = $&gm2_tail_na"
echo "cml1_tail_na = $&cml1_tail_na"
.endc
.end

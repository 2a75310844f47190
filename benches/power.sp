analog supply power of the receiver while it slices PRBS7

.include build/receiver.spice
.include benches/replicas.sp
.include build/pd_prbs7_link.inc

.param ten=20n tfast_on=80n tfast_off=180n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
vclk clk_src 0 pulse(0 {vdd} 1.55n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xpd pd 0 pd_prbs7

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* every current-source tail, as a replica of its device
xrep_core_tail xrx.xcore.tail_sink xrx.ncore 0 0 replica_nmos w=200u l=0.5u ng=25
xrep_follow_p xrx.xcore.sink_p xrx.nfollow 0 0 replica_nmos w=80u l=0.5u ng=10
xrep_follow_n xrx.xcore.sink_n xrx.nfollow 0 0 replica_nmos w=80u l=0.5u ng=10
xrep_cml1_tail xrx.xpost.cs1 xrx.xpost.pcml vdda vdda replica_pmos w=100u l=0.3u ng=25
xrep_cml2_tail xrx.xpost.cs2 xrx.xpost.pcml vdda vdda replica_pmos w=100u l=0.3u ng=25
xrep_cml3_tail xrx.xpost.cs3 xrx.xpost.pcml vdda vdda replica_pmos w=100u l=0.3u ng=25
xrep_gm1_tail xrx.xloop.tail1_sw xrx.xloop.stage_pdio vdda vdda replica_pmos w=2u l=1u ng=1
xrep_stage_tail xrx.xloop.tail5_sw xrx.xloop.stage_pdio vdda vdda replica_pmos w=80u l=1u ng=40
xrep_gm2_tail xrx.xloop.tail2g_sw xrx.ploop vdda vdda replica_pmos w=300u l=0.5u ng=50
xrep_bias_amp_tail xrx.xbias.tail xrx.xbias.pgm vdda vdda replica_pmos w=6u l=1u ng=1

.save i(vdda) i(vddd) v(vdda) v(vddd)
.save @n.xrep_core_tail.xm.nsg13_lv_nmos[vds] @n.xrep_core_tail.xm.nsg13_lv_nmos[vdss]
.save @n.xrep_follow_p.xm.nsg13_lv_nmos[vds] @n.xrep_follow_p.xm.nsg13_lv_nmos[vdss]
.save @n.xrep_follow_n.xm.nsg13_lv_nmos[vds] @n.xrep_follow_n.xm.nsg13_lv_nmos[vdss]
.save @n.xrep_cml1_tail.xm.nsg13_lv_pmos[vds] @n.xrep_cml1_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_cml2_tail.xm.nsg13_lv_pmos[vds] @n.xrep_cml2_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_cml3_tail.xm.nsg13_lv_pmos[vds] @n.xrep_cml3_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_gm1_tail.xm.nsg13_lv_pmos[vds] @n.xrep_gm1_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_stage_tail.xm.nsg13_lv_pmos[vds] @n.xrep_stage_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_gm2_tail.xm.nsg13_lv_pmos[vds] @n.xrep_gm2_tail.xm.nsg13_lv_pmos[vdss]
.save @n.xrep_bias_amp_tail.xm.nsg13_lv_pmos[vds] @n.xrep_bias_amp_tail.xm.nsg13_lv_pmos[vdss]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 50p 300n
meas tran idd avg i(vdda) from=200n to=300n
meas tran iddd avg i(vddd) from=200n to=300n
let analog_mw = -idd * v(vdda)[0] * 1e3
let logic_uw = -iddd * v(vddd)[0] * 1e6
echo "analog_mw = $&analog_mw"
echo "vddd_uw = $&logic_uw"

* Vds - Vdsat of every current-source tail, its smallest value while the receiver slices with fast
* closed (200 to 300 ns), because the core tail and the follower sinks move with the data.
* The slicer tail is a switch, and the injector tail is off outside the self-test, so the selftest
* bench prints that one. The fast Gm1 tail is left out. Its gate is ramped on purpose after the fall
* of fast, so it fades over 350 to 400 ns (the model bench's fit) and still carries a share of its
* current in this window, set by that ramp rather than by its headroom.
let hr_core_tail_v = abs(@n.xrep_core_tail.xm.nsg13_lv_nmos[vds]) - abs(@n.xrep_core_tail.xm.nsg13_lv_nmos[vdss])
meas tran hr_core_tail_low min hr_core_tail_v from=200n to=300n
let hr_core_tail_mv = hr_core_tail_low * 1000
echo "hr_core_tail_mv = $&hr_core_tail_mv"
let hr_follow_p_v = abs(@n.xrep_follow_p.xm.nsg13_lv_nmos[vds]) - abs(@n.xrep_follow_p.xm.nsg13_lv_nmos[vdss])
meas tran hr_follow_p_low min hr_follow_p_v from=200n to=300n
let hr_follow_p_mv = hr_follow_p_low * 1000
echo "hr_follow_p_mv = $&hr_follow_p_mv"
let hr_follow_n_v = abs(@n.xrep_follow_n.xm.nsg13_lv_nmos[vds]) - abs(@n.xrep_follow_n.xm.nsg13_lv_nmos[vdss])
meas tran hr_follow_n_low min hr_follow_n_v from=200n to=300n
let hr_follow_n_mv = hr_follow_n_low * 1000
echo "hr_follow_n_mv = $&hr_follow_n_mv"
let hr_cml1_v = abs(@n.xrep_cml1_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_cml1_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_cml1_low min hr_cml1_v from=200n to=300n
let hr_cml1_mv = hr_cml1_low * 1000
echo "hr_cml1_mv = $&hr_cml1_mv"
let hr_cml2_v = abs(@n.xrep_cml2_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_cml2_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_cml2_low min hr_cml2_v from=200n to=300n
let hr_cml2_mv = hr_cml2_low * 1000
echo "hr_cml2_mv = $&hr_cml2_mv"
let hr_cml3_v = abs(@n.xrep_cml3_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_cml3_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_cml3_low min hr_cml3_v from=200n to=300n
let hr_cml3_mv = hr_cml3_low * 1000
echo "hr_cml3_mv = $&hr_cml3_mv"
let hr_gm1_v = abs(@n.xrep_gm1_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_gm1_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_gm1_low min hr_gm1_v from=200n to=300n
let hr_gm1_mv = hr_gm1_low * 1000
echo "hr_gm1_mv = $&hr_gm1_mv"
let hr_stage_v = abs(@n.xrep_stage_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_stage_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_stage_low min hr_stage_v from=200n to=300n
let hr_stage_mv = hr_stage_low * 1000
echo "hr_stage_mv = $&hr_stage_mv"
let hr_gm2_v = abs(@n.xrep_gm2_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_gm2_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_gm2_low min hr_gm2_v from=200n to=300n
let hr_gm2_mv = hr_gm2_low * 1000
echo "hr_gm2_mv = $&hr_gm2_mv"
let hr_bias_amp_v = abs(@n.xrep_bias_amp_tail.xm.nsg13_lv_pmos[vds]) - abs(@n.xrep_bias_amp_tail.xm.nsg13_lv_pmos[vdss])
meas tran hr_bias_amp_low min hr_bias_amp_v from=200n to=300n
let hr_bias_amp_mv = hr_bias_amp_low * 1000
echo "hr_bias_amp_mv = $&hr_bias_amp_mv"
let hr_min_mv = hr_core_tail_mv
let hr_min_mv = min(hr_min_mv, hr_follow_p_mv)
let hr_min_mv = min(hr_min_mv, hr_follow_n_mv)
let hr_min_mv = min(hr_min_mv, hr_cml1_mv)
let hr_min_mv = min(hr_min_mv, hr_cml2_mv)
let hr_min_mv = min(hr_min_mv, hr_cml3_mv)
let hr_min_mv = min(hr_min_mv, hr_gm1_mv)
let hr_min_mv = min(hr_min_mv, hr_stage_mv)
let hr_min_mv = min(hr_min_mv, hr_gm2_mv)
let hr_min_mv = min(hr_min_mv, hr_bias_amp_mv)
echo "hr_min_mv = $&hr_min_mv"
.endc
.end

analog supply power of the receiver while it slices PRBS7

.include build/receiver.spice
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

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout receiver
cdout dout 0 10f

.save i(vdda) i(vddd) v(vdda) v(vddd) v(xrx.xcore.tail_sink) v(xrx.xcore.sink_p) v(xrx.xcore.sink_n)

.control
tran 10p 300n
meas tran idd avg i(vdda) from=200n to=300n
meas tran iddd avg i(vddd) from=200n to=300n
let analog_mw = -idd * v(vdda)[0] * 1e3
let logic_uw = -iddd * v(vddd)[0] * 1e6
echo "analog_mw = $&analog_mw"
echo "vddd_uw = $&logic_uw"

* Vds - Vdsat of every current-source tail at the last point (300 ns, slicing with fast closed).
* The slicer tail is a switch, the fast Gm1 tail is off by then, and the injector tail is off
* outside the self-test, so the selftest bench prints that one.
* The core is drawn and its devices are renumbered on extraction, so its tails take Vdsat from their
* references in the bias block, which have the same finger and the same Vgs.
meas tran tail_sink_v find v(xrx.xcore.tail_sink) at=299n
meas tran sink_p_v find v(xrx.xcore.sink_p) at=299n
meas tran sink_n_v find v(xrx.xcore.sink_n) at=299n
let hr_core_tail_mv = (tail_sink_v - @n.xrx.xbias.xmrefcore.nsg13_lv_nmos[vdss]) * 1000
let hr_follow_p_mv = (sink_p_v - @n.xrx.xbias.xmreffollow.nsg13_lv_nmos[vdss]) * 1000
let hr_follow_n_mv = (sink_n_v - @n.xrx.xbias.xmreffollow.nsg13_lv_nmos[vdss]) * 1000
let hr_cml1_mv = (abs(@n.xrx.xpost.xmt1.nsg13_lv_pmos[vds]) - abs(@n.xrx.xpost.xmt1.nsg13_lv_pmos[vdss])) * 1000
let hr_cml2_mv = (abs(@n.xrx.xpost.xmt2.nsg13_lv_pmos[vds]) - abs(@n.xrx.xpost.xmt2.nsg13_lv_pmos[vdss])) * 1000
let hr_cml3_mv = (abs(@n.xrx.xpost.xmt3.nsg13_lv_pmos[vds]) - abs(@n.xrx.xpost.xmt3.nsg13_lv_pmos[vdss])) * 1000
let hr_gm1_mv = (abs(@n.xrx.xloop.xmt1.nsg13_lv_pmos[vds]) - abs(@n.xrx.xloop.xmt1.nsg13_lv_pmos[vdss])) * 1000
let hr_gm2_mv = (abs(@n.xrx.xloop.xmt3.nsg13_lv_pmos[vds]) - abs(@n.xrx.xloop.xmt3.nsg13_lv_pmos[vdss])) * 1000
let hr_bias_amp_mv = (abs(@n.xrx.xbias.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xrx.xbias.xmtail.nsg13_lv_pmos[vdss])) * 1000
echo "hr_core_tail_mv = $&hr_core_tail_mv"
echo "hr_follow_p_mv = $&hr_follow_p_mv"
echo "hr_follow_n_mv = $&hr_follow_n_mv"
echo "hr_cml1_mv = $&hr_cml1_mv"
echo "hr_cml2_mv = $&hr_cml2_mv"
echo "hr_cml3_mv = $&hr_cml3_mv"
echo "hr_gm1_mv = $&hr_gm1_mv"
echo "hr_gm2_mv = $&hr_gm2_mv"
echo "hr_bias_amp_mv = $&hr_bias_amp_mv"
let hr_min_mv = min(hr_core_tail_mv, min(hr_follow_p_mv, hr_follow_n_mv))
let hr_min_mv = min(hr_min_mv, min(hr_cml1_mv, min(hr_cml2_mv, hr_cml3_mv)))
let hr_min_mv = min(hr_min_mv, min(hr_gm1_mv, min(hr_gm2_mv, hr_bias_amp_mv)))
echo "hr_min_mv = $&hr_min_mv"
.endc
.end

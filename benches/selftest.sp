self-test through the injector, logic in Icarus by d_cosim, from power-down

.include build/receiver.spice
.include benches/replicas.sp

* en and start rise together at 20 ns, so the fast window covers the acquisition of the injector's mean
.param ten=20n tfast_on=80n tfast_off=180n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
vclk clk_src 0 pulse(0 {vdd} 1.55n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vddd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})
rstart start_src start 100

* dark photodiode
cpd pd 0 400f

* routed delays of the logic from its flow (make flow on commit b88b6cb): the slow Liberty corner's
* latest figures at slow and tt, the fast corner's earliest at fast
.param fast_logic = {vddd > 1.26 ? 1 : 0}
.param clock_latency = {fast_logic ? 0.1615n : 0.4182n}
.param inj_delay = {fast_logic ? 0.1860n : 0.5056n}
.param dout_path = {fast_logic ? 0.0345n : 0.0894n}

* The co-simulation can't take back an input event once the analog solver rejects the step it fell in,
* and events between the slicer's clock edges met rejected steps. So the logic's clock rises with the
* bench clock, and its falling edge, on which dout is sampled, comes late by the tree's latency less
* dout's input path. inj leaves through a digital delay that brings it to the pin at its routed time.
.param capture_shift = {clock_latency - dout_path}
vclk_logic clk_logic_src 0 pulse(0 {vddd} 1.55n 50p 50p {0.95n + capture_shift} 2n)
rclk_logic clk_logic_src clk_logic 50

* logic, with bridge and gate delays of 10 ps or less beside the routed ones
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model inj_output d_buffer rise_delay={inj_delay - 10p} fall_delay={inj_delay - 10p}
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10p t_fall=10p
.model self_test d_cosim simulation="ivlng" sim_args=["$ROOT/build/self_test_cosim.vvp"] delay=5p
abridge_in [clk_logic rst_n start dout] [clk_d rst_n_d start_d dout_d] to_logic
alogic [clk_d rst_n_d start_d dout_d]
+ [inj_d inj_en_d pass_d done_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d] self_test
ainj_pin inj_d inj_pin_d inj_output
abridge_out [inj_pin_d inj_en_d pass_d done_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d]
+ [inj_logic inj_en_logic pass done e7 e6 e5 e4 e3 e2 e1 e0] from_logic

* kit buffers give inj and inj_en real edges
xbuf_inj inj inj_logic vddd 0 sg13g2_buf_1
xbuf_inj_en inj_en inj_en_logic vddd 0 sg13g2_buf_1

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* correction current and the injector tail
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4
xrep_inj_tail xrx.xinj.tail_sw xrx.ninj 0 0 replica_nmos w=20u l=0.5u ng=10

.save v(vddd) v(pass) v(done) v(e7) v(e6) v(e5) v(e4) v(e3) v(e2) v(e1) v(e0) v(dout) v(inj) @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
+ @n.xrep_inj_tail.xm.nsg13_lv_nmos[vds] @n.xrep_inj_tail.xm.nsg13_lv_nmos[vdss]

* The self-test's figures are a flag, a count and the injector tail's lowest headroom, which moved by under
* 0.6 mV at ngspice's default tolerance, so this bench overrides the project's tighter one and runs 1.6
* times faster.
.options reltol=1e-3 klu

.control
tran 50p 745n
let icor_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
* the checker locks 100 clocks after start
meas tran icor_lock_ua find icor_ua at=220n
meas tran icor_end_ua avg icor_ua from=500n to=740n
* Vds - Vdsat of the injector tail while it runs, the one tail that the power bench can't see
let hr_inj_v = @n.xrep_inj_tail.xm.nsg13_lv_nmos[vds] - @n.xrep_inj_tail.xm.nsg13_lv_nmos[vdss]
meas tran hr_inj_min_v min hr_inj_v from=400n to=600n
let hr_inj_mv = hr_inj_min_v * 1000
echo "hr_inj_mv = $&hr_inj_mv"
* inj's edge after the rising clock edge that launched it, at the injector's input
meas tran t_inj when v(inj)=0.6 rise=3
let inj_after_clock_ns = ((t_inj - 1.575e-9) - 2e-9 * floor((t_inj - 1.575e-9) / 2e-9)) * 1e9
echo "inj_after_clock_ns = $&inj_after_clock_ns"
meas tran t_done when v(done)=0.6 rise=1
let done_ns = (t_done - 20n) * 1e9
echo "done_ns = $&done_ns"

meas tran pass_v find v(pass) at=742n
meas tran e0_v find v(e0) at=742n
meas tran e1_v find v(e1) at=742n
meas tran e2_v find v(e2) at=742n
meas tran e3_v find v(e3) at=742n
meas tran e4_v find v(e4) at=742n
meas tran e5_v find v(e5) at=742n
meas tran e6_v find v(e6) at=742n
meas tran e7_v find v(e7) at=742n
let half = v(vddd)[0] / 2
let pass = pass_v gt half
let errors = (e0_v gt half) + 2 * (e1_v gt half) + 4 * (e2_v gt half) + 8 * (e3_v gt half)
let errors = errors + 16 * (e4_v gt half) + 32 * (e5_v gt half) + 64 * (e6_v gt half) + 128 * (e7_v gt half)
echo "pass = $&pass"
echo "errors = $&errors"
.endc
.end

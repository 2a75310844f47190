bias start-up of the receiver after a supply ramp and after enable

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp
.include benches/replicas.sp

* supply ramps in 1 us with en high, en drops at 1.5 us and rises again at 1.7 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven en_src 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.5001u 0 1.7u 0 1.7001u {vdd})
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
* clock held low to keep the run short; the bias does not see it
vclk clk_src 0 0
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* the core tail's bias current
xrep_copycore xrx.ncore xrx.xbias.mirror vdda vdda replica_pmos w=12u l=0.5u ng=4

.save v(vdda) v(en) @n.xrep_copycore.xm.nsg13_lv_pmos[ids]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 0.5n 2u
* the core tail's bias current, at the bias block's output
let itail = abs(@n.xrep_copycore.xm.nsg13_lv_pmos[ids])
meas tran itail_ramp_final avg itail from=1.4u to=1.5u
meas tran itail_enable_final avg itail from=1.9u to=2u
let itail_ramp_ua = itail_ramp_final * 1e6
echo "itail_ramp_ua = $&itail_ramp_ua"

* last exit from the 5% band
let outside_ramp = abs(itail / itail_ramp_final - 1) > 0.05
let outside_enable = abs(itail / itail_enable_final - 1) > 0.05
meas tran t_ramp when outside_ramp=0.5 fall=last from=0 to=1.5u
meas tran t_enable when outside_enable=0.5 fall=last from=1.7u to=2u
let settle_ramp_ns = max(0, (t_ramp - 1u) * 1e9)
let settle_enable_ns = (t_enable - 1.7u) * 1e9
let settle_ns = max(settle_ramp_ns, settle_enable_ns)
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_enable_ns = $&settle_enable_ns"
echo "settle_ns = $&settle_ns"
.endc
.end

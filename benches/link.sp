link from power-down: PRBS7 light at 500 Mb/s, wake-up and bit errors

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp
.include benches/replicas.sp
.include build/pd_prbs7_link.inc

* timing: en rises at 20 ns, fast opens once in_n has settled
.param ten=20n tfast_on=80n tfast_off=180n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controls from the bench, 100 ps edges through 100 ohm
ven en_src en_step pwl(0 0 {ten} 0 {ten+100p} {vdd})
* raised only for the operating point at the mean light, before the run
.param dc_point=0
vendc en_step 0 dc {vdd * dc_point}
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
* clock rises 1.6 ns into each bit, where the eye at the slicer is open
.param tclk=1.55n
vclk clk_src 0 pulse(0 {vdd} {tclk} 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

* photodiode: PRBS7 from the rise of en, 400 fF
cpd pd 0 400f
xpd pd 0 pd_prbs7
* mean light, only for the operating point before the run
ipdmean pd 0 dc {100u * 64 / 127 * dc_point}

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input, through a probe of its current
vrssi rssi_out rssi_load dc 0
rrssi rssi_load 0 40k
crssi rssi_load 0 1p
cdout dout 0 10f

* correction current at Gm2's pd side, and the core tail's bias current
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4
xrep_copycore xrx.ncore xrx.xbias.mirror vdda vdda replica_pmos w=12u l=0.5u ng=4


.save v(clk) v(dout) v(xrx.tia_p) v(xrx.tia_n) v(xrx.in_n) @n.xrep_gm2.xm.nsg13_lv_pmos[ids] @n.xrep_copycore.xm.nsg13_lv_pmos[ids] i(vdda) i(vrssi)


* ngspice's default solver: with KLU the operating point at the mean light failed at a mismatch sample
* (a singular matrix at a logic node of the offset loop), and the run takes about as long without it
.control
* DC reading at the PRBS7 mean (64 ones in 127 bits), enabled and in normal mode
alterparam dc_point=1
reset
op
let tia_dc_mv = (v(xrx.tia_p) - v(xrx.tia_n)) * 1000
let rssi_dc_ua = 10 * abs(i(vrssi)) * 1e6
echo "rssi_dc_ua = $&rssi_dc_ua"
echo "tia_dc_mv = $&tia_dc_mv"
set rssi_dc = "$&rssi_dc_ua"
set tia_dc = "$&tia_dc_mv"
alterparam dc_point=0
reset

tran 50p 520n
let icor_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
let itail_ua = abs(@n.xrep_copycore.xm.nsg13_lv_pmos[ids]) * 1e6
meas tran icor_60ns_ua find icor_ua at=80n
meas tran icor_100ns_ua find icor_ua at=120n
meas tran icor_fast_fall_ua find icor_ua at=180n
* the fast tail has faded by 440 ns
meas tran icor_end_ua avg icor_ua from=440n to=520n
meas tran itail_final_ua avg itail_ua from=400n to=520n
let itail_low = 0.95 * itail_final_ua
meas tran t_tail when itail_ua=itail_low rise=1
let bias_ns = (t_tail - 20e-9) * 1e9
echo "bias_ns = $&bias_ns"
* PRBS7 carries 64 ones in 127 bits
let offset_ua = icor_end_ua - 100 * 64 / 127
echo "offset_ua = $&offset_ua"
let icor_error_ua = abs(offset_ua)
echo "icor_error_ua = $&icor_error_ua"
* Signal strength at the end of the run against the DC reading. An operating point whose loop left
* the TIA output more than a few mV off, further than Gm1's offset reaches, gives no figure.
let rssi_tran_ua = 10 * abs(i(vrssi)) * 1e6
meas tran rssi_end_ua avg rssi_tran_ua from=440n to=520n
echo "rssi_end_ua = $&rssi_end_ua"
let rssi_dc_ua = $rssi_dc
let tia_dc_mv = $tia_dc
if abs(tia_dc_mv) < 5
  let rssi_settle_pct = abs(rssi_end_ua - rssi_dc_ua) / rssi_dc_ua * 100
  echo "rssi_settle_pct = $&rssi_settle_pct"
else
  echo "loop not settled in the operating point at the mean light"
end
wrdata link.dat v(clk) v(dout)
.endc
.end

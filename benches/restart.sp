bias restart of the receiver after short power-downs

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp
.include benches/replicas.sp

* en rises at 10 ns, the normal wake. It then falls for 1, 2, 5, 8, 12, 20 and 50 ns, each time
* 200 ns after it last rose, with 0.1 ns edges. The specification sets no least time in power-down.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd}
+ 210n {vdd} 210.1n 0 211n 0 211.1n {vdd}
+ 411n {vdd} 411.1n 0 413n 0 413.1n {vdd}
+ 613n {vdd} 613.1n 0 618n 0 618.1n {vdd}
+ 818n {vdd} 818.1n 0 826n 0 826.1n {vdd}
+ 1026n {vdd} 1026.1n 0 1038n 0 1038.1n {vdd}
+ 1238n {vdd} 1238.1n 0 1258n 0 1258.1n {vdd}
+ 1458n {vdd} 1458.1n 0 1508n 0 1508.1n {vdd})
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
* clock held low to keep the run short; the bias does not see it
vclk clk_src 0 0
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

* the mean of the 0 to 100 uA burst as DC light
ipd pd 0 dc 50u
cpd pd 0 400f
xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* the core tail's bias current, from the V/R mirror
xrep_copycore xrx.ncore xrx.xbias.mirror vdda vdda replica_pmos w=12u l=0.5u ng=4

.save v(en) i(vdda) v(xrx.nbias) v(xrx.ncore) v(xrx.nfollow) v(xrx.ncml) v(xrx.ploop) v(xrx.ninj)
+ @n.xrep_copycore.xm.nsg13_lv_pmos[ids]

* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 0.5n 1.708u
let itail = abs(@n.xrep_copycore.xm.nsg13_lv_pmos[ids])
let idd = -i(vdda)

* the normal wake, read 180 to 200 ns after en rose
meas tran ref_itail avg itail from=190n to=210n
meas tran ref_idd avg idd from=190n to=210n
meas tran ref_nbias avg v(xrx.nbias) from=190n to=210n
meas tran ref_ncore avg v(xrx.ncore) from=190n to=210n
meas tran ref_nfollow avg v(xrx.nfollow) from=190n to=210n
meas tran ref_ncml avg v(xrx.ncml) from=190n to=210n
meas tran ref_ploop avg v(xrx.ploop) from=190n to=210n
meas tran ref_ninj avg v(xrx.ninj) from=190n to=210n
let ref_itail_ua = ref_itail * 1e6
let ref_idd_ua = ref_idd * 1e6
let ref_nbias_mv = ref_nbias * 1000
echo "ref_itail_ua = $&ref_itail_ua"
echo "ref_idd_ua = $&ref_idd_ua"
echo "ref_nbias_mv = $&ref_nbias_mv"

* each power-down, read over the same window after en rose again
* A restart passes when the core tail's current and the supply current are within 5% of the
* normal wake's and every bias line within 5 mV of it. A dead core leaves them near zero.
let failures = 0
let worst_itail_pct = 0
let worst_idd_pct = 0
let worst_shift_mv = 0
compose rises values 211n 413n 618n 826n 1038n 1258n 1508n
compose widths values 1 2 5 8 12 20 50
let k = 0
while k < 7
  let t_from = rises[k] + 180n
  let t_to = rises[k] + 200n
  let width = widths[k]
  * a failed meas keeps its old value: clear each one first
  let c_itail = -1
  let c_idd = -1
  let c_nbias = -1
  let c_ncore = -1
  let c_nfollow = -1
  let c_ncml = -1
  let c_ploop = -1
  let c_ninj = -1
  meas tran c_itail avg itail from=$&t_from to=$&t_to
  meas tran c_idd avg idd from=$&t_from to=$&t_to
  meas tran c_nbias avg v(xrx.nbias) from=$&t_from to=$&t_to
  meas tran c_ncore avg v(xrx.ncore) from=$&t_from to=$&t_to
  meas tran c_nfollow avg v(xrx.nfollow) from=$&t_from to=$&t_to
  meas tran c_ncml avg v(xrx.ncml) from=$&t_from to=$&t_to
  meas tran c_ploop avg v(xrx.ploop) from=$&t_from to=$&t_to
  meas tran c_ninj avg v(xrx.ninj) from=$&t_from to=$&t_to
  let itail_pct = abs(c_itail / ref_itail - 1) * 100
  let idd_pct = abs(c_idd / ref_idd - 1) * 100
  let shift = max(abs(c_nbias - ref_nbias), abs(c_ncore - ref_ncore))
  let shift = max(shift, abs(c_nfollow - ref_nfollow))
  let shift = max(shift, abs(c_ncml - ref_ncml))
  let shift = max(shift, abs(c_ploop - ref_ploop))
  let shift = max(shift, abs(c_ninj - ref_ninj))
  let shift_mv = shift * 1000
  let c_itail_ua = c_itail * 1e6
  echo "power-down of $&width ns: core tail $&c_itail_ua uA, off by $&itail_pct%, supply off by $&idd_pct%, largest bias line shift $&shift_mv mV"
  if itail_pct > 5 | idd_pct > 5 | shift_mv > 5
    let failures = failures + 1
    echo "power-down of $&width ns: the bias did not come back"
  end
  let worst_itail_pct = max(worst_itail_pct, itail_pct)
  let worst_idd_pct = max(worst_idd_pct, idd_pct)
  let worst_shift_mv = max(worst_shift_mv, shift_mv)
  let k = k + 1
end
echo "restart_failures = $&failures"
echo "restart_itail_pct = $&worst_itail_pct"
echo "restart_idd_pct = $&worst_idd_pct"
echo "restart_shift_mv = $&worst_shift_mv"
.endc
.end

residual offset with the offset loop settled, referred to the photodiode current

.include build/receiver.spice
.include benches/replicas.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 {vdd}
ren en_src en 100
vfast fast_src 0 dc 0
rfast fast_src fast 100
* clock low holds the slicer in reset
vclk clk_src 0 0
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* correction current at Gm2's pd side
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

* photodiode at the mean of the PRBS7 light, with a test signal for the gain
cpd pd 0 400f
ipd pd 0 dc {100u * 64 / 127} ac 1

.control
save all @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
op
let amp_op_mv = (v(xrx.amp_p) - v(xrx.amp_n)) * 1000
let tia_offset_mv = (v(xrx.tia_p) - v(xrx.tia_n)) * 1000
let icor_error_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6 - 100 * 64 / 127
set amp_op = "$&amp_op_mv"
echo "tia_offset_mv = $&tia_offset_mv"
echo "icor_error_ua = $&icor_error_ua"

* transimpedance to the post-amplifier outputs, above the loop's corner and below the TIA's
ac lin 1 10meg 10meg
let gain = real(v(xrx.amp_p) - v(xrx.amp_n))
let gain_kohm = gain / 1000
echo "gain_kohm = $&gain_kohm"
* light as much as the offset moves the sliced level
let offset_ua = $amp_op / gain * 1000
echo "offset_ua = $&offset_ua"
let offset_abs_ua = abs(offset_ua)
echo "offset_abs_ua = $&offset_abs_ua"

* Dark end: a continuation sweep from the mean light down to none. A loop that still holds the TIA
* output where it held it at the mean light has settled; one that ran out of range or gain has not,
* and then no figure is printed.
dc ipd 50.3937u 0 -10.07874u
let tia_mv = (v(xrx.tia_p) - v(xrx.tia_n)) * 1000
let dark_tia_shift_mv = tia_mv[5] - tia_mv[0]
echo "dark_tia_shift_mv = $&dark_tia_shift_mv"
let dark_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids][5] * 1e6
if abs(dark_tia_shift_mv) <= 1
  echo "dark_correction_ua = $&dark_ua"
else
  echo "loop not settled with no light: correction $&dark_ua uA"
end
.endc
.end

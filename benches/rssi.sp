signal-strength reading against DC light, with the offset loop settled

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
cdout dout 0 10f
* signal-strength output into an ADC input, through a probe of its current
vrssi rssi_out rssi_load dc 0
rrssi rssi_load 0 40k
crssi rssi_load 0 1p

* correction current at Gm2's pd side
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

* photodiode, DC light
cpd pd 0 400f
ipd pd 0 dc {100u * 64 / 127}

.control
* Two continuation sweeps of the light in 5 uA steps, from 50 uA down to dark and up to 100 uA: each
* point starts from the one before, which converges in seconds where six fresh operating points took a
* minute and could fall back to a transient one. tools/op_check.py fails the run on any such fallback
* in the log.
save all @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
dc ipd 50u 0 -5u
let reading_down = 10 * abs(i(vrssi)) * 1e6
let icor_down = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
let tia_down = (v(xrx.tia_p) - v(xrx.tia_n)) * 1000
dc ipd 50u 100u 5u
let reading_up = 10 * abs(i(vrssi)) * 1e6
let icor_up = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
let tia_up = (v(xrx.tia_p) - v(xrx.tia_n)) * 1000
let tia_50 = dc1.tia_down[0]

* A point has settled where the loop holds the TIA output within 1 mV of where it holds it at 50 uA,
* since Gm1's offset moves every point alike. The 50 uA point itself has settled where that output is
* within 5 mV of zero, further than Gm1's offset reaches. With mismatch, a part whose loop would have to
* sink current in the dark rests at zero correction there, which leaves the 50 uA figure standing.
compose light values 0 5 10 25 50 100
set worst = 0
set unsettled = 0
set measured = 0
let index = 0
while index < 6
  let light_ua = light[index]
  if light_ua <= 50
    let point = (50 - light_ua) / 5
    let reading = dc1.reading_down[point]
    let correction = dc1.icor_down[point]
    let shift = dc1.tia_down[point] - tia_50
  else
    let point = (light_ua - 50) / 5
    let reading = dc2.reading_up[point]
    let correction = dc2.icor_up[point]
    let shift = dc2.tia_up[point] - tia_50
  end
  let error_ua = reading - light_ua
  let scale_ua = light_ua
  if scale_ua < 10
    let scale_ua = 10
  end
  let error_pct = abs(error_ua) / scale_ua * 100
  echo "light $&light_ua uA: reading $&reading uA, correction $&correction uA, TIA output shift $&shift mV"
  if abs(shift) > 1
    let count = $unsettled + 1
    set unsettled = "$&count"
    echo "loop not settled at $&light_ua uA"
  end
  let previous = $worst
  if error_pct > previous
    set worst = "$&error_pct"
  end
  if light_ua = 0
    set dark_reading = "$&reading"
  end
  if light_ua = 50
    let signed_pct = error_ua / light_ua * 100
    set error_50 = "$&signed_pct"
  end
  let count = $measured + 1
  set measured = "$&count"
  let index = index + 1
end
echo "unsettled_points = $unsettled"
echo "measured_points = $measured"
let tia_50_mv = tia_50
if abs(tia_50_mv) < 5
  echo "rssi_error_50_pct = $error_50"
else
  echo "loop not settled at 50 uA: TIA output $&tia_50_mv mV"
end
if $unsettled = 0 & $measured = 6
  echo "dark_reading_ua = $dark_reading"
  echo "rssi_error_pct = $worst"
end
.endc
.end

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
* Gm1's output pair device and mirror, whose difference is the current into the integrator
xrep_gm1_source xrx.vint xrx.xloop.sense_p xrx.xloop.tail1 vdda replica_pmos w=40u l=1u ng=8
xrep_gm1_sink xrx.vint xrx.xloop.mirror 0 0 replica_nmos w=1u l=8u

* photodiode, DC light
cpd pd 0 400f
ipd pd 0 dc 0

.control
* One continuation sweep of the light in 5 uA steps: each point starts from the one before, which
* converges in seconds where six fresh operating points took a minute and could fall back to a
* transient one. tools/op_check.py fails the run on any such fallback in the log.
save i(vrssi) @n.xrep_gm2.xm.nsg13_lv_pmos[ids] @n.xrep_gm1_source.xm.nsg13_lv_pmos[ids]
+ @n.xrep_gm1_sink.xm.nsg13_lv_nmos[ids]
dc ipd 0 100u 5u
let reading_ua = 10 * abs(i(vrssi)) * 1e6
let icor_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
let gm1_ua = (@n.xrep_gm1_source.xm.nsg13_lv_pmos[ids] - @n.xrep_gm1_sink.xm.nsg13_lv_nmos[ids]) * 1e6

* Each point checks that Gm1 feeds the integrator under 0.1 uA, so the loop has settled.
compose light values 0 5 10 25 50 100
set worst = 0
set unsettled = 0
set measured = 0
let index = 0
while index < 6
  let light_ua = light[index]
  let point = light_ua / 5
  let reading = reading_ua[point]
  let correction = icor_ua[point]
  let gm1 = gm1_ua[point]
  let error_ua = reading - light_ua
  let scale_ua = light_ua
  if scale_ua < 10
    let scale_ua = 10
  end
  let error_pct = abs(error_ua) / scale_ua * 100
  echo "light $&light_ua uA: reading $&reading uA, correction $&correction uA, Gm1 output $&gm1 uA"
  if abs(gm1) > 0.1
    let count = $unsettled + 1
    set unsettled = "$&count"
    echo "loop not settled at $&light_ua uA"
  end
  let previous = $worst
  if error_pct > previous
    set worst = "$&error_pct"
  end
  if light_ua = 0
    set dark = "$&correction"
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
if $unsettled = 0 & $measured = 6
  echo "dark_correction_ua = $dark"
  echo "dark_reading_ua = $dark_reading"
  echo "rssi_error_pct = $worst"
  echo "rssi_error_50_pct = $error_50"
end
.endc
.end

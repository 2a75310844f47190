noise of the receiver referred to the photodiode input, an estimate from .noise

.include build/receiver.spice

* supplies and controls
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 {vdd}
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
vclk clk_src 0 0
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

* photodiode at the mean of the PRBS7 light
cpd pd 0 400f
ipd pd 0 dc 50u ac 1

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

.control
ac lin 1 50e6 50e6
let zt = v(xrx.tia_p) - v(xrx.tia_n)
let zt_ohm = mag(zt)
echo "zt_ohm = $&zt_ohm"
set zt_value = "$&zt_ohm"
noise v(xrx.tia_p, xrx.tia_n) ipd dec 20 1e6 1e9 1
setplot noise2
let out_rms_uv = onoise_total * 1e6
let in_rms_ua = onoise_total / $zt_value * 1e6
echo "out_rms_uv = $&out_rms_uv"
echo "in_rms_ua = $&in_rms_ua"
.endc
.end

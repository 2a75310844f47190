step response of the TIA to a small step of the light, with the offset loop's correction held

.include model_includes.spice
.include operating_point.spice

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

* 10 uA step around the mean light of zt.sp, with a 10 ps edge at 5 ns
cpd pd 0 400f
ipd pd 0 pwl(0 45u 5n 45u 5.01n 55u)

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input
rrssi rssi 0 40k
crssi rssi 0 1p
cdout dout 0 10f

* vint held where the loop settled in zt.sp keeps Gm2's current and its drain's pull on pd
vhold xrx.vint 0 {vint_v}

.save v(xrx.tia_p) v(xrx.tia_n)

.options klu
.control
tran 5p 25n
let vout = v(xrx.tia_p) - v(xrx.tia_n)
wrdata step.dat vout
.endc
.end

small-signal transimpedance, in_n gain and limiter of the receiver with 400 fF at the input

.include model_includes.spice

* supplies and controls, receiving with the loop in normal mode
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

* test current into in_n, off for the transimpedance
iinn 0 xrx.in_n dc 0 ac 0

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input
rrssi rssi 0 40k
crssi rssi 0 1p
cdout dout 0 10f

.control
op
let tia_cm = (v(xrx.tia_p) + v(xrx.tia_n)) / 2
let pd_v = v(pd)
let vref_v = v(xrx.vref)
let vint_v = v(xrx.vint)
let gm1_out_v = v(xrx.xloop.gm1_out)
let amp_cm = (v(xrx.amp_p) + v(xrx.amp_n)) / 2
echo "op tia_cm = $&tia_cm"
echo "op pd_v = $&pd_v"
echo "op vref_v = $&vref_v"
echo "op vint_v = $&vint_v"
echo "op gm1_out_v = $&gm1_out_v"
echo "op amp_cm = $&amp_cm"

ac dec 40 1meg 5g
let zt = v(xrx.tia_p) - v(xrx.tia_n)
let amp = v(xrx.amp_p) - v(xrx.amp_n)
let zt_mag = mag(zt)
let zt_phase = cph(zt)
let limiter_mag = mag(amp / zt)
let limiter_phase = cph(amp / zt)
wrdata zt.dat zt_mag zt_phase limiter_mag limiter_phase
meas ac zin_ohm find vm(pd) at=10e6
echo "ac zin_ohm = $&zin_ohm"

* in_n to pd, with the test current alone
alter ipd acmag=0
alter iinn acmag=1
ac lin 1 5meg 5meg
let pd_per_inn = real(v(pd) / v(xrx.in_n))
echo "ac pd_per_inn = $&pd_per_inn"
.endc
.end

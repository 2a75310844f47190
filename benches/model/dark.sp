dark wake-up of the receiver: bias start-up, in_n settling, the kick on the loop's reference and vint's start

.include model_includes.spice

.param ten=20n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
* clock held low to keep the run short; in_n and the bias do not see it
vclk clk_src 0 0
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input
rrssi rssi 0 40k
crssi rssi 0 1p
cdout dout 0 10f

* core tail bias and correction current
xrep_copycore xrx.ncore xrx.xbias.mirror vdda vdda replica_pmos w=12u l=0.5u ng=4
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

.save v(xrx.vref) v(xrx.vint) v(xrx.in_n) v(xrx.tia_p) v(xrx.tia_n) @n.xrep_copycore.xm.nsg13_lv_pmos[ids] @n.xrep_gm2.xm.nsg13_lv_pmos[ids]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 20p 160n
let vout = v(xrx.tia_p) - v(xrx.tia_n)
let itail = abs(@n.xrep_copycore.xm.nsg13_lv_pmos[ids])
let icor = @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
wrdata dark.dat v(xrx.in_n) vout itail v(xrx.vref) icor v(xrx.vint)
.endc
.end

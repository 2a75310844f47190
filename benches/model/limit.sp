large-signal transfer of the TIA: differential output against the input current, offset loop held off

.include model_includes.spice

* supplies and controls, receiving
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

* net input current, drawn out of pd, and sourced into it at negative values as the correction is
cpd pd 0 400f
ipd pd 0 dc 0

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input
rrssi rssi 0 40k
crssi rssi 0 1p
cdout dout 0 10f

* vint at vdda turns Gm2's pd-side device off, so the swept source is the whole input
vhold xrx.vint 0 {vdd}
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

.control
dc ipd -200u 300u 2u
let vout = v(xrx.tia_p) - v(xrx.tia_n)
let icor = @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
wrdata limit.dat vout icor
.endc
.end

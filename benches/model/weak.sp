transistor wake-up on the weak burst, PRBS7 light of 0 to 20 uA at 500 Mb/s, to 200 ns after en and 16 bits more

.include model_includes.spice
.include pd_prbs7.inc

.param ten=20n tfast_on=80n tfast_off=180n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controls, 100 ps edges through 100 ohm
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
vclk clk_src 0 pulse(0 {vdd} 1.55n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

* photodiode
cpd pd 0 400f
xpd pd 0 pd_prbs7

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input
rrssi rssi 0 40k
crssi rssi 0 1p
cdout dout 0 10f

* correction current, fast tail and core tail bias
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4
xrep_fast_tail xrx.xloop.tailf_sw xrx.xloop.pgmf vdda vdda replica_pmos w=48u l=1u ng=8
xrep_copycore xrx.ncore xrx.xbias.mirror vdda vdda replica_pmos w=12u l=0.5u ng=4

.save v(clk) v(dout) v(xrx.vint) v(xrx.in_n) v(xrx.in_p) v(xrx.tia_p) v(xrx.tia_n) @n.xrep_gm2.xm.nsg13_lv_pmos[ids] @n.xrep_fast_tail.xm.nsg13_lv_pmos[ids] @n.xrep_copycore.xm.nsg13_lv_pmos[ids]


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 50p 280n
let icor = @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
let ifast = abs(@n.xrep_fast_tail.xm.nsg13_lv_pmos[ids])
let itail = abs(@n.xrep_copycore.xm.nsg13_lv_pmos[ids])
let vout = v(xrx.tia_p) - v(xrx.tia_n)
wrdata weak.dat v(clk) v(dout) v(xrx.in_n) vout icor ifast itail
wrdata weak_vint.dat v(xrx.vint)
.endc
.end

weak link from power-down: PRBS7 light of 0 to 20 uA at 500 Mb/s, wake-up and bit errors

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp
.include benches/replicas.sp
.include build/pd_prbs7_weak.inc

* timing as in the link bench: en rises at 20 ns, fast opens once in_n has settled
.param ten=20n tfast_on=80n tfast_off=180n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controls from the bench, 100 ps edges through 100 ohm
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
* clock rises 1.6 ns into each bit, where the eye at the slicer is open
.param tclk=1.55n
vclk clk_src 0 pulse(0 {vdd} {tclk} 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

* photodiode: PRBS7 from the rise of en, 400 fF
cpd pd 0 400f
xpd pd 0 pd_prbs7

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* correction current at Gm2's pd side
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

.save v(clk) v(dout) @n.xrep_gm2.xm.nsg13_lv_pmos[ids]

.options klu
.control
* 360 ns leaves at least 100 bits after a wake-up within the 200 ns limit
tran 50p 360n
let icor_ua = @n.xrep_gm2.xm.nsg13_lv_pmos[ids] * 1e6
meas tran icor_fast_on_ua find icor_ua at=80n
meas tran icor_fast_fall_ua avg icor_ua from=178n to=180n
* PRBS7 carries 64 ones in 127 bits
let fall_error_ua = icor_fast_fall_ua - 20 * 64 / 127
echo "fall_error_ua = $&fall_error_ua"
wrdata weak.dat v(clk) v(dout)
.endc
.end

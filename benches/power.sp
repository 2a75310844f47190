analog supply power of the receiver while it slices PRBS7

.include build/receiver.spice
.include build/pd_prbs7_link.inc

.param ten=20n tfast_on=80n tfast_off=180n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tfast_on} 0 {tfast_on+100p} {vdd} {tfast_off} {vdd} {tfast_off+100p} 0)
rfast fast_src fast 100
vclk clk_src 0 pulse(0 {vdd} 1.55n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xpd pd 0 pd_prbs7

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout receiver
cdout dout 0 10f

.save i(vdda) i(vddd) v(vdda) v(vddd)

.control
tran 10p 300n
meas tran idd avg i(vdda) from=200n to=300n
meas tran iddd avg i(vddd) from=200n to=300n
let analog_mw = -idd * v(vdda)[0] * 1e3
let logic_uw = -iddd * v(vddd)[0] * 1e6
echo "analog_mw = $&analog_mw"
echo "vddd_uw = $&logic_uw"
.endc
.end

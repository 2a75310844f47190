power-down current of the receiver with the clock running

.include build/receiver.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 0
vfast fast 0 0
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vinj inj 0 0
vinj_en inj_en 0 0

cpd pd 0 400f
xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout receiver
cdout dout 0 10f

.save i(vdda) i(vddd) @n.xrx.xcore.xm5.nsg13_lv_nmos[ids] @n.xrx.xcore.xm8p.nsg13_lv_nmos[ids] @n.xrx.xcore.xm8n.nsg13_lv_nmos[ids] @n.xrx.xinj.xmtail.nsg13_lv_nmos[ids]

.control
tran 10p 60n
meas tran idd avg i(vdda) from=20n to=60n
meas tran iddd avg i(vddd) from=20n to=60n
let idd_ua = -idd * 1e6
let iddd_ua = -iddd * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"

* per-branch currents
meas tran core_tail avg @n.xrx.xcore.xm5.nsg13_lv_nmos[ids] from=20n to=60n
meas tran follow_p avg @n.xrx.xcore.xm8p.nsg13_lv_nmos[ids] from=20n to=60n
meas tran follow_n avg @n.xrx.xcore.xm8n.nsg13_lv_nmos[ids] from=20n to=60n
meas tran inj_tail avg @n.xrx.xinj.xmtail.nsg13_lv_nmos[ids] from=20n to=60n
let core_tail_na = core_tail * 1e9
let followers_na = (follow_p + follow_n) * 1e9
let inj_tail_na = inj_tail * 1e9
echo "core_tail_na = $&core_tail_na"
echo "followers_na = $&followers_na"
echo "inj_tail_na = $&inj_tail_na"
.endc
.end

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

.save i(vdda) i(vddd) @n.xrx.xinj.xmtail.nsg13_lv_nmos[ids] @n.xrx.xloop.xmt3.nsg13_lv_pmos[ids] @n.xrx.xpost.xmt1.nsg13_lv_pmos[ids]

.control
tran 10p 60n
meas tran idd avg i(vdda) from=20n to=60n
meas tran iddd avg i(vddd) from=20n to=60n
let idd_ua = -idd * 1e6
let iddd_ua = -iddd * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"

* per-branch currents of the blocks that are not drawn; the core's devices are renumbered on extraction
meas tran inj_tail avg @n.xrx.xinj.xmtail.nsg13_lv_nmos[ids] from=20n to=60n
meas tran gm2_tail avg @n.xrx.xloop.xmt3.nsg13_lv_pmos[ids] from=20n to=60n
meas tran cml1_tail avg @n.xrx.xpost.xmt1.nsg13_lv_pmos[ids] from=20n to=60n
let inj_tail_na = inj_tail * 1e9
let gm2_tail_na = abs(gm2_tail) * 1e9
let cml1_tail_na = abs(cml1_tail) * 1e9
echo "inj_tail_na = $&inj_tail_na"
echo "gm2_tail_na = $&gm2_tail_na"
echo "cml1_tail_na = $&cml1_tail_na"
.endc
.end

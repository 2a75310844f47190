stability of the shunt-feedback loop and the offset loop by Tian's probe, and of the bias V/R amplifier

* the blocks are placed as in the receiver, with a probe in each loop
.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_src 0 {vdd}
ren en_src en 100
vfast fast_src 0 dc 0
rfast fast_src fast 100
vclk clk_src 0 0
rclk clk_src clk 50

xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias
xcore vdda 0 pd in_n casc_p casc_n tia_p tia_n ncore nfollow en tia_core
xfb casc_p casc_n rf_end in_n 0 tia_feedback
xloop vdda 0 tia_p tia_n loop_out fast en nbias ploop vint vref offset_loop
xpost vdda 0 vddd 0 tia_p tia_n amp_p amp_n clk en dout ncml post_amp
xinj 0 vdda pd 0 0 ninj injector
xrssi vdda 0 vint vref ploop en in_n rssi_out rssi
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

* wire loads as in the receiver
cw_pd pd 0 20f
cw_in_n in_n 0 5f
cw_casc_p casc_p 0 10f
cw_casc_n casc_n 0 10f
cw_tia_p tia_p 0 25f
cw_tia_n tia_n 0 25f

* photodiode at the mean of the PRBS7 light
cpd pd 0 400f
ipd pd 0 dc 50u

* probes: voltage in series, current into the driving side
vtia rf_end pd dc 0 ac 0
itia 0 rf_end dc 0 ac 0
vloop loop_out pd dc 0 ac 0
iloop 0 loop_out dc 0 ac 0

* The bias block has no port in the V/R loop and keeps its wires, so Blackman's impedance formula
* at sense stands in for a probe. It needs current into sense and into tap, and assumes that the
* pair amplifies only the difference of its gate voltages.
isense 0 xbias.sense dc 0 ac 0
itap 0 xbias.tap dc 0 ac 0

.control
set wr_singlescale
op
let vsupply = v(vdda)
set fast_level = "$&vsupply"

* shunt-feedback loop
alter vtia acmag=1
ac dec 40 1e5 2e10
alter vtia acmag=0
alter itia acmag=1
ac dec 40 1e5 2e10
alter itia acmag=0
wrdata stab_tia.dat ac1.v(rf_end) ac1.i(vtia) ac2.v(rf_end) ac2.i(vtia)

* offset loop, normal mode
alter vloop acmag=1
ac dec 40 1 1e10
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1 1e10
alter iloop acmag=0
wrdata stab_loop_normal.dat ac3.v(loop_out) ac3.i(vloop) ac4.v(loop_out) ac4.i(vloop)

* offset loop, fast-settle mode
alter @vfast[dc] = $fast_level
alter vloop acmag=1
ac dec 40 1 1e10
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1 1e10
alter iloop acmag=0
wrdata stab_loop_fast.dat ac5.v(loop_out) ac5.i(vloop) ac6.v(loop_out) ac6.i(vloop)

* V/R amplifier, offset loop back in normal mode
alter @vfast[dc] = 0
alter isense acmag=1
ac dec 40 1e3 1e10
alter isense acmag=0
alter itap acmag=1
ac dec 40 1e3 1e10
alter itap acmag=0
wrdata stab_bias.dat ac7.v(xbias.sense) ac7.v(xbias.tap) ac8.v(xbias.sense) ac8.v(xbias.tap)
.endc
.end

limiter swing and slicer clock-to-output delay

.include model_includes.spice
.include operating_point.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vdd}
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

* 100 mV steps of the sensed difference, changing sign every 4 ns, 1 ns after a clock edge
vcm cm 0 {tia_cm}
vdiff diff 0 pulse(-50m 50m 2.6n 50p 50p 3.95n 8n)
etp tia_p_src cm diff 0 0.5
etn tia_n_src cm diff 0 -0.5
rtp tia_p_src tia_p 200
rtn tia_n_src tia_n 200
vclk clk_src 0 pulse(0 {vdd} 1.55n 50p 50p 0.95n 2n)
rclk clk_src clk 50
xpost vdda 0 vddd 0 tia_p tia_n amp_p amp_n clk en dout ncml post_amp
cdout dout 0 10f

.save v(clk) v(dout) v(amp_p) v(amp_n)


* KLU solves the extracted blocks' wiring capacitance about three times faster than the default solver
.options klu
.control
tran 5p 34n
let amp = v(amp_p) - v(amp_n)
wrdata post.dat v(clk) v(dout) amp
.endc
.end

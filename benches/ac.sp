ac transimpedance of the receiver with 400 fF at the input

.include build/receiver.spice
.include blocks/bias.sp
.include blocks/tia_core.sp
.include blocks/tia_feedback.sp
.include blocks/offset_loop.sp
.include blocks/post_amp.sp
.include blocks/injector.sp
.include blocks/rssi.sp

* supplies and controls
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

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi_out receiver
* signal-strength output into an ADC input
rrssi rssi_out 0 40k
crssi rssi_out 0 1p
cdout dout 0 10f

.control
ac dec 40 100k 5g
let zt = v(xrx.tia_p) - v(xrx.tia_n)
meas ac zt_dbohm find vdb(zt) at=50e6
meas ac zt_1mhz_dbohm find vdb(zt) at=1e6
meas ac zt_16mhz_dbohm find vdb(zt) at=16e6
let zcasc = v(xrx.casc_p) - v(xrx.casc_n)
meas ac zt_casc_dbohm find vdb(zcasc) at=50e6
meas ac zt_min_dbohm min vdb(zt) from=1e6 to=50e6
meas ac zt_lowband_max_dbohm max vdb(zt) from=1e6 to=50e6
let droop_db = zt_dbohm - min(zt_min_dbohm, zt_dbohm)
* largest departure from the 50 MHz value either way, 1 to 50 MHz
let flatness_db = max(zt_lowband_max_dbohm - zt_dbohm, zt_dbohm - zt_min_dbohm)
let bw_level = zt_dbohm - 3
meas ac bw_hz when vdb(zt)=bw_level fall=last
let bw_mhz = bw_hz / 1e6
meas ac zt_max_dbohm max vdb(zt) from=1e6 to=5e9
let peaking_db = zt_max_dbohm - zt_dbohm
echo "droop_db = $&droop_db"
echo "flatness_db = $&flatness_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end

signal-strength output against the correction current, with the offset loop settled on the mean light

.include model_includes.spice

* mean of the PRBS7 light at 100 uA peak, 64 ones in 127 bits
.param light=50.394u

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

cpd pd 0 400f
ipd pd 0 dc {light}

xrx vdda 0 vddd 0 pd en fast clk inj inj_en dout rssi receiver
* signal-strength output into an ADC input, its current read in a series source
vrssi rssi rssi_load 0
rrssi rssi_load 0 40k
crssi rssi_load 0 1p
cdout dout 0 10f

* Correction current. The replica's ids reads positive in both directions, so the deck also prints
* the pair's source over pd, which must be positive for the current to flow into pd.
xrep_gm2 pd xrx.vint xrx.xloop.tail2g vdda replica_pmos w=24u l=0.5u ng=4

.control
* A continuation sweep from dark up to the mean, whose last point is the one read. A fresh operating
* point at the mean fell back to a transient one at the slow corner with the blocks extracted.
save all @n.xrep_gm2.xm.nsg13_lv_pmos[ids]
dc ipd 0 50.394u 10.0788u
let icor_a = @n.xrep_gm2.xm.nsg13_lv_pmos[ids][5]
let rssi_a = i(vrssi)[5]
let gm2_vsd_v = v(xrx.xloop.tail2g)[5] - v(pd)[5]
let sensed_v = v(xrx.tia_p)[5] - v(xrx.tia_n)[5]
echo "op icor_a = $&icor_a"
echo "op rssi_a = $&rssi_a"
echo "op gm2_vsd_v = $&gm2_vsd_v"
echo "op sensed_v = $&sensed_v"
.endc
.end

* cross-coupled-cascode TIA core with source followers

.subckt tia_core vdda vssa in_p in_n casc_p casc_n tia_p tia_n ncore nfollow en
* input pair, 0.5 mA each side
* Minimum length for the highest threshold. The pair and its cascode share one Vgs of the pair between
* casc and tail, and a 0.13 um pair keeps 40 mV over both Vdsat at 125 C, where 0.3 um had none.
xm1p drain_p in_p tail vssa sg13_lv_nmos w=48u l=0.13u ng=8
xm1n drain_n in_n tail vssa sg13_lv_nmos w=48u l=0.13u ng=8

* cross-coupled cascodes
* 0.2 um trims their Vgs so the lift leaves each pair drain its 40 mV, and keeps the gate load low
xm3p casc_p gate_p drain_p vssa sg13_lv_nmos w=60u l=0.2u ng=12
xm3n casc_n gate_n drain_n vssa sg13_lv_nmos w=60u l=0.2u ng=12

* loads, 700 ohm drop of 0.29 vdda at the V/R tail current
xrlp vdda casc_p vssa rppd w=4u l=10.5u b=0
xrln vdda casc_n vssa rppd w=4u l=10.5u b=0

* gate dividers from vdda, coupling of 0.42 at DC and a lift of 0.58 of the load drop
xrtp vdda gate_p vssa rppd w=0.5u l=80u b=0
xrbp gate_p casc_n vssa rppd w=0.5u l=110u b=0
xrtn vdda gate_n vssa rppd w=0.5u l=80u b=0
xrbn gate_n casc_p vssa rppd w=0.5u l=110u b=0
* Coupling caps well above the resistor ratio, so the cross-coupling rises above 20 MHz. That boosts
* the gain where the input pole sits, and took 398 to 453 MHz at ss, 1.14 V, 125 C with flatter Zt.
xctp vdda gate_p cap_cmim w=4u l=4u
xcbp gate_p casc_n cap_cmim w=12u l=12u
xctn vdda gate_n cap_cmim w=4u l=4u
xcbn gate_n casc_p cap_cmim w=12u l=12u

* pair tail, 25 fingers of the 40 uA ncore reference
* half-micron fingers for a low Vdsat, since the short pair leaves the tail 90 mV less
xm5 tail_sink ncore vssa vssa sg13_lv_nmos w=200u l=0.5u ng=25
* series enable switch, cuts tail leakage in power-down, 15 mV of drop
xm6 tail en tail_sink vssa sg13_lv_nmos w=80u l=0.13u ng=16

* followers, long enough for the lower threshold that keeps tia_p above its sink
xm7p vdda casc_p tia_p vssa sg13_lv_nmos w=30u l=0.5u ng=6
xm7n vdda casc_n tia_n vssa sg13_lv_nmos w=30u l=0.5u ng=6
* follower sinks, 10 fingers of the 40 uA nfollow reference
* Half-micron fingers keep 67 mV of Vds - Vdsat at the low end of tia_p's swing at ss, 1.14 V and 125 C,
* where 1 um left 28 mV.
xm8p sink_p nfollow vssa vssa sg13_lv_nmos w=80u l=0.5u ng=10
xm8n sink_n nfollow vssa vssa sg13_lv_nmos w=80u l=0.5u ng=10
xm9p tia_p en sink_p vssa sg13_lv_nmos w=16u l=0.13u ng=4
xm9n tia_n en sink_n vssa sg13_lv_nmos w=16u l=0.13u ng=4
.ends

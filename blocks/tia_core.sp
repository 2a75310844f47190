* cross-coupled-cascode TIA core with source followers

.subckt tia_core vdda vssa in_p in_n casc_p casc_n tia_p tia_n ncore nfollow en
* input pair, 0.5 mA each side, short and wide for gm of 6 mS at 100 fF of gate
xm1p drain_p in_p tail vssa sg13_lv_nmos w=60u l=0.3u ng=12
xm1n drain_n in_n tail vssa sg13_lv_nmos w=60u l=0.3u ng=12

* cross-coupled cascodes, the pair's length so the threshold stays low
xm3p casc_p gate_p drain_p vssa sg13_lv_nmos w=60u l=0.3u ng=12
xm3n casc_n gate_n drain_n vssa sg13_lv_nmos w=60u l=0.3u ng=12

* loads, 700 ohm drop of 0.29 vdda at the V/R tail current
xrlp vdda casc_p vssa rppd w=4u l=10.5u b=0
xrln vdda casc_n vssa rppd w=4u l=10.5u b=0

* gate dividers from vdda, lift of 0.2 V and a flat coupling of 0.4
xrtp vdda gate_p vssa rppd w=0.5u l=76u b=0
xrbp gate_p casc_n vssa rppd w=0.5u l=114u b=0
xrtn vdda gate_n vssa rppd w=0.5u l=76u b=0
xrbn gate_n casc_p vssa rppd w=0.5u l=114u b=0
* compensation, top to bottom in the inverse ratio of the resistors
xctp vdda gate_p cap_cmim w=8u l=8u
xcbp gate_p casc_n cap_cmim w=8u l=8u
xctn vdda gate_n cap_cmim w=8u l=8u
xcbn gate_n casc_p cap_cmim w=8u l=8u

* pair tail, 25 fingers of the 40 uA ncore reference
xm5 tail_sink ncore vssa vssa sg13_lv_nmos w=200u l=1u ng=25
* series enable switch, cuts tail leakage in power-down
xm6 tail en tail_sink vssa sg13_lv_nmos w=40u l=0.13u ng=8

* followers, long enough for the lower threshold that keeps tia_p above its sink
xm7p vdda casc_p tia_p vssa sg13_lv_nmos w=30u l=0.5u ng=6
xm7n vdda casc_n tia_n vssa sg13_lv_nmos w=30u l=0.5u ng=6
* follower sinks, 10 fingers of the 40 uA nfollow reference
xm8p sink_p nfollow vssa vssa sg13_lv_nmos w=80u l=1u ng=10
xm8n sink_n nfollow vssa vssa sg13_lv_nmos w=80u l=1u ng=10
xm9p tia_p en sink_p vssa sg13_lv_nmos w=16u l=0.13u ng=4
xm9n tia_n en sink_n vssa sg13_lv_nmos w=16u l=0.13u ng=4
.ends

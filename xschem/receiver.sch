v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} -700 -500 0 0 {name=xbias}
C {devices/lab_pin.sym} -780 -480 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -780 -460 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -780 -440 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -620 -480 2 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -620 -460 2 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -620 -440 2 0 {name=l6 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} -620 -420 2 0 {name=l7 sig_type=std_logic lab=nfollow}
C {devices/lab_pin.sym} -620 -400 2 0 {name=l8 sig_type=std_logic lab=ncml}
C {devices/lab_pin.sym} -620 -380 2 0 {name=l9 sig_type=std_logic lab=ploop}
C {devices/lab_pin.sym} -620 -360 2 0 {name=l10 sig_type=std_logic lab=ninj}
C {tia_core.sym} -300 -500 0 0 {name=xcore}
C {devices/lab_pin.sym} -380 -480 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -380 -460 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -380 -440 0 0 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -380 -420 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l15 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} -380 -380 0 0 {name=l16 sig_type=std_logic lab=nfollow}
C {devices/lab_pin.sym} -380 -360 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -220 -480 2 0 {name=l18 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} -220 -460 2 0 {name=l19 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} -220 -440 2 0 {name=l20 sig_type=std_logic lab=tia_p}
C {devices/lab_pin.sym} -220 -420 2 0 {name=l21 sig_type=std_logic lab=tia_n}
C {tia_feedback.sym} -300 -200 0 0 {name=xfb}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l22 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l23 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} -380 -140 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -220 -180 2 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -220 -160 2 0 {name=l26 sig_type=std_logic lab=in_n}
C {offset_loop.sym} 100 -500 0 0 {name=xloop}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l29 sig_type=std_logic lab=tia_p}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l30 sig_type=std_logic lab=tia_n}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l31 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l32 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l34 sig_type=std_logic lab=ploop}
C {devices/lab_pin.sym} 180 -480 2 0 {name=l35 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 180 -460 2 0 {name=l80 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 180 -440 2 0 {name=l81 sig_type=std_logic lab=vref}
C {post_amp.sym} 500 -500 0 0 {name=xpost}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l37 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l38 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l39 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l40 sig_type=std_logic lab=tia_p}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l41 sig_type=std_logic lab=tia_n}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l44 sig_type=std_logic lab=ncml}
C {devices/lab_pin.sym} 580 -480 2 0 {name=l45 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 580 -460 2 0 {name=l46 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 580 -440 2 0 {name=l47 sig_type=std_logic lab=dout}
C {injector.sym} 100 -200 0 0 {name=xinj}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l50 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l51 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l52 sig_type=std_logic lab=ninj}
C {devices/lab_pin.sym} 180 -180 2 0 {name=l53 sig_type=std_logic lab=pd}
C {rssi.sym} 500 -200 0 0 {name=xrssi}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l200 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l201 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l202 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l203 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l204 sig_type=std_logic lab=ploop}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l206 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 580 -180 2 0 {name=l207 sig_type=std_logic lab=rssi}
C {devices/iopin.sym} -1000 -500 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -1000 -460 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -1000 -420 0 0 {name=p3 lab=vddd}
C {devices/iopin.sym} -1000 -380 0 0 {name=p4 lab=vssd}
C {devices/iopin.sym} -1000 -340 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -1000 -300 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -1000 -260 0 0 {name=p7 lab=fast}
C {devices/ipin.sym} -1000 -220 0 0 {name=p8 lab=clk}
C {devices/ipin.sym} -1000 -180 0 0 {name=p9 lab=inj}
C {devices/ipin.sym} -1000 -140 0 0 {name=p10 lab=inj_en}
C {devices/opin.sym} -1000 -100 0 0 {name=p11 lab=dout}
C {devices/opin.sym} -1000 -60 0 0 {name=p12 lab=rssi}
C {devices/capa.sym} -700 100 0 0 {name=cw_pd m=1 value=20f}
C {devices/lab_pin.sym} -700 70 0 0 {name=l54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -700 130 0 0 {name=l55 sig_type=std_logic lab=vssa}
C {devices/capa.sym} -580 100 0 0 {name=cw_in_n m=1 value=5f}
C {devices/lab_pin.sym} -580 70 0 0 {name=l56 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -580 130 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {devices/capa.sym} -460 100 0 0 {name=cw_casc_p m=1 value=10f}
C {devices/lab_pin.sym} -460 70 0 0 {name=l58 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} -460 130 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {devices/capa.sym} -340 100 0 0 {name=cw_casc_n m=1 value=10f}
C {devices/lab_pin.sym} -340 70 0 0 {name=l60 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} -340 130 0 0 {name=l61 sig_type=std_logic lab=vssa}
C {devices/capa.sym} -220 100 0 0 {name=cw_tia_p m=1 value=25f}
C {devices/lab_pin.sym} -220 70 0 0 {name=l62 sig_type=std_logic lab=tia_p}
C {devices/lab_pin.sym} -220 130 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {devices/capa.sym} -100 100 0 0 {name=cw_tia_n m=1 value=25f}
C {devices/lab_pin.sym} -100 70 0 0 {name=l64 sig_type=std_logic lab=tia_n}
C {devices/lab_pin.sym} -100 130 0 0 {name=l65 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 20 100 0 0 {name=cw_nbias m=1 value=20f}
C {devices/lab_pin.sym} 20 70 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 130 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 140 100 0 0 {name=cw_pbias m=1 value=10f}
C {devices/lab_pin.sym} 140 70 0 0 {name=l68 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 130 0 0 {name=l69 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 260 100 0 0 {name=cw_ncore m=1 value=15f}
C {devices/lab_pin.sym} 260 70 0 0 {name=l70 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 260 130 0 0 {name=l71 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 380 100 0 0 {name=cw_nfollow m=1 value=20f}
C {devices/lab_pin.sym} 380 70 0 0 {name=l72 sig_type=std_logic lab=nfollow}
C {devices/lab_pin.sym} 380 130 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 500 100 0 0 {name=cw_ncml m=1 value=30f}
C {devices/lab_pin.sym} 500 70 0 0 {name=l74 sig_type=std_logic lab=ncml}
C {devices/lab_pin.sym} 500 130 0 0 {name=l75 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 620 100 0 0 {name=cw_ploop m=1 value=20f}
C {devices/lab_pin.sym} 620 70 0 0 {name=l76 sig_type=std_logic lab=ploop}
C {devices/lab_pin.sym} 620 130 0 0 {name=l77 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 740 100 0 0 {name=cw_ninj m=1 value=20f}
C {devices/lab_pin.sym} 740 70 0 0 {name=l78 sig_type=std_logic lab=ninj}
C {devices/lab_pin.sym} 740 130 0 0 {name=l79 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 860 100 0 0 {name=cw_vint m=1 value=10f}
C {devices/lab_pin.sym} 860 70 0 0 {name=l82 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 860 130 0 0 {name=l83 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 980 100 0 0 {name=cw_vref m=1 value=10f}
C {devices/lab_pin.sym} 980 70 0 0 {name=l84 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 980 130 0 0 {name=l85 sig_type=std_logic lab=vssa}
T {estimated wire loads, about 0.2 fF/um of routing; a drawn block drops its own} -700 20 0 0 0.3 0.3 {}

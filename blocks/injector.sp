* switched test-current injector

.subckt injector vssa vdda pd inj inj_en ninj
* complement of inj
xminv_p inj_b inj vdda vdda sg13_lv_pmos w=2u l=0.13u
xminv_n inj_b inj vssa vssa sg13_lv_nmos w=1u l=0.13u

* tail, 10 fingers of the 10 uA ninj reference
* half-micron fingers, so the tail keeps its Vdsat under the steering pair when slow and cold
xmtail tail_sw ninj vssa vssa sg13_lv_nmos w=20u l=0.5u ng=10
* series switch, off unless the self-test runs, 20 mV at 100 uA
xmsw tail inj_en tail_sw vssa sg13_lv_nmos w=16u l=0.13u ng=4

* steering pair
* Two fingers around a shared drain keep pd's load near that of one 4 um device, and the lower Vgs
* leaves the tail its headroom.
xmon pd inj tail vssa sg13_lv_nmos w=10u l=0.13u ng=2
xmoff vdda inj_b tail vssa sg13_lv_nmos w=10u l=0.13u ng=2
.ends

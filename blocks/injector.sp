* switched test-current injector

.subckt injector vssa vdda pd inj inj_en ninj
* complement of inj
xminv_p inj_b inj vdda vdda sg13_lv_pmos w=2u l=0.13u
xminv_n inj_b inj vssa vssa sg13_lv_nmos w=1u l=0.13u

* tail, 10 fingers of the 10 uA ninj reference
xmtail tail_sw ninj vssa vssa sg13_lv_nmos w=20u l=1u ng=10
* series switch, off unless the self-test runs
xmsw tail inj_en tail_sw vssa sg13_lv_nmos w=4u l=0.13u

* steering pair, small so pd sees little capacitance
xmon pd inj tail vssa sg13_lv_nmos w=4u l=0.13u
xmoff vdda inj_b tail vssa sg13_lv_nmos w=4u l=0.13u
.ends

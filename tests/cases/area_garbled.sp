* a MOS line without its length
.subckt area_garbled a b vssa
xm1 a b vssa vssa sg13_lv_pmos w=10u ng=2
.ends

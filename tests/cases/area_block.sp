* two-device block with known element areas
.subckt area_case a b vssa
* 10u x 2u gate = 20 um^2
xm1 a b vssa vssa sg13_lv_nmos w=10u l=2u ng=2
* 2 x (1u x 5u) = 10 um^2
xr1 a b vssa rppd w=1u
+ l=5u m=2 b=0
* 8u x 8u = 64 um^2
xc1 a vssa cap_cmim w=8e-6 l=8e-6
.ends

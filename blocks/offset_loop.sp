* offset-cancellation loop with fast-settle mode

.subckt offset_loop vdda vssa tia_p tia_n pd fast en nbias ploop
* local inverters
xmeninv_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmeninv_n en_b en vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmfinv_p fast_b fast vdda vdda sg13_lv_pmos w=1u l=0.13u
xmfinv_n fast_b fast vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* PMOS tail bias from nbias, 10 uA
xmref pgm1 nbias vssa vssa sg13_lv_nmos w=2u l=1u
xmpdio pgm1 pgm1 vdda vdda sg13_lv_pmos w=6u l=1u
* holds the PMOS tails off in power-down
xmpoff pgm1 en vdda vdda sg13_lv_pmos w=1u l=0.13u

* Gm1 tails, 1 uA in normal mode and 80 uA more with fast
xmt1 tail1_sw pgm1 vdda vdda sg13_lv_pmos w=0.6u l=1u
xms1 tail1 en_b tail1_sw vdda sg13_lv_pmos w=1u l=0.13u
xmt2 tail2_sw pgm1 vdda vdda sg13_lv_pmos w=48u l=1u ng=8
xms2 tail1 fast_b tail2_sw vdda sg13_lv_pmos w=4u l=0.13u

* Gm1 input pair, 40 um^2 for a 0.5 mV offset, wide to stay in weak inversion in fast mode too
xmg1a mirror tia_n tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
xmg1b vint tia_p tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
xmm1 mirror mirror vssa vssa sg13_lv_nmos w=4u l=4u
xmm2 vint mirror vssa vssa sg13_lv_nmos w=4u l=4u

* integrator, to vdda because Gm2 works from vdda
xcint vdda vint cap_cmim w=81.6u l=81.6u

* mid-range reference at 0.37 vdda, on in power-down too so the preset needs no settling
xrref1 vdda vref vssa rppd w=0.5u l=404u b=0
xrref2 vref vssa vssa rppd w=0.5u l=237u b=0
* filters the divider's thermal noise, which reaches pd through Gm2
xcref vref vssa cap_cmim w=26u l=26u

* preset, vint held at vref in power-down
xmpre_n vint en_b vref vssa sg13_lv_nmos w=1u l=0.13u
xmpre_p vint en vref vdda sg13_lv_pmos w=1u l=0.13u

* Gm2 tail, 12 fingers of the 10 uA ploop reference, range 0 to 120 uA
xmt3 tail2g_sw ploop vdda vdda sg13_lv_pmos w=72u l=1u ng=12
xms3 tail2g en_b tail2g_sw vdda sg13_lv_pmos w=40u l=0.13u ng=4
* Gm2 pair steers between pd and vssa, sized for 0.2 V of Vds left at pd
xmg2a pd vint tail2g vdda sg13_lv_pmos w=24u l=0.5u ng=4
xmg2b dump vref tail2g vdda sg13_lv_pmos w=24u l=0.5u ng=4
* blocks the path from pd through both pair devices to vssa in power-down
xmdump dump en vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2
.ends

* limiting post-amplifier and clocked slicer

* Junction areas are left at 0 because the kit's MOS subcircuit computes them from w and ng.
.subckt post_amp vdda vssa vddd vssd tia_p tia_n amp_p amp_n clk en dout ncml

* tail bias
* opens the mirror branch in power-down, small enough that the mirror stays saturated when slow
xmref_sw pcml en pref vssa sg13_lv_nmos w=2u l=0.13u ng=1
* two copies of the ncml reference, 40 uA slews the tail gates in about 16 ns at wake-up
xmref pref ncml vssa vssa sg13_lv_nmos w=8u l=1u ng=2
* 2 fingers against 25 in each tail, so 40 uA becomes 0.5 mA
xmdiode pcml pcml vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2
* pulls the tail gates to vdda in power-down
xmpull pcml en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* stage 1
* 0.5 mA at 5 uA/um keeps Vdsat near 0.16 V, 85 mV inside the headroom at the slow corner
xmt1 cs1 pcml vdda vdda sg13_lv_pmos w=100u l=0.3u ng=25
* 2.4 times the area of the later pairs halves the input offset, gain 2.7
* Each pair sits in its own n-well tied to its source, which keeps the body effect off Vsg.
xm1a s1n tia_p cs1 cs1 sg13_lv_pmos w=48u l=0.18u ng=12
xm1b s1p tia_n cs1 cs1 sg13_lv_pmos w=48u l=0.18u ng=12
* 1.1 kohm at 0.25 mA puts the output common mode near 0.29 V, wide for matching
xr1a s1n foot1 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
xr1b s1p foot1 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
* opens the load path in power-down, 15 mV of common-mode drop at 0.5 mA
xmf1 foot1 en vssa vssa sg13_lv_nmos w=20u l=0.13u ng=4

* stage 2
* same tail as stage 1
xmt2 cs2 pcml vdda vdda sg13_lv_pmos w=100u l=0.3u ng=25
* twice the width of stage 3, which cut its share of the residual offset from about 1.0 to 0.7 uA sigma
xm2a s2n s1p cs2 cs2 sg13_lv_pmos w=56u l=0.13u ng=16
xm2b s2p s1n cs2 cs2 sg13_lv_pmos w=56u l=0.13u ng=16
* stage 1's resistors, wider than needed for 1.1 kohm because they set part of the offset
xr2a s2n foot2 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
xr2b s2p foot2 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
* same foot switch as stage 1
xmf2 foot2 en vssa vssa sg13_lv_nmos w=20u l=0.13u ng=4

* stage 3
* stage 2 at half its width, loaded by the slicer input pair
xmt3 cs3 pcml vdda vdda sg13_lv_pmos w=100u l=0.3u ng=25
xm3a amp_n s2p cs3 cs3 sg13_lv_pmos w=28u l=0.13u ng=8
xm3b amp_p s2n cs3 cs3 sg13_lv_pmos w=28u l=0.13u ng=8
xr3a amp_n foot3 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
xr3b amp_p foot3 vssa rppd w=2e-6 l=8.2e-6 m=1 b=0
xmf3 foot3 en vssa vssa sg13_lv_nmos w=20u l=0.13u ng=4

* clock gate
* One NAND stage drives rst directly, so rst falls about 35 ps after clk even at the slow corner.
* rst is high while clk or en is low, which holds the slicer in reset with its tail off.
* pull-ups, 6 um each to drive the slicer tail and four reset gates
xmg1 rst clk vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2
xmg2 rst en vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2
* series pull-down, 8 um each for a 34 ps falling edge, the edge that starts a decision
xmg3 rst clk gmid vssa sg13_lv_nmos w=8u l=0.13u ng=2
xmg4 gmid en vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2

* StrongARM slicer
* tail, on while rst is low, sized with the input pair for a 130 ps decision at the slow corner
* 13.5 um rather than 12, for the small 0s of a 0 to 20 uA burst at the slow corner
xms_tail sat rst vdda vdda sg13_lv_pmos w=13.5u l=0.13u ng=3
* input pair, its offset divides by the CML gain of 14 to 19
* The device on amp_n drives the set side, so set rises when amp_p is higher.
xms_inp xs amp_n sat vdda sg13_lv_pmos w=12u l=0.13u ng=3
xms_inn xr amp_p sat vdda sg13_lv_pmos w=12u l=0.13u ng=3
* regenerative pair, half the input pair
xms_ps set rset xs vdda sg13_lv_pmos w=6u l=0.13u ng=2
xms_pr rset set xr vdda sg13_lv_pmos w=6u l=0.13u ng=2
* regenerative pull-downs, half the PMOS width
xms_ns set rset vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1
xms_nr rset set vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1
* reset switches, small because the low phase of clk lasts 1 ns
* Every internal node is pulled low, so both outputs rest low.
xms_rxs xs rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xms_rxr xr rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xms_rs set rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xms_rr rset rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1

* NOR set-reset latch
* Both inputs low in the reset phase is the hold state of a NOR latch, so dout holds.
* series pull-ups, 9 um
* A 0 after a 1 passes three gates (q, qb, dout) and a 1 two, so the 0 path sets the latch's sizes.
* At 6 and 2 um a weak burst's 0s reached dout's valid level later than 0.5 ns at the slow corner.
xml1 q1 rset vdda vdda sg13_lv_pmos w=9u l=0.13u ng=2
xml2 q qb q1 vdda sg13_lv_pmos w=9u l=0.13u ng=2
* pull-downs, 4.5 um, half the pull-ups, to keep the load on set and rset low
xml3 q rset vssa vssa sg13_lv_nmos w=4.5u l=0.13u ng=1
xml4 q qb vssa vssa sg13_lv_nmos w=4.5u l=0.13u ng=1
xml5 qb1 set vdda vdda sg13_lv_pmos w=9u l=0.13u ng=2
xml6 qb q qb1 vdda sg13_lv_pmos w=9u l=0.13u ng=2
xml7 qb set vssa vssa sg13_lv_nmos w=4.5u l=0.13u ng=1
xml8 qb q vssa vssa sg13_lv_nmos w=4.5u l=0.13u ng=1

* output driver
* drives 10 fF of logic in about 50 ps at the slow corner
xmo1 dout qb vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2
* body on vssa, the substrate
xmo2 dout qb vssd vssa sg13_lv_nmos w=5u l=0.13u ng=1
.ends

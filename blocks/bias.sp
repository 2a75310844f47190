* constant-gm and supply-referred bias with start-up and power-down

.subckt bias vdda vssa en nbias pbias ncore nfollow ncml ploop ninj

* enable inverter
* minimum length, since it only drives switch gates
xmeninvp en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmeninvn en_b en vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* constant-gm core
* kept apart from the outputs, so its nodes stay light and start fast
* same size and current as the pbias reference
xmcorep pgm pgm vdda vdda sg13_lv_pmos w=6u l=1u
xmcoremirror ngm pgm vdda vdda sg13_lv_pmos w=6u l=1u
* same size and current as the nbias reference
xmcoren ngm ngm vssa vssa sg13_lv_nmos w=2u l=1u
* four times the width of xmcoren sets the gm ratio
xmcoredegen pgm ngm degen vssa sg13_lv_nmos w=8u l=1u
* sets 10 uA at typical
xrdegen degen degenfoot vssa rppd w=1u l=45.5u m=1 b=0
* opens the 125 C leak of xmcoredegen in power-down and adds under 1% to xrdegen
xmdegenon degenfoot en vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2

* start-up latch
* Set while en is low and at power-up, and cleared by the running core; it holds no current in either state.
* en sets it directly through xmsetstart, faster than the power-down switches park the core, so the core
* restarts after a power-down of any width from 0.1 ns up and after a slow en edge.
* weak, so that xmclear can pull start down against it
xmlatchp start startbar vdda vdda sg13_lv_pmos w=0.15u l=2u
xmlatchn start startbar vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmlatchbarp startbar start vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmlatchbarn startbar start vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* three times the width of xmlatchbarp, so it wins while en is low
xmset startbar en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
* Pulls start up from en itself, stronger than xmlatchn, so the latch is set within a fraction of a ns,
* before the power-down switches have parked the core in its zero-current state. xmlatchp is too weak for that.
xmsetstart start en vdda vdda sg13_lv_pmos w=2u l=0.13u
* bring the latch up with start high when vdda ramps with en already high
xcpowerup vdda start cap_cmim w=4u l=4u m=1
xcpowerupbar startbar vssa cap_cmim w=4u l=4u m=1
* twice the current of xmcoren, well above what xmlatchp can supply
xmclear start ngm clearfoot vssa sg13_lv_nmos w=4u l=1u
* stacked under xmclear so its 125 C leak does not load the latch in power-down
xmclearon clearfoot en vssa vssa sg13_lv_nmos w=2u l=0.13u

* start-up kick
* minimum length for a low leak at 125 C, and wide enough to pull pgm down in a few ns
xmkick pgm start kickfoot vssa sg13_lv_nmos w=2u l=0.13u
* keeps the kick off in power-down, where pgm is held at vdda
xmkickon kickfoot en vssa vssa sg13_lv_nmos w=4u l=0.13u

* constant-gm outputs
* copy of xmcoremirror, whose drain sits where nbias does
xmcopynbias nbias pgm vdda vdda sg13_lv_pmos w=6u l=1u
xmrefnbias nbias nbias vssa vssa sg13_lv_nmos w=2u l=1u
* replica of the degenerated core branch, whose drain sits where pgm does
xmcopypbias pbias ngm degenpbias vssa sg13_lv_nmos w=8u l=1u
xrdegenpbias degenpbias degenpbiasfoot vssa rppd w=1u l=45.5u m=1 b=0
xmdegenpbiason degenpbiasfoot en vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2
xmrefpbias pbias pbias vdda vdda sg13_lv_pmos w=6u l=1u

* constant-gm power-down
* minimum length switches that pull each gate to its rail
xmpgmoff pgm en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmngmoff ngm en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmpbiasoff pbias en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmnbiasoff nbias en_b vssa vssa sg13_lv_nmos w=1u l=0.13u

* fifth-supply reference
* Five matched 40 kohm segments give vdda/5 for 6 uA and settle tap within a few ns. A fifth rather than
* a quarter keeps the amplifier's tail 45 mV further from triode at ss, 1.14 V and 125 C.
xrtap0 vdda top0 vssa rppd w=0.5u l=77u m=1 b=0
xrtap1 top0 top1 vssa rppd w=0.5u l=77u m=1 b=0
xrtap2 top1 top2 vssa rppd w=0.5u l=77u m=1 b=0
xrtap3 top2 tap vssa rppd w=0.5u l=77u m=1 b=0
xrtap4 tap tapfoot vssa rppd w=0.5u l=77u m=1 b=0
* its resistance is well under 1% of a segment
xmtapon tapfoot en vssa vssa sg13_lv_nmos w=4u l=0.13u

* V/R amplifier
* 10 uA tail from the core, at the size of the pbias reference
xmtail tail pgm vdda vdda sg13_lv_pmos w=6u l=1u
* Bodies on vdda raise the pair's Vsg, which keeps drive below the pair sources at
* the fast corner. Pair and loads are small to keep the mirror pole well above 40 MHz.
xminref loadgate tap tail vdda sg13_lv_pmos w=4u l=1u
xminsense drive sense tail vdda sg13_lv_pmos w=4u l=1u
xmloadref loadgate loadgate vssa vssa sg13_lv_nmos w=1u l=2u
xmloadout drive loadgate vssa vssa sg13_lv_nmos w=1u l=2u

* V/R followers and sense resistor
* wide 5 um fingers for a low Vgs, so drive stays below the amplifier pair sources
xmfollow mirror drive sense vssa sg13_lv_nmos w=40u l=1u ng=8
* a fifth of the sense current for ploop, with its drain where the master drain sits
xmfollowloop ploop drive sense vssa sg13_lv_nmos w=10u l=1u ng=2
* 4.8 kohm carries 50 uA at vdda/5
xrsense sense sensefoot vssa rppd w=2u l=35.5u m=1 b=0
* Opens the follower leak in power-down. It sits inside the loop, so its drop only adds to xrsense.
xmsenseon sensefoot en vssa vssa sg13_lv_nmos w=20u l=0.13u ng=4

* V/R mirror
* half-length devices and a 40 uA master keep the shared gate line quick to charge
xmmaster mirror mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopycore ncore mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopyfollow nfollow mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopycml ncml mirror vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2
xmcopyinj ninj mirror vdda vdda sg13_lv_pmos w=3u l=0.5u

* V/R reference devices
* sizes and currents of the bias distribution table
* the pair tail's finger, half a micron long
xmrefcore ncore ncore vssa vssa sg13_lv_nmos w=8u l=0.5u
* the follower sinks' finger, half a micron long
xmreffollow nfollow nfollow vssa vssa sg13_lv_nmos w=8u l=0.5u
xmrefcml ncml ncml vssa vssa sg13_lv_nmos w=4u l=1u
* the injector tail's finger, 2u/0.5u
xmrefinj ninj ninj vssa vssa sg13_lv_nmos w=2u l=0.5u
* four fingers of the Gm2 tail's, 6u/0.5u
xmrefloop ploop ploop vdda vdda sg13_lv_pmos w=24u l=0.5u ng=4

* V/R power-down
* minimum length switches that pull each gate to its rail
xmdriveoff drive en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmmirroroff mirror en vdda vdda sg13_lv_pmos w=2u l=0.13u
xmcoreoff ncore en_b vssa vssa sg13_lv_nmos w=2u l=0.13u
xmfollowoff nfollow en_b vssa vssa sg13_lv_nmos w=2u l=0.13u
xmcmloff ncml en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xminjoff ninj en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmloopoff ploop en vdda vdda sg13_lv_pmos w=1u l=0.13u
.ends

* constant-gm and supply-referred bias with start-up and power-down

.subckt bias vdda vssa en nbias pbias ncore nfollow ncml ploop ninj

* enable inverter
xmeninvp en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmeninvn en_b en vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* constant-gm core
* kept apart from the output devices, so its own nodes stay light and start fast
xmcorep pgm pgm vdda vdda sg13_lv_pmos w=6u l=1u
xmcoremirror ngm pgm vdda vdda sg13_lv_pmos w=6u l=1u
xmcoren ngm ngm vssa vssa sg13_lv_nmos w=2u l=1u
* four times the width of xmcoren sets the gm ratio
xmcoredegen pgm ngm degen vssa sg13_lv_nmos w=8u l=1u
* sets 10 uA at typical
xrdegen degen degenfoot vssa rppd w=1u l=45.5u m=1 b=0
* opens the leak of xmcoredegen in power-down, and adds under 1% to xrdegen when on
xmdegenon degenfoot en vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2

* start-up latch
* set while en is low and at power-up, cleared by the running core, so it holds no current once set or cleared
xmlatchp start startbar vdda vdda sg13_lv_pmos w=0.15u l=2u
xmlatchn start startbar vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmlatchbarp startbar start vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmlatchbarn startbar start vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmset startbar en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
* power-up state is start high, held by these two against the latch's own capacitance
xcpowerup vdda start cap_cmim w=4u l=4u m=1
xcpowerupbar startbar vssa cap_cmim w=4u l=4u m=1
* a copy of xmcoren at twice its current, well above the 0.15 um latch pull-up
xmclear start ngm clearfoot vssa sg13_lv_nmos w=4u l=1u
* stacked under xmclear so its leak at 125 C does not load the latch in power-down
xmclearon clearfoot en vssa vssa sg13_lv_nmos w=2u l=0.13u

* start-up kick
xmkick pgm start kickfoot vssa sg13_lv_nmos w=2u l=0.13u
xmkickon kickfoot en vssa vssa sg13_lv_nmos w=4u l=0.13u

* constant-gm outputs
xmcopynbias nbias pgm vdda vdda sg13_lv_pmos w=6u l=1u
xmrefnbias nbias nbias vssa vssa sg13_lv_nmos w=2u l=1u
* replica of the degenerated core branch, whose drain sits where pgm does
xmcopypbias pbias ngm degenpbias vssa sg13_lv_nmos w=8u l=1u
xrdegenpbias degenpbias degenpbiasfoot vssa rppd w=1u l=45.5u m=1 b=0
xmdegenpbiason degenpbiasfoot en vssa vssa sg13_lv_nmos w=10u l=0.13u ng=2
xmrefpbias pbias pbias vdda vdda sg13_lv_pmos w=6u l=1u

* constant-gm power-down
xmpgmoff pgm en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmngmoff ngm en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmpbiasoff pbias en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmnbiasoff nbias en_b vssa vssa sg13_lv_nmos w=1u l=0.13u

* quarter-supply reference
* one unit below and three above give vdda/4 from matched segments
xrtap1 vdda top1 vssa rppd w=0.5u l=77u m=1 b=0
xrtap2 top1 top2 vssa rppd w=0.5u l=77u m=1 b=0
xrtap3 top2 tap vssa rppd w=0.5u l=77u m=1 b=0
xrtap4 tap tapfoot vssa rppd w=0.5u l=77u m=1 b=0
* wide enough that its resistance is well under 1% of a segment
xmtapon tapfoot en vssa vssa sg13_lv_nmos w=4u l=0.13u

* V/R amplifier
xmtail tail pgm vdda vdda sg13_lv_pmos w=6u l=1u
xminref amploadgate tap tail vdda sg13_lv_pmos w=4u l=1u
xminsense drive sense tail vdda sg13_lv_pmos w=4u l=1u
xmloadref amploadgate amploadgate vssa vssa sg13_lv_nmos w=1u l=2u
xmloadout drive amploadgate vssa vssa sg13_lv_nmos w=1u l=2u

* V/R followers and sense resistor
* wide fingers for a low Vgs, so drive stays below the amplifier pair sources
* ploop takes its own follower finger, whose drain sits where the master drain does
xmfollow mirror drive sense vssa sg13_lv_nmos w=40u l=1u ng=8
xmfollowloop ploop drive sense vssa sg13_lv_nmos w=10u l=1u ng=2
* 6 kohm carries 50 uA at vdda/4
xrsense sense sensefoot vssa rppd w=2u l=44.4u m=1 b=0
* opens the follower leak in power-down, and sits inside the loop so its drop only adds to xrsense
xmsenseon sensefoot en vssa vssa sg13_lv_nmos w=20u l=0.13u ng=4

* V/R mirror
* master at 40 uA keeps the slew of the shared gate line short
xmmaster mirror mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopycore ncore mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopyfollow nfollow mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
xmcopycml ncml mirror vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2
xmcopyinj ninj mirror vdda vdda sg13_lv_pmos w=3u l=0.5u

* V/R reference devices
xmrefcore ncore ncore vssa vssa sg13_lv_nmos w=8u l=1u
xmreffollow nfollow nfollow vssa vssa sg13_lv_nmos w=8u l=1u
xmrefcml ncml ncml vssa vssa sg13_lv_nmos w=4u l=1u
xmrefinj ninj ninj vssa vssa sg13_lv_nmos w=2u l=1u
xmrefloop ploop ploop vdda vdda sg13_lv_pmos w=6u l=1u

* V/R power-down
xmdriveoff drive en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmmirroroff mirror en vdda vdda sg13_lv_pmos w=2u l=0.13u
xmcoreoff ncore en_b vssa vssa sg13_lv_nmos w=2u l=0.13u
xmfollowoff nfollow en_b vssa vssa sg13_lv_nmos w=2u l=0.13u
xmcmloff ncml en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xminjoff ninj en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xmloopoff ploop en vdda vdda sg13_lv_pmos w=1u l=0.13u
.ends

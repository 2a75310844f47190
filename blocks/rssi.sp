* received-signal-strength output: a tenth of Gm2, read from its vint-side device

.subckt rssi vdda vssa vint vref ploop en pdsense rssi
* local inverter
xmeninv_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u
xmeninv_n en_b en vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* replica tail, five fingers equal to the fifty of Gm2's tail, a tenth of its current
xmt tail_sw ploop vdda vdda sg13_lv_pmos w=30u l=0.5u ng=5
* a tenth of Gm2's tail switch, the same 5 mV of drop
xms tail en_b tail_sw vdda sg13_lv_pmos w=8u l=0.13u
* replica pair, a tenth of Gm2's pair, so its current density and split follow Gm2's
* One finger each: two 1.2 um fingers read 11% low at 10 uA of light, since narrow fingers change the split.
xma sense vint tail vdda sg13_lv_pmos w=2.4u l=0.5u
xmb dump vref tail vdda sg13_lv_pmos w=2.4u l=0.5u
* a tenth of Gm2's dump switch, which keeps the dump side's Vds as in Gm2
xmdump dump en vssa vssa sg13_lv_nmos w=0.8u l=0.13u

* cascode, which holds the vint-side drain at pd's voltage, as Gm2's pd-side device sees
* Wide for a low Vsg at up to 12.5 uA, so it keeps 0.3 V of Vsd above rssi's 0.5 V full scale.
xmc rssi cg sense vdda sg13_lv_pmos w=8u l=0.5u ng=2

* amplifier that drives the cascode gate until sense sits at pdsense, which carries pd's DC level
* NMOS pair, since both inputs sit 0.3 to 0.4 V below vdda; 4u/2u keeps its offset near 1 mV.
* Mirrored to a push-pull output, because the cascode gate sits near 0.4 V, below the pair's sources.
xmpa da sense atail vssa sg13_lv_nmos w=4u l=2u
xmpb db pdsense atail vssa sg13_lv_nmos w=4u l=2u
xmda da da vdda vdda sg13_lv_pmos w=2u l=2u
xmdb db db vdda vdda sg13_lv_pmos w=2u l=2u
xmca nm da vdda vdda sg13_lv_pmos w=2u l=2u
xmnm nm nm vssa vssa sg13_lv_nmos w=2u l=2u
xmno cg nm vssa vssa sg13_lv_nmos w=2u l=2u
xmcb cg db vdda vdda sg13_lv_pmos w=2u l=2u
* amplifier tail, 2.5 uA from one ploop finger turned over by an NMOS mirror
xmbp nb_sw ploop vdda vdda sg13_lv_pmos w=6u l=0.5u
xmbs nb en_b nb_sw vdda sg13_lv_pmos w=1u l=0.13u
xmbn nb nb vssa vssa sg13_lv_nmos w=2u l=2u
xmat atail nb vssa vssa sg13_lv_nmos w=2u l=2u
* holds the amplifier tail off in power-down
xmnboff nb en_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
* holds the cascode off in power-down
xmcgoff cg en vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* dominant pole of the drain regulation
xccg vdda cg cap_cmim w=10u l=10u
.ends

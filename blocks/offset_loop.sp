* offset-cancellation loop with fast-settle mode

.subckt offset_loop vdda vssa tia_p tia_n pd fast en nbias ploop vint vref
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

* input filter
* 20 kohm hides the four pair gates from the TIA followers above 14 MHz, where they would cost bandwidth
xrsp tia_p sense_p vssa rppd w=0.5u l=38u b=0
xrsn tia_n sense_n vssa rppd w=0.5u l=38u b=0

* Gm1 tail, 1 uA
xmt1 tail1_sw pgm1 vdda vdda sg13_lv_pmos w=0.6u l=1u
xms1 tail1 en_b tail1_sw vdda sg13_lv_pmos w=1u l=0.13u

* Gm1 input pair, 40 um^2 for a 0.5 mV offset
xmg1a mirror sense_n tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
xmg1b vint sense_p tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
* narrow and long, so its Vgs at 0.5 uA sits near vint and the systematic offset stays low
xmm1 mirror mirror vssa vssa sg13_lv_nmos w=1u l=8u
xmm2 vint mirror vssa vssa sg13_lv_nmos w=1u l=8u

* fast-settle Gm, 80 uA
* When fast falls, its tail fades over a few hundred ns instead of stopping, so the loop's corner
* slides down and the PRBS7 ripple it held at the fall of fast is averaged out.
xmtf tailf_sw pgmf vdda vdda sg13_lv_pmos w=48u l=1u ng=8
xmsf tailf en_b tailf_sw vdda sg13_lv_pmos w=4u l=0.13u
* weak inversion at 40 uA each
xmg1fa mirrorf sense_n tailf vdda sg13_lv_pmos w=40u l=1u ng=8
xmg1fb outf sense_p tailf vdda sg13_lv_pmos w=40u l=1u ng=8
* Vgs near the 0.44 V of vint at 40 uA, which keeps the systematic offset low
xmm1f mirrorf mirrorf vssa vssa sg13_lv_nmos w=8u l=2u ng=2
xmm2f outf mirrorf vssa vssa sg13_lv_nmos w=8u l=2u ng=2

* output switch, closed until the fast tail has faded to about 1 uA
* An eighth of the fast tail against 0.1 uA from nbias. Once the tail is that low, its own leak and
* offset at 125 C would pull vint more than the normal Gm1 holds it.
xmholdp hold pgmf vdda vdda sg13_lv_pmos w=6u l=1u
xmholdn hold nbias vssa vssa sg13_lv_nmos w=0.15u l=8u
* nbias is off in power-down, so hold is pulled low there to keep its inverter out of the middle
xmholdoff hold en_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmholdinv_p hold_b hold vdda vdda sg13_lv_pmos w=1u l=0.13u
xmholdinv_n hold_b hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmoutf_n vint hold outf vssa sg13_lv_nmos w=2u l=0.13u
xmoutf_p vint hold_b outf vdda sg13_lv_pmos w=2u l=0.13u

* fast tail bias, a 20 uA diode while fast is high
xmreff dnf_sw nbias vssa vssa sg13_lv_nmos w=4u l=1u ng=2
xmrefsw dnf fast dnf_sw vssa sg13_lv_nmos w=2u l=0.13u
xmdiof dnf pgmf vdda vdda sg13_lv_pmos w=12u l=1u ng=2
xmdiosw_n pgmf fast dnf vssa sg13_lv_nmos w=2u l=0.13u
xmdiosw_p pgmf fast_b dnf vdda sg13_lv_pmos w=2u l=0.13u
* About 0.25 uA into the gate capacitance of xmtf raises pgmf by 0.7 mV/ns once fast falls,
* one e-fold of the weak-inversion tail current every 50 ns.
xmbleed bleed_sw pgm1 vdda vdda sg13_lv_pmos w=0.6u l=4u
xmbleedsw pgmf fast bleed_sw vdda sg13_lv_pmos w=1u l=0.13u
* holds the fast tail off in power-down
xmpfoff pgmf en vdda vdda sg13_lv_pmos w=1u l=0.13u

* integrator, to vdda because Gm2 works from vdda
xcint vdda vint cap_cmim w=81.6u l=81.6u

* mid-range reference at 0.34 vdda, on in power-down too so the preset needs no settling
* It sets the pair's sources, and so splits vdda - pd between the tail and the pair. A lower one left
* the pd-side device in triode, whose channel capacitance on pd cost 0.5 dB and 20 MHz.
xrref1 vdda vref vssa rppd w=0.5u l=423.06u b=0
xrref2 vref vssa vssa rppd w=0.5u l=217.94u b=0
* filters the divider's thermal noise, which reaches pd through Gm2
xcref vref vssa cap_cmim w=26u l=26u

* preset, vint held at vref in power-down
xmpre_n vint en_b vref vssa sg13_lv_nmos w=1u l=0.13u
xmpre_p vint en vref vdda sg13_lv_pmos w=1u l=0.13u

* Gm2 tail, 50 fingers against 4 in the ploop reference, range 0 to 125 uA
* Short and wide for a low Vdsat, because vdda to pd leaves the tail, switch and pair only 0.28 V when cold.
* Fifty, so that the signal-strength replica's five equal fingers are exactly a tenth.
xmt3 tail2g_sw ploop vdda vdda sg13_lv_pmos w=300u l=0.5u ng=50
* 5 mV of drop at 120 uA
xms3 tail2g en_b tail2g_sw vdda sg13_lv_pmos w=80u l=0.13u ng=8
* Gm2 pair steers between pd and vssa, sized for 0.2 V of Vds left at pd
xmg2a pd vint tail2g vdda sg13_lv_pmos w=24u l=0.5u ng=4
xmg2b dump vref tail2g vdda sg13_lv_pmos w=24u l=0.5u ng=4
* blocks the path from pd through both pair devices to vssa in power-down
xmdump dump en vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2
.ends

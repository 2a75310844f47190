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

* Gm1 first stage, 1 uA tail
* Half the stage reference, so the mirror runs at the density of the second stage and its reference.
xmt1 tail1_sw stage_pdio vdda vdda sg13_lv_pmos w=2u l=1u
xms1 tail1 en_b tail1_sw vdda sg13_lv_pmos w=1u l=0.13u

* input pair, 40 um^2 for a 0.5 mV offset
* Inputs crossed against a one-stage Gm, because the second stage inverts.
xmg1a mirror sense_p tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
xmg1b gm1_out sense_n tail1 vdda sg13_lv_pmos w=40u l=1u ng=8
* 8 um^2 each for matching; the second stage holds gm1_out at the diode's Vgs
xmm1 mirror mirror vssa vssa sg13_lv_nmos w=1u l=8u
xmm2 gm1_out mirror vssa vssa sg13_lv_nmos w=1u l=8u

* Gm1 second stage
* Reference branch, on in power-down too. Its diode runs at the mirror's current density, so its Vgs is
* where gm1_out settles, and the preset sets gm1_out there within a few mV.
xrstage vdda stage_ref vssa rppd w=0.5u l=800u b=0
xmstage_ref stage_ref stage_ref vssa vssa sg13_lv_nmos w=4u l=8u ng=4
* Copy into the load's PMOS diode, on in power-down too. The load's gates hold about 1 pF, which
* the copy's 2 uA would take 200 ns to bring down from vdda after each wake-up.
xmstage_copy stage_pdio stage_ref vssa vssa sg13_lv_nmos w=4u l=8u ng=4
xmstage_pdio stage_pdio stage_pdio vdda vdda sg13_lv_pmos w=4u l=1u ng=2
* Twenty times the reference, 35 to 60 uA over the corners. It carries the fast Gm's current out of
* CINT up to that much while vint rises, and xrnull puts its right-half-plane zero in the left half.
xmt5 tail5_sw stage_pdio vdda vdda sg13_lv_pmos w=80u l=1u ng=40
xms5 vint en_b tail5_sw vdda sg13_lv_pmos w=20u l=0.13u ng=4
* twenty reference diodes
* Its power-down switch sits in the drain. In the source, the source rose while off and its gate
* capacitance kicked gm1_out, and so vint, down by 0.1 V at each wake-up.
xm5 drain5 gm1_out vssa vssa sg13_lv_nmos w=80u l=8u ng=80
xm5sw vint en drain5 vssa sg13_lv_nmos w=20u l=0.13u ng=4

* fast-settle Gm, 80 uA
* When fast falls, its tail fades over a few hundred ns instead of stopping, so the loop's corner
* slides down and the PRBS7 ripple it held at the fall of fast is averaged out.
xmtf tailf_sw pgmf vdda vdda sg13_lv_pmos w=48u l=1u ng=8
xmsf tailf en_b tailf_sw vdda sg13_lv_pmos w=4u l=0.13u
* weak inversion at 40 uA each
xmg1fa mirrorf sense_p tailf vdda sg13_lv_pmos w=40u l=1u ng=8
xmg1fb outf sense_n tailf vdda sg13_lv_pmos w=40u l=1u ng=8
* Wide, for a Vgs near gm1_out at 40 uA. At 8u/2u the copy sat 0.2 V below its diode and carried
* 7% less, a 10 mV offset of the fast loop at the fast corner.
xmm1f mirrorf mirrorf vssa vssa sg13_lv_nmos w=24u l=2u ng=6
xmm2f outf mirrorf vssa vssa sg13_lv_nmos w=24u l=2u ng=6

* output switch, closed until the fast tail has faded to about 1 uA
* An eighth of the fast tail against 0.1 uA from nbias. Once the tail is that low, its own leak and
* offset at 125 C would pull the integrator more than the normal Gm1 holds it.
xmholdp hold pgmf vdda vdda sg13_lv_pmos w=6u l=1u
xmholdn hold nbias vssa vssa sg13_lv_nmos w=0.15u l=8u
* nbias is off in power-down, so hold is pulled low there to keep its inverter out of the middle
xmholdoff hold en_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmholdinv_p hold_b hold vdda vdda sg13_lv_pmos w=1u l=0.13u
xmholdinv_n hold_b hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmoutf_n gm1_out hold outf vssa sg13_lv_nmos w=2u l=0.13u
xmoutf_p gm1_out hold_b outf vdda sg13_lv_pmos w=2u l=0.13u
* outf held at the preset of gm1_out while the switch is open, so closing it moves no charge
xmoutpre_n stage_ref hold_b outf vssa sg13_lv_nmos w=1u l=0.13u
xmoutpre_p stage_ref hold outf vdda sg13_lv_pmos w=1u l=0.13u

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

* Miller integrator, bottom plate on the driven vint
xcint cint_top vint cap_cmim w=47u l=47u
* nulling resistor, above 1/gm of the second stage
xrnull gm1_out cint_top vssa rppd w=1u l=20u b=0

* mid-range reference at 0.34 vdda, on in power-down too so the preset needs no settling
* It sets the pair's sources, and so splits vdda - pd between the tail and the pair. A lower one left
* the pd-side device in triode, whose channel capacitance on pd cost 0.5 dB and 20 MHz.
xrref1 vdda vpre vssa rppd w=0.5u l=358.96u b=0
* preset tap, near 30 uA of correction
xrpre vpre vref vssa rppd w=0.5u l=64.1u b=0
xrref2 vref vssa vssa rppd w=0.5u l=217.94u b=0
* filters the divider's thermal noise, which reaches pd through Gm2
xcref vref vssa cap_cmim w=26u l=26u

* preset in power-down, vint at vpre and gm1_out at the reference diode
xmpre_n vint en_b vpre vssa sg13_lv_nmos w=1u l=0.13u
xmpre_p vint en vpre vdda sg13_lv_pmos w=1u l=0.13u
xmprex_n gm1_out en_b stage_ref vssa sg13_lv_nmos w=1u l=0.13u
xmprex_p gm1_out en stage_ref vdda sg13_lv_pmos w=1u l=0.13u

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

* shunt feedback and weighted in_n divider of the TIA

.subckt tia_feedback casc_p casc_n in_p in_n vssa
* 1.25 kohm feedback, 63 dBohm against a 520 MHz input pole at 400 fF
xrf casc_p in_p vssa rppd w=2u l=9.4u b=0
* in_n divider weighted 1:2 toward casc_p, which cancels the common-mode shift of the feedback current
xrdp casc_p in_n vssa rppd w=1u l=28.8u b=0
xrdn casc_n in_n vssa rppd w=1u l=57.6u b=0
* 2 pF holds in_n at the outputs' mean
xcdc in_n vssa cap_cmim w=36.5u l=36.5u
.ends

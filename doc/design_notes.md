# Design notes

Failures met while designing the receiver, with their cause and fix. Figures come from the schematic at the
typical corner (tt, 1.2 V, 27 C) unless a note says otherwise.

## Core gain too low in the first cut
The first core used a 40u/0.4u pair and cascodes with a 1 kohm feedback resistor. It gave 60.3 dBohm at 50 MHz
and 506 MHz, too little margin on the 60 dBohm row. The pair ran at a gm/Id of only 9 (strong inversion), so
its gain into the 700 ohm load was 3.3. A shorter, wider pair and cascode (60u/0.3u) raised gm to 6.2 mS at the
same gate area, and that let the feedback resistor grow to 1.25 kohm. The core now gives 63.5 dBohm and
524 MHz with 30 fF loads (core and feedback alone, stand-in bias).

## Power-down current through the Gm2 pair
The first power-down run drew 66 uA at typical. With every tail off, the photodiode node still sits near vdda
through RF, while the preset holds both Gm2 gates near 0.45 V. Current then ran from pd backwards through the
pd-side PMOS into the floating tail node and out through the other pair device to vssa. An NMOS switch driven
by en now sits in the drain of the vssa-side device, which cuts the path. The receiver's power-down current at
typical fell to the 3.7 uA of the mid-range divider.

## Fast-settle corner too low
With a 20u/2u Gm1 pair and 40 uA of fast-mode tail, the offset loop crossed over at 1.2 MHz in fast mode
(stab bench), a time constant of 130 ns against the 50 ns the wake-up needs. The pair left weak inversion in
fast mode, so its gm grew far less than its current. A 40u/1u pair and an 80 uA fast tail moved the fast-mode
crossover to 2.8 MHz, with 145 kHz in normal mode and over 90 degrees of margin in both.

## Offset loop cannot reach zero correction
With no light the loop still sources about 6 uA into pd, because the Gm1 output cannot rise far enough above
the mid-range reference to turn the pd-side Gm2 device off. Lowering the reference from 0.4 to 0.37 of vdda
helped only a little. Every bench runs with a mean current near 50 uA, where this does not matter, so it stays
open for the corner work.

## Residual offset of the offset loop
The link bench at typical ends with the correction current 8 uA above the mean photocurrent (offset_ua). The
loop's DC gain is only about 20, and Gm1 has a systematic offset from its mirror. Slicing still has 42 uA of
margin on each side, but the datasheet figure is above the 5 uA budget. It stays open.

## Pair in triode when hot
The core bench at 125 C shows Vds1 - Vdsat1 of -30 mV at the typical process corner, against +43 mV at -40 C.
The lift of the cascode gates is a fixed share of vdda - casc, while the pair's Vgs falls with temperature,
so the pair drain drops with it. The core shows no hysteresis there, but the gain and the margin to the
plan's 50 mV target must be recovered in the corner work (more lift, or a smaller coupling fraction).

## The fast window and the settling of in_n
Opening fast at the rise of en lets the loop integrate the in_n transient, which looks like hundreds of uA of
light. The benches now open fast 60 ns after en, once in_n has settled, and close it at 160 ns. Until fast
opens, the loop runs in normal mode from its preset and moves by only a few uA. At typical the correction was
56.4 uA at 60 ns, 56.4 uA at 100 ns and 58.7 uA at the fall of fast, against a mean of 50.4 uA (link, worst
PRBS7 phase for the fall of fast).

## Bench mechanics
- ngspice's PWL current source takes no td, so the PRBS7 generator writes absolute times from the rise of en.
- In the stab bench the shunt-feedback loop gain starts below 1 at low frequency, where the offset loop holds
  the input. The phase-margin search therefore starts where the loop gain first exceeds 1.
- Vectors made in one analysis are out of scope after the next; the noise bench carries the transimpedance
  across in a control variable.

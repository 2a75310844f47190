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
crossover to 2.8 MHz, with 145 kHz in normal mode and over 90 degrees of margin in both. That change broke
fast mode at the fast corner (see below).

## Offset loop cannot reach zero correction
With no light the loop still sourced 2.8 uA into pd at tt, 1.0 uA when slow and 16.3 uA when fast (schematic,
scratch DC sweeps of the light with the loop closed, not kept). Gm1's output was the drain of its PMOS pair device, so vint
stopped 40 to 70 mV below the pair's common source, near 0.67 V, while Gm2's pd-side device needs vint at
0.71 V (tt), 0.61 V (slow) and 0.85 V (fast) to carry under 1 uA. Lowering the reference from 0.4 to 0.37 of
vdda helped only a little. The attempts that followed, each a DC sweep of 0 to 100 uA at the three corners and
at ss, 1.14 V, 125 C:

- Gm1 as a symmetrical OTA, both pair drains on NMOS diodes and vint driven by a PMOS and an NMOS copy, all
  mirrors 1u/8u. vint now swings to 0.2 V from vdda, and the dark correction fell to 0.77, 0.56 and 1.49 uA
  (1.52 uA at the crossing). What was left is Gm1's systematic offset at high vint. At 125 C the 1u/8u sink
  carried 5% more than its diode with 0.45 V more Vds, which the pair pays for with 2 mV of offset, and the
  loop turns every millivolt at the TIA output into about 0.6 uA of correction.
- A wider dump-side Gm2 device (48 and 96 um), to turn the pd side off at a lower vint. It moves the whole
  range, so the top end fell short: 70 and 43 uA of correction at 100 uA when fast.
- Every Gm1 mirror 16 um long. The PMOS diode's Vsg then rose near 1 V, its copy lost Vds, and the dark
  correction went up to 3.5 uA when fast.
- The fast path's hold switches at 0.3 um instead of 0.13 um, to cut their leak into vint. They leaked 4 times
  more, since the halo implant makes the minimum length the one with the highest threshold.

The third attempt was drawn and run in CI: the symmetrical Gm1 with its vint sink and diode at 2u/16u, the
other NMOS pair at 2u/8u and the PMOS pair at 1u/8u. The dark correction was 0.09, 0.11 and 0.45 uA at tt,
slow and fast with the blocks extracted (CI run of commit 64b796f), but the residual offset over mismatch
then missed its row (see "Residual offset and the dark end"), so the first Gm1 is back and the dark
correction stays in the pending list as out of reach, with the signal-strength error, whose 0 uA point it
sets. Those records were removed once the two-stage Gm1 below met the row.

## Fast mode dead at the fast corner
The first full sign-off run had no fast-mode loop gain at the fast corner (stab: loop gain never above 1), and
the link there ended with the correction 22 uA below the mean. Gm1 switched its tail from 1 uA to 81 uA, but
its 4u/4u mirror was sized for 1 uA. At 40 uA per side its diode sat at 0.91 V (ff, 125 C), which left the
input pair without Vds. The same mirror also had to discharge from 0.7 V to 0.24 V when fast fell, and for
hundreds of ns it sank more than the pair gave, which pushed the correction up by several uA. Fast mode now
has its own transconductor, with a mirror (8u/2u) whose Vgs at 40 uA sits near vint, while the 1 uA Gm1 keeps a
narrow, long mirror (1u/8u) whose Vgs at 0.5 uA does the same. The loop's operating point with 50.4 uA of DC
light (TIA, loop and bias alone) is now within 1.4 uA of the mean in both modes at all three corners, and the
fast-mode crossover is 2.1 MHz at the fast corner, 3.0 MHz at typical and 3.4 MHz at the slow corner (stab).

## PRBS7 ripple frozen at the fall of fast
With a fast-mode time constant near 50 ns the loop follows PRBS7's running disparity. At the phase worst for
the fall of fast, the correction stood 14 to 17 uA above the mean when fast fell (link at all three corners),
and normal mode needs microseconds to remove it. A first-order loop model over all 127 phases gave the same
13 uA. The fast transconductor's tail now fades instead of stopping. When fast falls, its gate is released to
a 0.25 uA pull-up, so its current drops one e-fold about every 50 ns and the loop's corner slides down over a
few hundred ns. The same model put the frozen error at 2 to 4 uA for that taper. Once the tail is near 1 uA, a
small current comparator opens its output switch, because at 125 C its leak and its own offset would otherwise
pull vint. The link now ends with the correction 3.9 uA (tt), 5.6 uA (fast) and 2.2 uA (slow) from the mean,
against 9 to 22 uA before.

## Residual offset over mismatch
The offset bench settles the loop with DC light at the mean and refers the differential voltage at the slicer
input back to the photodiode. At typical the systematic part is 0.4 uA. Over 30 mismatch samples the spread
was 1.59 uA sigma, and the worse side of three sigma was 5.3 uA against the plan's 5 uA. About 0.6 uA sigma
comes from Gm1 and the rest from the post-amplifier, whose offset the loop cannot see. A larger first stage
would load the TIA outputs, so the second stage was doubled in width (56 um) and the stage 2 and 3 loads got
stage 1's wider resistors. The spread fell to 1.38 uA sigma and three sigma to 4.7 uA, and the link still slices
without error at all three corners.

## Pair in triode when hot
The core bench at 125 C showed Vds1 - Vdsat1 of -30 mV at the typical process corner, against +43 mV at
-40 C, and the receiver's bandwidth fell to 342 to 372 MHz at 1.14 V and 125 C. In the receiver the input
sits at the cascode outputs' level, because RF and the in_n divider carry no DC current. The pair and its
cascode therefore share exactly one Vgs of the pair between casc and tail, and the lift of the cascode gates
only moves that voltage from one device to the other. Vgs1 falls about 180 mV from -40 to 125 C while both
Vdsat rise, so at ff and 125 C the two devices together had less than zero margin (core and feedback alone,
ff, 1.32 V: pair +1 mV, cascode -17 mV). Three attempts, each run on the receiver's schematic with the
ac bench's stimulus at the five crossings and the locked corners (scratch copies of the block files):

1. A smaller coupling fraction in the gate dividers, for more lift. The pair gained what the cascode lost,
   since the sum is fixed, and no split gave both devices room at ff and 125 C.
2. A 40u/0.13u pair. The short device has the kit's highest threshold and the least gate charge, so Vgs1 -
   Vdsat1 at ff, 1.14 V and 125 C rose from 179 to 280 mV, with 5.6 mS against 5.3 mS and 12 fF of gate
   against 86 fF. The pair then had 66 to 150 mV, but the tail sink lost 90 mV and fell to -9 mV at ss, 1.14 V
   and 125 C, and the cascode sat at -12 to -22 mV at ff, 1.32 V and 125 C. The sink went to half-micron
   fingers (with its ncore reference), and its enable switch was doubled to 80 um, 15 mV of drop.
3. A 48u/0.13u pair, 60u/0.2u cascodes and a coupling fraction of 0.42. The pair keeps 41 mV at the worst
   point (ff, 1.14 V, 125 C) and the cascode 15 mV at ff, 1.32 V and 125 C, where the lift is largest
   because it scales with vdda (core bench, schematic). The receiver's bandwidth at ss, 1.14 V and 125 C was
   still only 398 MHz.

The last step came from the compensation caps of the gate dividers. They were equal (8 um squares), so
their ratio only roughly matched the resistors. Making the cap to the opposite output larger than the
resistor ratio asks (12 um against 4 um to vdda) raises the cross-coupling above about 20 MHz, which boosts
the core's gain where the input pole sits. That took ss, 1.14 V, 125 C from 398 to 453 MHz on the schematic
and left Zt flatter (flatness 0.21 to 0.33 dB against 0.54 to 0.74 dB), with no peaking beyond 0.5 dB up to
5 GHz. Smaller caps in the resistor ratio went the other way (334 to 366 MHz). The figures of the drawn core
are in `doc/crossed_corners.md`: with the core and feedback extracted, the pair keeps 44.2 mV or more
everywhere, the bandwidth is 430 MHz or more (433.7 MHz at ss, 1.14 V and 125 C), and Zt is 61.56 dBohm or
more.

The cascode's margin at ff, 1.32 V and 125 C is small (10.8 mV in the CI run of commit 67ef5c5, and 0.4 mV
with high resistance and capacitance in `doc/crossed_corners.md`), because the lift is a fixed share of
vdda - casc. It is saturated there and the rows hold, so it is printed by `core` and
left as it is.

## Tails out of saturation
The power bench printed -17 mV of Vds - Vdsat for the offset loop's Gm2 tail at tt, and the selftest bench
-33 mV for the injector tail at the slow corner. The Gm2 stack from vdda to pd has 0.29 of vdda, 0.28 V when
slow and cold, for the tail, its switch and the pair. Its mid-range reference sets the pair's sources and so
splits that voltage. A reference at 0.31 of vdda with a 144u/0.5u tail gave the tail 31 to 147 mV, but the
pd-side pair device then sat in triode, and its channel capacitance and lower output resistance on pd cost
0.55 dB of Zt and 20 MHz at tt. The tail now has 48 fingers of 6u/0.5u against 4 in the ploop reference, its
switch is 80 um, and the reference is 0.34 of vdda. The tail keeps 42 mV when slow, 71 mV at tt and 133 mV
when fast (power, schematic core, before the core was drawn), and Zt lost 0.2 dB. At ss, 1.14 V and 125 C
it has only 14.8 mV (power on the crossed configuration, extracted core), and the tia_p follower sink 23.6 mV
at the low end of its swing.

The follower sinks went from 1 um to half-micron fingers of the same width, with their nfollow reference, and
keep 66.7 mV there (27.9 mV before, power at ss_low_supply_hot with the core as a schematic; 80u/1u sinks of
twice the width gave 60.4 mV). The drawn core shrank from 5057 to 4117 um^2, and Zt fell by 0.13 to 0.18 dB
(ac, slow and fast, extracted core).

The Gm2 tail stays short of 30 mV at that crossing. Its stack from vdda to pd has 0.29 of vdda, 0.33 V, for
the tail's Vdsat, its 5 mV switch and the pd-side pair device, and the reference decides how the pair and the
tail share it. A third attempt with the reference at 0.33 of vdda gave the tail 22.6 mV, and cost 0.08 dB of Zt
and 3.4 MHz at tt, 0.09 dB and 2.6 MHz at the crossing, with the pd-side device nearer triode (power and ac
on scratch copies, extracted core). The reference stays at 0.34 of vdda. The tail is still saturated there
(14.8 mV), and every locked corner keeps 30 mV or more, so the crossing stays in the pending list as out of
reach with the present input common mode.

The bias block's V/R amplifier tail had 8.7 mV at ss, 1.14 V and 125 C. Its pair sources sit one Vsg above
the tap, so the tap went from a quarter to a fifth of vdda, with the sense resistor from 6 to 4.8 kohm to keep
the current. The tail gained 45 mV at every corner (54 mV at that crossing) and the currents moved by 0.5%.

The injector tail went to half-micron fingers (with its ninj reference), its switch from 4 to 16 um and its
steering pair from 4 to 10 um in two fingers around a shared drain, which lowers the pair's Vgs. The power
bench's row `tail_headroom` takes the smallest figure of every tail while slicing, and `injector_headroom`
takes the injector's lowest point during the self-test.

## Probes inside the drawn core
The extracted core has renumbered devices, so an `@n.xrx.xcore.xm5...` probe stops the run with an error.
The benches now probe nets only inside the core. The core bench gets Vdsat of the pair and the cascodes from
replica devices in the bench, biased from the core's own nets, and a test checks that their sizes equal the
core's. The power bench takes the Vdsat of the core's tails from their references in the bias block, which
have the same finger and the same Vgs. The link and startup benches time the bias current at the bias block's
output. The pd bench lists the leakage of the blocks that are not drawn.

The core bench used to drive its inputs at 0.71 of vdda, which sat 14 to 21 mV above the cascode outputs and
understated the pair's margin by that much. It now takes the input common mode from the outputs' mean, as
in the receiver.

## The fast window and the settling of in_n
Opening fast at the rise of en lets the loop integrate the in_n transient, which looks like hundreds of uA of
light. The benches now open fast 60 ns after en, once in_n has settled, and close it at 160 ns. Until fast
opens, the loop runs in normal mode from its preset and moves by only a few uA. At typical the correction was
56.4 uA at 60 ns, 56.4 uA at 100 ns and 58.7 uA at the fall of fast, against a mean of 50.4 uA (link, worst
PRBS7 phase for the fall of fast).

## Bandwidth short at the fast corner
The ac bench gave 395.6 MHz at the fast corner (ff, 1.32 V, 125 C) against 400 MHz, and 388.3 MHz once the
fast-settle transconductor added a second 40u/1u pair on each TIA output. At 125 C the core pair has -29 mV of
Vds - Vdsat (core), so the core's gain and the shunt loop's gain fall. A shorter feedback resistor (1.2 kohm)
gave 406 MHz but left only 0.2 dB on the 60 dBohm row, so it was not taken. Instead 20 kohm in series with each
loop input hides the four pair gates from the followers above 14 MHz. That gave 404 MHz at the fast corner and
cost the fast mode about 10 degrees of phase margin (80 degrees at the slow corner). The margin is thin, and
headroom for the pair when hot is still owed in the corner work.

## Junction areas
The blocks leave as and ad at 0. The kit's MOS subcircuit then computes them from w and ng. An
operating-point print of a 60u/0.3u, 12-finger device gave 11.4 pm^2 of drain area against 20.4 pm^2 for a
single finger of the same width, so the fingering is taken into account. The core bench prints the pair's drain
area at every corner.

## Findings from building the blocks
- The post-amplifier's output common mode spreads from 0.24 to 0.35 V over the corners, because its loads are
  resistors carrying a V/R current. The link slices without error at all three corners across that range.
- One NAND stage combines clk and en and drives the slicer's reset directly, so reset falls about 35 ps after
  clk even at the slow corner, and the slicer stays in reset in power-down.
- The start-up latch of the bias block is set from en itself while en is low, so a slow en edge or a power-down
  of any width from 0.1 ns up starts the constant-gm core again (startup and restart benches; "Bias dead after
  a short power-down" below).
- A mirror's copy matches its reference only with the same finger width, because the kit's threshold depends on
  the width of a finger. Every consumer now uses fingers as wide as its reference's.

## Bench mechanics
- ngspice's PWL current source takes no td, so the PRBS7 generator writes absolute times from the rise of en.
- In the stab bench the shunt-feedback loop gain starts below 1 at low frequency, where the offset loop holds
  the input. The phase-margin search therefore starts where the loop gain first exceeds 1.
- Vectors made in one analysis are out of scope after the next; the noise bench carries the transimpedance
  across in a control variable.

## Drawing the core and the feedback network
- Magic's `cap_cmim` generator limits w and l to 30 um unless it is given `wmax 0 lmax 0`. The kit allows
  the 36.5 um square of the 2 pF capacitor.
- A TopVia1 drawn flush with its TopMetal1 fails TV1.d, which needs 0.42 um of TopMetal1 around it.
- The kit's nmos generator puts its Metal2 gate pads too close to the drain vias at l of 0.42 um and more
  (M2.b), and a one-finger dummy's pad is under the Metal2 minimum area. The core's gates are wired on
  Metal1 with `viagate 0`.
- A TopMetal1 strip that runs past a MIM top-plate contact leaves a sliver under the 1.64 um minimum (TM1.a).
- Magic extracts each rppd body as a net of its own with about 5 fF, which signoff counts in the wiring
  figure. The kit's rppd model already holds that capacitance, so the figure is overstated.
- Every estimated wire load of the top level sits on a net between blocks (pd, in_n, the cascode outputs, the
  TIA outputs and the bias lines), so all of them stay. The drawn blocks bring their inner wiring from
  extraction.
- The divider arms of the feedback network sit in one array (dummy, two units of the casc_n arm, the casc_p
  unit, dummy), so the 1:2 weighting is made of equal units.

## Drawing the offset loop, bias, post-amplifier and injector
- A single 81.6 um square MIM for the integrator breaks the kit's largest MIM area (MIM.g, 5625 um^2), so
  xcint is drawn as two parallel 81.6 x 40.8 um plates over the loop's transistor rows. LVS compares the MIM's
  total area, so the schematic keeps one capacitor.
- The vref divider's arms of 423 and 218 um are no whole number of one unit. They are now 33 and 17 units of
  12.82 um (423.06 and 217.94 um in the schematic), one array with a dummy at each end, which keeps the ratio
  within 0.03%.
- The kit's generator draws a single 0.13 um finger with an unused gate strip of 0.08 um^2 and, under 0.3 um of
  width, source and drain Metal1 of 0.063 um^2, both under the Metal1 minimum area (M1.d). Those strips are
  padded. For the 0.15 um wide xmholdn the generator's gate strip comes 0.12 um from the contacts (M1.b), so
  that device is drawn without joined gates.
- The Gm2 tail's 48 fingers in one row put fingers more than 20 um from a well tie (LU.a). The row is split
  into two halves with a tie on each side, and the bias's mirror row has a tie in its middle.
- In the offset loop, the second stage xm5 (sixteen rows of five 8 um fingers and two dummies) and the two
  rows of its reference and copy each had 66 um between their end ties, and left N+ diffusion up to
  33 um from a substrate tie, against 20 um (LU.b; `tools/tie_reach.py` on the layout of commit c86c601,
  19 parts). The kit's deck passed it, because it flags a diffusion only when no part of it is within 20 um
  of a tie. A substrate tie now runs across the middle of the stack, 3.2 um between its rows 7 and 8, with
  Metal2 jumpers at the finger centres that take the gate over it, and every unit of the two rows has a tie
  at each side, so that each still sees the same neighbours. `make layout` runs `tools/tie_reach.py` on
  every drawn block and fails on a part past 20 um.
- The post-amplifier's output NMOS had its body on vssd, which one substrate can't give without shorting vssd
  to vssa. Its body is now vssa, the substrate, and its source stays on vssd.

## Probes inside the drawn blocks
With every block drawn, a probe of a device inside the bias, offset loop, post-amplifier or injector stops
the run, as one inside the core did before. Every device that a bench reads now has a replica in
`benches/replicas.sp`, driven through unity-gain sources from labelled nets of its block, and
tests/test_bench_replicas.py holds each replica's size and terminals equal to its device's. The power bench
takes the core tail's and the follower sinks' Vdsat from replicas of those devices, where it used to take
them from the references in the bias block. On the schematic at tt the replicas gave the figures of the last CI
run (wake-up 36.08 ns, loop error 2.82 uA, power-down 3.69 uA, start-up 3.57 ns, residual offset 0.27 uA).

The power bench read every tail's headroom at 300 ns, but the core tail and the follower sinks move with the
data. It now takes each tail's smallest Vds - Vdsat over the slicing window from 200 to 300 ns; at tt on the
schematic the smallest tail went from 72.2 to 67.9 mV.

## Simulation time with six extracted blocks
Magic extracts every gate finger as a device of its own, so the six drawn blocks came to 634 PSP instances
against 183 in the schematics, with about 1,750 wiring capacitors. The power-down bench at tt took 255 s
against 57 s on the schematic, and the link bench ran for over 25 minutes. A profile of the power-down run
showed two causes. The default solver spent half the time factoring the matrix that the wiring capacitors
fill (146 s with KLU), and device evaluation took the rest.

`tools/merge_fingers.py` now merges the fingers that share model, length, gate, body and the pair of
source and drain nets into one device with the kit's ng, adding widths, junction areas and perimeters, and
keeps every capacitor. That leaves 164 MOS instances. signoff simulates this netlist (its `extracted` key),
after LVS against the schematic. The kit's mismatch scales with a device's total area, so the merged device
keeps the statistics of the schematic's multi-finger device. The transient decks also use KLU, which the
noise bench never does. The power-down bench at tt took 134 s merged and 44 s merged with KLU, with the same
current to five digits (3.5927 uA), against 3.5727 uA before merging. The link bench at tt on the merged
netlist took 1159 s with the default solver and 360 s with KLU, with the same settled correction current
(53.198 uA), where the schematic had taken about 460 s (runs side by side with others).

With every block extracted, the link bench at tt woke at 28.1 ns instead of 36.1 ns on the schematic: bit 16, a
0 after three 1s, went from -8.5 mV wrong to right, so the first of the 16 good bits came four bits earlier.
The model still erred on that bit and woke at 36.1 ns, 28.5% late against the 15% of the model's row. Over bits
9 to 18 it read 12 to 20 mV more light than the transistors. The dark wake-up showed why. Once the correction
current's share is taken out, the output that the excess of in_n leaves is 1.12 to 1.15 times that excess
while in_n settles from vdda, and the model took 1.34 from the small-signal ratio at 5 MHz. At bit 16 that is
about 9 mV too much, and 2.3 uA less correction than the transistors carry adds 3.5 mV. The model bench now
fits that gain over the dark wake-up's settling (in_n from 3 to 60 mV above its final value), which gave 1.136
at tt, and the model woke at 28.075 ns against 28.076 ns.

The power bench ran at a 10 ps step, which bounds ngspice's internal step. At 50 ps, with the merged netlist and
KLU at tt, the analog power was 4.53805 mW against 4.53834 mW and the smallest tail headroom 72.34 mV against
72.33 mV, and the run took 227 s against 344 s (runs side by side).

## Planted faults in a drawn block
The two circuit faults patched the offset loop's schematic only. With the loop drawn, the receiver simulates
its extracted layout, so a schematic-only patch would no longer reach any bench. Each patch now makes the same
slip in the schematic and in the layout script's size table, and its entry rebuilds the layout and the merged
netlist. Built that way, the integrator fault first failed LVS instead of the droop row: the vint straps met
only through the integrator's bottom plate, which a 25.8 um capacitor no longer spans, so vint fell apart.
vint now has a Metal5 path of its own between its vias. That path came after `make crossed` and
`make model-records` ran (commit d08e63e), and it adds only Metal5 wiring to vint, which sits on the 10 pF
integrator.

## Stability of the bias amplifier
The V/R amplifier of the bias block closes its loop through the follower and the sense resistor, with no
port inside the loop. The stab bench injects current from outside into the flattened nodes `xbias.sense` and
`xbias.tap` and applies Blackman's impedance formula, which assumes that the pair amplifies only the
difference of its gate voltages. Against a Tian probe in a scratch copy of the bias block with the loop
broken, the phase margin agreed within 0.7 degrees and the crossover within 0.6% at tt, slow and fast. The
low-frequency loop gain reads 1 to 2.8 dB high, because the pair's gain from `tap` is about 1% above its gain
from `sense`. The margin is 76 to 80 degrees at 39 to 50 MHz (stab, schematic bias).

## The model's wake-up against the transistors
- The first model took the bias start-up as the last exit of the core tail's current from its 5% band. In the
  dark the current overshoots to 47 uA and dips 7% below its 41 uA before it settles, so that read 16 ns
  instead of the 4.1 ns at which the tails come up. The model now takes the first rise through 95%, as the
  link bench does.
- The fast tail's current after the fall of fast is not an exponential. Its gate ramps at a constant rate, so
  the square root of the current falls in a straight line, from 88% of its value in fast mode to zero 372 ns
  later at tt (fade.sp). The model fades the fast transconductance as that square, until the switch opens.
- With the transimpedance, in_n and the loop alone, the model woke at 28.1 ns against 36.1 ns on the
  transistors at tt (22%). The transistor run showed the correction current falling from its 55 uA preset to
  5 uA about 20 ns after en, while the model held it. pd follows in_n down from vdda after a wake-up (0.64 V
  per V of in_n excess at tt), so the pd-side Gm2 device runs out of Vsd (icor against pd in loop.sp falls
  from 61 uA at 0.5 V to 55 uA at the 0.86 V operating point and to zero near 1.05 V). The kick of the Gm2 pair's
  gate charge also pulls the loop's reference down by 41 mV at en, and it recovers through its filter with a
  78 ns time constant, which lowers the pair's common source and takes headroom from the same device. With
  both in the model (a triode factor fitted to the pd sweep, and the reference's dip and recovery from the
  dark wake-up), the model woke at 38.1 ns at tt, 40.1 ns when slow and 28.1 ns when fast, against 36.1,
  40.1 and 28.1 ns on the transistors (model bench, scratch runs before commit 91af333).
- The 2 ns decisions make the wake-up time a count of bits. At tt the bit 33.5 ns after en sits within 3 mV
  of the threshold in both simulations (+2.2 mV on the transistors, +4.6 mV in the model), so 2 ns of the
  difference is one marginal bit.

- With the signal-strength block and the new Gm1 the extracted transistors woke at 36.1 ns at tt instead of
  28.1 ns, and the model stayed at 28.1 ns (22%, model bench). The whole difference is bit 16, a 0 after three
  1s, which the transistors sliced 4 mV on the wrong side. The same run with the previous loop, with Gm2's tail
  at 48 fingers, or with the block's pdsense off in_n woke at 36.1 ns too (link, schematic, scratch copies).
  An ac run with vint held shows no low-frequency rise of Zt, but a light step with vint held reaches only
  93% of its final value at 1 ns and 98.5% at 3 ns, where the two-pole fit overshot to 104% at 1 ns. Bit 16 is
  sliced 1.5 ns after its edge, inside that tail. The model now passes 9.1 to 9.4% of the drive through a
  pole near 100 MHz, fitted with the two poles to that step (step.sp), and wakes at 38.1, 36.1 and 28.1 ns
  against 44.1, 36.1 and 28.1 ns. Bit 16 still sits within 3 mV of the threshold in the model (+2.8 mV), so
  tt agrees by that margin.

## The model's phase sweep against the link bench
The model's sweep of the fall of fast over 127 PRBS7 phases (`doc/model_records.md`) gives a worst error
after the fade of 1.41, 1.91 and 3.15 uA at slow, tt and fast. The link bench run at the model's worst
phases (a scratch configuration) gave 0.68, 1.82 and 5.15 uA, and 1.1, 2.8 and 5.1 uA at phase 47 in the CI
run of commit 67ef5c5. The transistors carry a fixed part of 2 to 4 uA (the loop's systematic offset and the
fading tail's own offset) that the model, which has no offsets, does not see, so the model's worst phase is
not the transistors' worst. The sweep shows the pattern-dependent part, and the link bench's row holds the
whole error. The row's phase is the one whose disparity, weighted by a 50 ns memory, is largest at the fall
of fast (tools/prbs7.py), and its wording now says so.
- The model's records first named the commit that was checked out when the records started, while a later
  commit landed during the runs. Each run now writes its commit at the top of its log, and the records and
  plots name the commit of the run that made their data.

## Routed delays in the self-test bench
- The flow's first run missed setup by 0.89 ns at the slow Liberty corner. The dout register samples on the
  falling edge, and its output fed the checker's compare and counters, which capture on the rising edge, so
  that logic had half a period. A rising-edge register after the sampler gives it a whole period, and the
  self-synchronising checker takes the extra clock of latency. inj also missed its 0.7 ns budget at the pin
  (0.895 ns) behind two levels of clock tree, so inj now leaves from a register of its own, which the flow
  clocks straight from the clock pin (0.51 ns).
- With the routed delays on the co-simulation's inputs (the clock and dout through delayed bridges),
  ngspice stopped with "time reversal in Icarus Shim VPI": the shim can't take back an input event when the
  analog solver rejects the step it fell in, and events between the slicer's clock edges met rejected steps.
  A copy of the clock shifted by the latency had the same fault at the fast corner. The logic's clock now
  rises with the bench clock, which keeps its events on the source's time points, and only its falling edge,
  on which dout is sampled, is late by the latency less dout's input path. inj gets its routed delay from a
  digital delay after the co-simulation. The bench passed at slow and fast with no reversal (scratch runs).
- The 50 ps print step that cut the link bench from 646 to 414 s at tt, with every figure unchanged, did not
  shorten the self-test, whose time points are set by the logic's events.

## CI time and the self-test bench
The first CI run of the complete receiver took 33.5 minutes, 32.5 of them in the receiver's configuration.
The self-test bench, the longest, starts after the link bench's eight runs and took 23 to 25 minutes at each
corner. Its run now ends at 745 ns, 10 ns after done rises, instead of 800 ns, and it runs at ngspice's default
tolerance (reltol of 1e-3 against the project's 1e-4). At three corners that moved the injector tail's lowest
headroom by under 0.6 mV, the time at which inj switches by under 4 ps and the correction current at lock by
under 0.02 uA, with the same pass and error count, and a run took 868 to 944 s instead of about 1500 s (scratch
runs, four at a time). CI also runs the tests and the three configurations side by side.

The second run took 30.3 minutes (commit d9fe06e). The self-test bench took 14.1 to 16.0 minutes, but the link
bench's runs slowed from 7.3 to 7.8 minutes to 10.7 to 11.5, while the drawn blocks' checks and the tests
shared the cores with them at the start and a second sign-off run stood beside CI at the lowest priority. The
power bench's slow and fast runs, 8 to 9 minutes at 10 ps steps, started last and ended with the self-test.
Running the drawn blocks' checks after the receiver's run, and the power bench at the link bench's 50 ps step,
are the next things to try.

With all six blocks extracted, merged fingers and KLU, `.ci/run` took 20.2 minutes on a clean clone of commit
0a0686f, with seven configurations side by side. The order of the `[[bench]]` entries, which the receiver's
configuration had set longest first for that run, did not move anything: signoff starts the runs in the order
of the rows. The self-test bench started after the eight link runs (at 6.2 minutes), and the power bench's slow
and fast runs, which the project's own tail-headroom row at the end of the list asks for, started after 15
minutes and ended the run at 18.6. Listing that row first among the project's own rows would start them about
5 minutes earlier, which was not tried. The bench entries are back in their first order.

## Signal-strength replica
The replica's vint-side device works near triode, as Gm2's pd-side device does (0.13 V of Vsd at 50 uA, 0.06 V
at 100 uA), so its share of the tail follows its drain voltage steeply. With the drain forced 50 mV above pd
the reading fell 21% at 100 uA, and 50 mV below it rose 11% (scratch sweeps on the schematic, the drain held
by an ideal source). The block has no pd pin, and no local voltage tracks pd closely enough. A divider at 0.72
of vdda misses pd by -39 mV when slow and +52 mV when fast, and read 40% low at 50 uA when fast. A drop made
from a ploop finger and a resistor misses by up to 12%, because the TIA's tail current follows its own headroom
rather than the V/R reference. The TIA's reference input in_n sits within 2 mV of pd at DC, so the block takes
it as `pdsense`, the gate of an amplifier that drives the cascode until the replica's drain sits there. Only a
gate is added to in_n, and nothing to pd. A plain NMOS-pair amplifier could not pull the cascode gate below its
own pair's sources (0.45 V), while the cascode needs about 0.4 V, so its output is a mirrored push-pull stage.

The replica tail is five of Gm2's 6 um fingers, so Gm2's tail went from 48 to 50 fingers (125 uA of range),
which makes the ratio exactly a tenth. Fingers of a tenth of the width (0.6 um) read 17 to 80% high, the
narrow-width shift of the threshold. The pair at a tenth of Gm2's, in two 1.2 um fingers each, read 11% low
at 10 uA, against 7% for one 2.4 um finger, since narrow fingers change the split at low current.

In power-down the replica's nodes had no path to a rail, and the operating point of the `pd` bench failed. A
switch now holds the cascode gate at vdda there.

## Signal-strength error over mismatch
Over 30 fixed-seed samples at tt the error of the reading at 50 uA has a sigma of 8.4%, where the row's 10% at
three sigma needs 3.3% (`rssi` bench, schematic). Turning off the mismatch of all but one block at a time
(the kit's mm_ok instance flag, scratch runs on the same seeds) shows that the TIA core alone gives 8.1%, the
offset loop 1.0% and the replica 1.8%, and that within the core the input pair alone gives 7.8%. The loop
nulls the TIA's output, so the pair's offset voltage becomes a correction current through the 1.1 kohm of
the feedback path, about 3.6 uA at one sigma. The kit draws a device's threshold shift scaled by its area but
its length shift once per instance, 2 nm whatever its size (`sg13g2_lv_nmos_dl_mm`). For the 48u/0.13u pair
the length term is the larger one, 2.9 uA of correction per sigma against 2.2 uA from the threshold. The slicer never sees it,
which is why the residual offset row holds, but the reading carries it. Three attempts:

- The block as built, its replica pair in one 2.4 um finger: 27.9% at three sigma (`rssi`, 30 samples,
  schematic).
- The core's input pair twice as wide, 96u/0.13u: 25.1%, with twice the pair's capacitance on pd.
- The core's input pair at 74u/0.2u, the same W/L: 19.3%, but the pair's headroom row then fails by 49 mV
  at ff, 1.14 V, 125 C (core bench), which is why the pair is at the minimum length.

A wider pair leaves the length term alone, which is why twice the width gave 0.90 of the spread and not
0.71, and why the longer pair helped more. Meeting 10% needs the pair's length raised well past 0.2 um, which
costs the headroom and bandwidth rows. The row stays in the pending list as out of reach with this core.

## Probes and a net named after a cell
signoff renames the inner nets of a drawn block in a deck, xrx.xloop.tail2g to xrx.xloop_tail2g, on every
line whose instance seems to be of that cell. It takes a node named `rssi` on the receiver's line for an
instance of the cell `rssi`, so every probe of the receiver was renamed, the probes floated, and the operating
point failed. The benches call that node `rssi_out`.

## Planted fault of the feedback network
The feedback network's planted fault swaps its casc_p and casc_n labels. Once its layout script moved to the
shared drawing primitives, the patch no longer applied, and no run had noticed. It was remade against the
script's present label lines.

## Settling of the reading
The `link` run's reading over 440 to 520 ns stands 11.8% above the DC reading at the same mean at tt (extracted
blocks), 10.9% at tt, 17.4% at the fast corner and 6.3% at the slow one (schematic). The loop's correction is
then 3.0 to 5.2 uA above the mean light, the part of the worst phase's PRBS7 disparity that fast mode followed
up to its fall and that the fading fast tail has not yet averaged out, and the replica, whose drain sits at
in_n's DC level while pd swings with the data, adds 2 to 4%. A run to 2.4 us with a longer PRBS7 (scratch
copy of the link deck, schematic) brought the reading to 5.1% above the DC reading when fast and 2.9% at tt
over 2146 to 2400 ns, so the window sees settling, not a wrong final value. Three attempts:

- The block as built, figures above.
- The integrator at half its area: 14.3% at tt. Fast mode then followed more of the ripple, and the
  correction stood at 64 uA instead of 62 uA at the fall of fast.
- Gm1 at twice its current with its mirrors twice as wide, for twice the normal-mode loop gain: 11.1% at tt
  and 17.5% when fast. The window lies inside the fade, where the fast transconductor still sets the loop.

Only a different fast-settle scheme would meet it, and that risks the wake-up and the loop's error after fast,
which hold now. The row stays in the pending list as out of reach.

## Residual offset and the dark end
With Gm1 rebuilt to reach dark, the residual offset over 30 fixed-seed samples at tt spans -2.88 to 6.04 uA at
three sigma about its mean, against 5 uA (CI run of 64b796f, extracted blocks). Its mean is 1.58 uA and its
sigma 1.49 uA, where the first Gm1 gave about -0.1 and 1.0 uA. Turning off the mismatch of all but one block at a
time on the same seeds (scratch reruns of that run's decks) gives a sigma of 1.17 uA from the post-amplifier,
0.81 uA from the offset loop and 0.37 uA from the core. Adding devices to the receiver also changed which
random draws the post-amplifier's devices get, so part of the change is the sample set.

The mean is Gm1's systematic offset. At the 50 uA mean (vint near 0.44 V) the NMOS copy of the vint sink
carries 1.3% more than its diode and the NMOS copy that feeds the PMOS mirror 5.4% more than its own, because
pmir sits 0.2 V above mirrorb (DC operating points, schematic, tt). The pair settles 4% out of balance, about
1.4 mV at the TIA output, which the loop holds as 1.2 uA too little correction. In the dark vint sits near
0.76 V, the sink's excess rises to 6%, and the two nearly cancel, which is what keeps the dark correction
near zero. Any uniform shift of that offset moves the dark correction by the same current, and the fast
corner has 0.55 uA of room there, so the mean can't come down by the 1.05 uA the row needs. Sinks of 4u/32u
and 4u/16u copies, for less output conductance, left the offset at 50 uA within 0.1 uA of where it was
(scratch DC sweeps, schematic). A wide-swing output that holds both copies at their diodes' Vds is what the
row needs, and it is not built yet. The first Gm1 was restored, which meets the row again.

## Planted fault of the signal-strength replica
The replica's planted fault first swapped its pair's gates, which the layout script could not draw (no lane
for vref below the row), so the fault's build failed, which signoff counts as no catch. It now swaps the pair's
drains, the same circuit, which the script draws. Its row, rssi_error, fails without the fault while the dark
correction is out of reach, so signoff takes the fault as able to catch nothing, and it stands in the pending
list until that row is met.

## Operating points of the signal-strength bench
The signal-strength bench ran six fresh operating points, one for each light level, and took about a minute
a run at tt. Over its three corners, 30 mismatch samples and the planted fault that is 36 runs, about 40 CPU
minutes, which put the receiver's configuration over the 180 CPU minutes that a two-core machine can spend
in its 120. Several of those points needed source stepping after both gmin steppings failed, and a point that
also failed that would have fallen back to ngspice's transient operating point, which can look settled and
be off. The bench now sweeps the light as one DC sweep in 5 uA steps, each point starting from the one before.
At tt it took 12 s against 60 s, and at slow, tt and fast it printed the same dark correction and worst error
to five digits (1.1597, 3.2354 and 17.634 uA; 10.704, 30.262 and 173.47%, scratch runs on commit f03770b with
every block extracted). `tools/op_check.py` reads the run's log after it and fails the run on any
"Transient op started".

A lone operating point at 50 uA ahead of the sweeps, whose result no figure used, failed gmin and source
stepping at the slow corner once the substrate ties of the offset loop's layout moved its extracted netlist,
and fell back to the transient one, so the run gave no value (CI run of commit 620a127). The first point of
each sweep converged by source stepping on its own. The lone point is gone: at slow the worst error was
3.00125% against 3.00126% with it (scratch runs of that run's deck), and a run takes about 17 s less there.
At slow, 11 of 30 mismatch samples still fell back at the first point of both sweeps (`signoff sim rssi
--corner slow`, outside CI, which draws mismatch at tt only).

## Gm2 tail at the cold crossing with low resistance
`make crossed` now runs the power bench too. On commit 749a473, with every block extracted, the Gm2 tail
keeps 11.0 mV at ss, 1.14 V and 125 C (the 16.5 mV quoted before came from commit d08e63e, when the tail
had 48 fingers), and 9.4 mV at ss, 1.14 V and -40 C with low resistance and capacitance, against 30 mV. That
crossing had not been run with the power bench before. Its V/R currents are highest there, since the low
resistance sets them, so the tail's Vdsat grows while its stack keeps the same 0.33 V from vdda to pd. The
tail is still saturated at both crossings, and every locked corner keeps 37.8 mV or more. The cold crossing
stays in the pending list with the hot one. It has had no attempt of its own, and the Gm2 stack is where the
offset loop's low-light rework changes the circuit.

## Power-down starting point at -40 C
In the CI run of commit 3a515d4 signoff noted that the pd, power and link benches reached an operating point
only by ngspice's transient fallback. Their logs show where: at the slow corner alone, the starting point of
the transient, with `en` low, failed both gmin steppings and source stepping, and ngspice ran its own 10 us
transient to find it. With every tail switched off many nodes are held only by off devices, whose
conductance at -40 C is tiny, which we take to be the cause, though it was not traced further. The link bench's DC reading at the
mean light, with `en` high, converged at every corner by gmin stepping. The figures of these benches are
read after the transient has run (pd from 20 ns, power from 200 ns, link at and after the wake-up) and follow
the other corners' pattern, but the starting point is not a DC solution that anything checks. A starting
point given by nodesets or a `.ic` of the power-down levels would remove the fallback, and was not tried.

## Two-stage Gm1 for the dark end
The one-stage Gm1 gave about 35 dB between the 50 uA point and dark at tt, because its NMOS copy then sees
0.3 V more Vds than its diode, and at the fast corner its output device ran into triode below its tail while
Gm2's pd side needs vint near 0.85 V to turn off. Gm1 is now a Miller integrator in two stages. The first
stage is the old pair and mirror, with the pair's inputs crossed, into `gm1_out`. The second stage is an NMOS
common-source device (xm5, eighty 1u/8u fingers) at the mirror's current density, so `gm1_out` sits at the
diode's Vgs wherever vint goes, and CINT runs from vint back to `gm1_out`. An always-on branch (xrstage into
a 1u/8u diode) sets the second stage's current and the preset of `gm1_out`. The first cut, with CINT at
10 pF, held the TIA output within 0.07 mV at tt and 0.13 mV at the fast corner from 50 uA to dark, about
70 dB, and left 0.22, 0.14 and 0.44 uA of correction with no light at tt, slow and fast (scratch DC sweeps of
the light, schematic, not kept). Building it met the failures below, in the order found. Every figure is
from the schematic.

- The first stage's tail came from the constant-gm bias, while the stage reference follows (vdda - Vgs)/R,
  so the mirror's Vgs sat 23, 4 and 70 mV away from `gm1_out` at tt, slow and fast. xmt1 now copies the stage
  reference's PMOS diode at half its current, which puts both at the same density (within 5, 1 and 12 mV).
- Fast mode had 45.8 degrees at slow and 48.9 at tt (stab). xm5 at 4 uA per square and 8 um length has an
  f_T near 20 MHz, and the Miller capacitor's right-half-plane zero sat near 8 MHz. A 3.1 kohm rppd in series
  with CINT (xrnull, about three times 1/gm of xm5) moved the zero into the left half, for 75 to 78 degrees.
- The first wake-up runs put the correction at 48 uA, not the 30 uA preset, when fast opened. xm5's power-down
  switch sat in its source, which floated up while off, and at en the gate's share of that step pulled
  `gm1_out` down by 0.11 V, and vint with it through CINT. The switch now sits in the drain. The load's gate
  was pulled to vdda in power-down and its 2 uA copy took about 200 ns to bring 1 pF down, so the copy now
  runs in power-down too. The receiver's power-down current at the fast corner rose from 6.8 to 12.3 uA
  (pd bench), against 20 uA.
- When `hold` closed, outf, floating near 0.45 V, dumped its charge into `gm1_out`. A switch now holds outf at
  the stage reference while `hold` is low.
- The fast mirror at 8u/2u had its diode at 0.52 V and its copy on `gm1_out` at 0.33 V (fast corner), and
  the copy carried 7% less, a 10 mV offset of the fast loop, which settled the weak burst 8 uA too high. At
  24u/2u the fast loop's offset is 0.16, 0.28 and -0.67 mV at tt, slow and fast (DC points with fast high
  and 10 uA of light).
- With CINT at 10 pF a 0 to 20 uA burst woke at 148 and 164 ns at tt and fast, with 96 and 88 bits after the
  wake-up, and the correction stood 7 to 9 uA above the burst's mean at the fall of fast (weak bench, phase
  0). The fast loop crosses over at 1.85 MHz with 10 uA of DC light against 2.7 MHz at 50 uA (stab with the
  light changed), a time constant near 90 ns where the plan assumed 47 to 76 ns. Doubling the fast tail's
  reference gave 3.4 MHz at tt, but at the fast corner its 160 uA left the tail 0.2 V of Vsd and the mirror at
  0.63 V, and it settled more slowly there. CINT halved to 5 pF, with Gm1 unchanged, doubled the fast loop's
  gain at no current, and the schematic then woke the weak burst at 124 to 128 ns at the three corners.
- With the blocks extracted, CINT at 5 pF woke it at 148 ns at tt (96 bits) and not at all at slow. CINT went
  to 3.3 pF. Fast mode then had 43.8 degrees at the fast corner, and xrnull went from 3.1 to 5.2 kohm, which
  moves its zero down to about 9 MHz, for 52.3 to 63.4 degrees (stab in the CI run of commit 322d873). Normal mode now crosses
  over at up to 358 kHz (slow), under the specification's 500 kHz.
- At slow the weak burst still failed, with its 0s after a 1 left undecided. The slicer's input was
  -250 mV there, but dout reached 20% of vddd 0.5 ns after the clock edge or later, where the link checker
  wants a valid level. A 0 passes three gates after the StrongARM (q, qb and the driver) and a 1 two. The
  latch's pull-ups went from 6 to 9 um, its pull-downs from 2 to 4.5 um, the driver's NMOS from 3 to 5 um
  and the StrongARM's tail from 12 to 13.5 um, each the widest that the post-amplifier's layout takes
  without a Metal2 spacing error. Each step was run on the weak bench at slow with the blocks extracted:
  19 errors with 3 um pull-downs, 1 error with 8 and 4 um, none with 9 and 4.5 um but a wake-up at 144 ns
  (98 bits), and with the 13.5 um tail a wake-up at 136 ns with 102 bits. The CI run of commit 322d873, with
  the simulator options of "Convergence of the operating points at the slow corner", woke it at 118 ns with 111
  bits and no error there; its power-down starting point at slow is still ngspice's transient one, and these
  runs differ in where that starts.
- The preset tap moved from four to five divider segments. Six and seven segments woke the weak burst at
  slow at 148 and 56 ns, the latter with 4 errors while the fast loop's ripple carried the threshold near
  the 1s, so five stays.

We did not let the second stage's bias follow the fast tail. The stage's current at rest sets `gm1_out`,
and any change of it moves vint one for one through CINT. A bias that fades with the fast tail moves
`gm1_out` by nUT ln((I_b + k I_f)/I_b) over the fade, while the loop's corner falls with the same tail, so the
loop stops following that drift just as it finishes. With k I_f at half of I_b that is about 15 mV, or 4 uA of
correction left after the fade. The stage instead runs at a fixed 35 to 60 uA (twenty times its reference).
It sinks any fast current through CINT, and sources up to that much while vint rises, which limits vint's
rise to about 13 mV/ns (tt). The weak burst's wake-up needs about 50 mV of rise over 60 ns, so the limit is
not reached there.

The preset holds vint at a tap of the reference divider, five 12.82 um segments above vref, and `gm1_out`
at the stage reference. Gm2's balance point moves with the corner (at tt its 50 uA point lies 27 mV above
vref, at fast 70 mV), so the preset gives about 25 uA of correction at tt, 15 at slow and 36 at fast. The
wake-up does not keep it exactly. When `en` rises, the second stage's drain switch closes onto the 0 V that
xm5's drain held while off, and vint settles 25 to 64 mV lower (the model's fit of that step), so that when
fast opens the correction stands at 36.9, 29.0 and 38.9 uA at tt, slow and fast with the weak burst (weak
bench in the CI run of commit 322d873, extracted). The standard 0 to 100 uA burst then wakes at 38.1, 46.1 and
36.1 ns at tt, slow and fast, before fast opens, with no error up to 200 ns (link, same run), where the old
preset of 55 uA gave 36.1, 44.1 and 28.1 ns.

## Gm2 tail at the slow corner with the 3.3 pF integrator
The CI run of commit 322d873 found the Gm2 tail at 21.9 mV of Vds - Vdsat at its lowest while slicing at the
slow corner (power bench, extracted), against the 30 mV of its row, which the 10 pF integrator had met with
37.8 mV. The dip is not a DC one. A copy of the power deck with the Gm2 tail's nodes saved (scratch run,
extracted blocks) shows vint at 0.28 V just after the fall of fast and 0.445 V at 237 ns, against about 0.38 V
later on. The faster loop follows a zero-heavy stretch of the PRBS7 pattern while the fast tail is still
strong, the correction falls to about 30 uA, the vref-side device takes most of the tail's current, and its
Vsg lifts the tail's drain to 1.014 V. Three changes were run at the slow corner:

- Twice the bleed current that fades the fast tail (xmbleed at 1.2 um), with the offset loop as a schematic
  and the other blocks extracted: 20.4 mV against 19.1 mV with the loop as built. The early part of the fade
  is slow whatever the bleed, since the tail's gate ramps and its current falls as a square.
- A MIM capacitor from fast_b to the fast tail's gate, which kicks the gate up at the fall of fast and cuts the
  tail to a fraction at once, with the same mixed netlists: 29.9 mV at 24 fF and 46.3 mV at 54 fF. It is not
  drawn. It also shortens the fade that averages out the ripple frozen at the fall, so the loop error after
  fast and the weak burst must be run with it.
- The loop reference at 0.30 of vdda instead of 0.34 (15 of 50 divider segments), drawn and extracted: 61.6 mV,
  with the bandwidth at 509 MHz (1.14 V, 125 C: 441 MHz). But the weak burst then woke at 144 ns with 98 bits
  after it, and the signal-strength bench's first operating points fell back to the transient one at slow.
  Parity rules of the divider's drawing leave no step between 15 and 17 segments without redrawing its taps.

The row stands in the pending list. The kick capacitor is the change to draw next.

## Convergence of the operating points at the slow corner
With the offset loop extracted, the operating points at the slow corner failed gmin and source stepping and
fell back to ngspice's transient one in the offset and signal-strength benches and in the model's block
decks, which `tools/op_check.py` and the model bench reject. The log names the midpoints between two
segments of an extracted rppd resistor as singular, while the rppd model warned of voltages past its vmax
during the stepping. A DC sweep's point also gets only ngspice's 50 iterations (itl2). The receiver's
configuration now runs with `rshunt=1e12`, 1e12 ohm from every node to ground, and `itl2=500`. Every point
then converged at the slow corner, and at tt the offset bench's figures moved by under 0.5% (0.01292 against
0.01287 uA of residual offset) and the signal-strength bench's worst error stayed at 3.629%. The rshunt
current is about 1 pA per node at 1 V, and its noise is far below the TIA's.

## Bias dead after a short power-down
The restart bench, added to commit 13841b4 with every block extracted, takes en low for 1, 2, 5, 8, 12, 20 and
50 ns, each 200 ns after the last rise, and reads the bias lines, the core tail's current and the supply
current 180 to 200 ns after en rose again. On that commit the bias stayed off after 1 to 8 ns at tt and at
slow, after 1 to 12 ns at ss, 1.14 V, 125 C and after 1 to 8 ns at tt, 1.14 V, 125 C, with nbias near 0 V and
the supply at 0.13 to 0.2 mA against 3.1 to 3.7 mA; the fast corner came back every time. While en is low,
xmset pulls startbar down at once, but start rose only through xmlatchp (0.15/2 um), about 8 ns at tt, while
the power-down switches park pgm at vdda and ngm at vssa within about 1 ns, which is the core's zero-current
state. When en returned before start had crossed the latch's threshold, the latch fell back to cleared, the
kick never fired, and the core stayed off until a longer power-down.

The fix is xmsetstart, a PMOS from vdda to start with its gate on en. At 0.5/0.13 um it brought the bias back
after 1 to 50 ns at every locked corner and at 1.14 V, 125 C, but a copy of the restart deck with widths of
0.1 to 1 ns (scratch runs, extracted) still left the core off after 0.3 to 0.5 ns at -40 C on every process
corner. There start reached only 0.2 V: the device was weaker than xmlatchn, which holds start low until
startbar has fallen through the enable inverter and xmset, and by then the core was parked. At 2/0.13 um it
overpowers xmlatchn, and the bias came back after every width from 0.1 to 1 ns at the three process corners
at both ends of the supply and temperature ranges (15 scratch runs, extracted), and after 1 to 50 ns in the
restart bench. A copy of the link deck at tt with en low for 5 ns at 250 ns and the fast window repeated 60 ns
after it woke again: 6 wrong bits from the rise of en at 255 ns to 300 ns, then none in the 150 bits from
300 to 600 ns (scratch run, extracted). The device holds no
current: in power-down start sits at vdda, and with en high it is off.


## Operating point of a link mismatch sample with KLU
In the CI run of commit 2132550 the link bench's operating point at the mean light failed at mismatch sample 4
at tt: gmin and source stepping failed, and ngspice's transient fallback stopped on a singular matrix at the
internal gate node of an inverter in the offset loop's hold logic, so the wake-up and function mismatch rows
had no value there. The added start-up device had moved every mismatch draw after it, so the samples were new
ones. With ngspice's default solver in place of KLU the same point converged by gmin stepping, and the whole
run of that sample took 3 min 23 s, about as long as the other link runs with KLU, with 0 errors and a wake-up
of 38.1 ns (scratch run, extracted). The link bench now uses the default solver; at the slow corner its figures
stayed the same to every printed digit.

# Burst-mode receiver front end, datasheet

The receiver turns the current of a photodiode into sliced bits at 500 Mb/s. A cross-coupled-cascode
transimpedance amplifier drives a three-stage CML limiter and a StrongARM slicer with a NOR latch, while a gm-C
offset loop sources the photodiode's mean current. With `en` low every tail is off and the loop's integrator is
held at mid-range, so the receiver draws a few uA between bursts and wakes within 41 ns.

The core amplifier (`tia_core`) and its feedback network (`tia_feedback`) are drawn in Magic. Every figure here
comes from their extracted layouts, with the bias, offset loop, post-amplifier and injector as schematics,
simulated with ngspice 45 and the kit's models in the CI run of commit 67ef5c5 (`.ci/run` on a clean clone,
`signoff run signoff/rx.toml`), unless a line names another run. Wire loads on the nets between blocks are
estimates.

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.14 to 1.32 V |
| vddd, vssd | supply | self-test logic and the slicer's output stage |
| pd | analog in | photodiode cathode, 0 to 100 uA drawn out of the node, 400 fF |
| en | in | high to receive, low to power down |
| fast | in | fast-settle window of the offset loop |
| clk | in | 500 MHz sampling clock, gated inside by en |
| inj, inj_en | in | test-current data and enable from the self-test logic |
| dout | out | sliced bit, high for light, valid from 0.5 ns after a rising clk edge to the next one |

## Conditions

| corner | process | vdda | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | -40 C | high |
| fast | ff | 1.32 V | 125 C | low |

Rows marked 1.14 V, 125 C run each of these process corners with its passives at 1.14 V and 125 C. The
crossings of the ranges (ff at 1.14 V and 125 C, tt and ss likewise, ff at 1.32 V and 125 C with high resistance
and capacitance, and ss at -40 C with low ones) are in `doc/crossed_corners.md`, from `make crossed` on commit
8daf79a with the same extracted core.

## Characteristics

| parameter | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.52 | 63.65 | 62.47 | dBohm |
| transimpedance at 1 MHz | | 64.84 | 63.96 | 62.78 | dBohm |
| transimpedance at 16 MHz | | 64.77 | 63.91 | 62.74 | dBohm |
| transimpedance at 50 MHz, 1.14 V, 125 C | at least 60 | 63.52 | 62.65 | 61.75 | dBohm |
| -3 dB bandwidth | at least 400 | 509.5 | 540.1 | 539.8 | MHz |
| -3 dB bandwidth, 1.14 V, 125 C | at least 400 | 433.7 | 459.9 | 493.4 | MHz |
| droop, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| flatness, 1 to 50 MHz, either way | | 0.37 | 0.36 | 0.37 | dB |
| flatness, 1.14 V, 125 C | | 0.31 | 0.28 | 0.29 | dB |
| input noise, 1 MHz to 1 GHz (estimate from .noise) | at most 1.5 | 0.327 | 0.382 | 0.448 | uA rms |
| wake-up, en to the first of 16 good bits | at most 200 | 40.1 | 36.1 | 28.1 | ns |
| bit errors after 200 ns, 149 bits | 0 | 0 | 0 | 0 | |
| bit errors from the 16 good bits to 200 ns | 0 | 0 | 0 | 0 | |
| self-test pass, errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power, slicing PRBS7 | at most 8 | 3.42 | 4.58 | 6.73 | mW |
| power-down current, clock running | at most 20 | 3.20 | 3.69 | 6.75 | uA |
| phase margin, shunt feedback | at least 45 | 102.3 | 103.2 | 109.2 | deg |
| shunt-feedback crossover | | 306 | 319 | 298 | MHz |
| phase margin, offset loop, normal mode | at least 45 | 90.1 | 90.3 | 91.9 | deg |
| phase margin, offset loop, fast mode | at least 45 | 81.7 | 83.2 | 87.1 | deg |
| offset loop crossover, normal mode | | 127 | 130 | 123 | kHz |
| offset loop crossover, fast mode | | 2.85 | 2.79 | 2.47 | MHz |
| phase margin, bias V/R amplifier | at least 45 | 77.8 | 79.2 | 81.7 | deg |
| bias V/R amplifier crossover | | 42.3 | 40.8 | 38.5 | MHz |
| bias start-up to 5% | at most 100 | 4.2 | 3.6 | 3.0 | ns |
| core hysteresis, -40 and 125 C | at most 1 | below 1e-5 | below 1e-5 | below 1e-5 | mV |

Over five mismatch samples at tt the wake-up stayed between 28.1 and 36.1 ns with no bit errors, and over ten
samples the core showed no hysteresis at either temperature end. The shunt-feedback, offset-loop and bias
margins come from the stab bench (Tian's probe for the first two, Blackman's impedance formula for the bias
amplifier). Analog power at the slow and fast corners is printed, and only typical is a row.

## Wake-up

The bias core starts within 5 ns of en at every corner (startup and link, bias_ns). The TIA's in_n node starts
at vdda and settles through its 2 pF, so the bench opens `fast` 60 ns after en and closes it 100 ns later.
After `fast` falls, the fast transconductor's tail fades over a few hundred ns rather than stopping, which
averages out the PRBS7 ripple that the loop follows in fast mode. The link bench uses the PRBS7 phase that is
worst for the fall of `fast`.

| correction current | slow | tt | fast | unit |
|---|---|---|---|---|
| 60 ns after en (fast opens) | 43.7 | 53.0 | 60.8 | uA |
| 100 ns after en | 53.0 | 59.0 | 64.2 | uA |
| at the fall of fast | 58.7 | 61.4 | 64.4 | uA |
| 420 to 500 ns after en, mean | 51.5 | 53.2 | 55.5 | uA |
| error against the 50.4 uA mean, last line | 1.1 | 2.8 | 5.1 | uA |

## Residual offset

The offset bench settles the loop with the mean light as a DC current and refers the differential voltage at
the slicer input back to the photodiode, with no trim. It includes Gm1's offset and the post-amplifier's,
which the loop does not see.

| | slow | tt | fast | unit |
|---|---|---|---|---|
| TIA output offset | 0.23 | -0.42 | -1.56 | mV |
| residual offset at the input | 0.13 | -0.27 | -1.13 | uA |

Over 30 mismatch samples at tt the residual offset spans -4.41 to 3.65 uA at three sigma about its mean
(1.34 uA sigma), against the plan's 5 uA.

## Power-down

With `en` low and the clock running, the receiver draws 3.2 to 6.8 uA, most of it the 3.7 uA of the offset
loop's mid-range divider, which stays on so that the preset needs no settling. At the fast corner the injector
tail leaks 103 nA, the first CML tail 156 nA and the Gm2 tail 2 nA (pd bench). The drawn core's devices are
renumbered on extraction, so its branches are no longer listed. In the last run with the core as a schematic
(commit 43a1fc2) its tail leaked 369 nA and the two follower sinks 280 nA at the fast corner.

## Headroom

The core bench prints Vds - Vdsat of the input pair and the cascodes at both supply ends and both temperature
ends of each process corner. The power bench prints that of every current-source tail while slicing (at 300 ns,
with `fast` closed), and the selftest bench the injector tail's lowest point while the self-test runs.

| | slow | tt | fast | unit |
|---|---|---|---|---|
| input pair, smallest over 1.14 and 1.32 V, -40 and 125 C | 57.8 | 48.7 | 44.2 | mV |
| cascode, smallest over the same | 119.8 | 62.8 | 10.8 | mV |
| pair tail sink | 103.7 | 130.9 | 174.4 | mV |
| follower sinks, smaller | 111.8 | 115.5 | 100.6 | mV |
| CML tails, smallest | 63.8 | 92.4 | 173.3 | mV |
| Gm1 tail | 215.4 | 249.1 | 317.5 | mV |
| Gm2 tail | 42.9 | 72.2 | 132.7 | mV |
| bias V/R amplifier tail | 154.5 | 174.6 | 204.8 | mV |
| injector tail, during the self-test | 107.3 | 216.7 | 302.5 | mV |

The pair and its cascode share one Vgs of the pair, and the lift of the cascode gates is a fixed share of vdda,
so the cascode has least room at 1.32 V and 125 C. It is saturated there, and at ff with high resistance and
capacitance its margin falls to 0.4 mV (`doc/crossed_corners.md`). At ss, 1.14 V and 125 C the Gm2 tail keeps
14.8 mV and the tia_p follower sink 23.6 mV at the low end of its swing (power on the crossed configuration,
commit 8daf79a), which stays open in the pending list.

## Layout

The core and the feedback network are drawn by `layout/tia_core.tcl` and `layout/tia_feedback.tcl` with the
kit's Magic device generators, and `make layout-png` draws the pictures.

| block | area | width x height | wiring capacitance, extracted | checks |
|---|---|---|---|---|
| tia_core | 5057 um^2 | 53.7 x 94.1 um | 462 fF | DRC, LVS, core_latch on the extracted block |
| tia_feedback | 2028 um^2 | 53.8 x 37.7 um | 42 fF | DRC, LVS, droop on the extracted block |

The input pair is a common-centroid quad of quarter-device units (A B B A over B A A B) with a dummy at each row
end. The cross-coupled cascodes are interdigitated with dummies, the load resistors are split into halves
interdigitated A B B A, and the gate dividers are series chains side by side, mirrored. The in_n divider is
one array of equal units (dummy, two units of the casc_n arm, the casc_p unit, dummy) beside the feedback
resistor, with the 2 pF capacitor to its left. About 32 fF of the feedback network's wiring figure is the
resistor bodies' own capacitance, which the kit's model already holds.

![tia_core](layout_tia_core.png)

![tia_feedback](layout_tia_feedback.png)

## Area

The sum of the elements' areas (MOS gates, resistor bodies, capacitor plates), from
`tools/device_area.py blocks/*.sp`, is a lower bound of the layout area of the blocks that are not drawn yet.

| block | MOS gates | resistors | capacitors | sum, um^2 |
|---|---:|---:|---:|---:|
| bias | 177 | 354 | 32 | 563 |
| injector | 15 | 0 | 0 | 15 |
| offset_loop | 473 | 358 | 7335 | 8166 |
| post_amp | 164 | 98 | 0 | 263 |
| tia_core | 341 | 274 | 320 | 935 |
| tia_feedback | 0 | 105 | 1332 | 1437 |
| total | | | | 11379 |

The 10 pF integrator of the offset loop takes more than half of it. The drawn core takes 5.4 times its
elements' area, and the feedback network 1.4 times.

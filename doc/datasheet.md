# Burst-mode receiver front end, datasheet

The receiver turns the current of a photodiode into sliced bits at 500 Mb/s. A cross-coupled-cascode
transimpedance amplifier drives a three-stage CML limiter and a StrongARM slicer with a NOR latch, while a gm-C
offset loop sources the photodiode's mean current. With `en` low every tail is off and the loop's integrator is
held at mid-range, so the receiver draws a few uA between bursts and wakes within 45 ns.

Every figure here is from the schematic (no block is drawn yet), simulated with ngspice 45 and the kit's
models in one run of `signoff run signoff/rx.toml` on the design of commit 43a1fc2, unless a line names
another run. Wire loads on the nets between blocks are estimates.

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

## Characteristics

| parameter | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.52 | 63.18 | 60.83 | dBohm |
| transimpedance at 1 MHz | | 65.11 | 63.73 | 61.40 | dBohm |
| transimpedance at 16 MHz | | 64.90 | 63.59 | 61.31 | dBohm |
| -3 dB bandwidth | at least 400 | 472.0 | 457.3 | 401.7 | MHz |
| droop, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| peaking | | 0.64 | 0.61 | 0.61 | dB |
| input noise, 1 MHz to 1 GHz (estimate from .noise) | at most 1.5 | 0.256 | 0.293 | 0.351 | uA rms |
| wake-up, en to the first of 16 good bits | at most 200 | 44.1 | 40.1 | 40.1 | ns |
| bit errors after 200 ns, 149 bits | 0 | 0 | 0 | 0 | |
| self-test pass, errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power, slicing PRBS7 | at most 8 | | 4.66 | | mW |
| power-down current, clock running | at most 20 | 3.20 | 3.69 | 6.37 | uA |
| phase margin, shunt feedback | at least 45 | 107.8 | 114.6 | 136.9 | deg |
| phase margin, offset loop, normal mode | at least 45 | 89.9 | 90.3 | 92.7 | deg |
| phase margin, offset loop, fast mode | at least 45 | 79.7 | 82.4 | 89.5 | deg |
| offset loop crossover, normal mode | | 143 | 135 | 101 | kHz |
| offset loop crossover, fast mode | | 3.17 | 2.86 | 2.04 | MHz |
| bias start-up to 5% | at most 100 | 12.5 | 10.5 | 8.5 | ns |
| core hysteresis, -40 and 125 C | at most 1 | below 1e-5 | below 1e-5 | below 1e-5 | mV |

Over five mismatch samples at tt the wake-up stayed at 40.1 ns with no bit errors, and over ten samples the
core showed no hysteresis at either temperature end.

## Wake-up

The bias core starts within 13 ns of en at every corner, and the core tail is within 5% of its final current
21 to 22 ns after en (link, bias_ns). The TIA's in_n node starts at vdda and settles through its 2 pF, so the
bench opens `fast` 60 ns after en and closes it 100 ns later. After `fast` falls, the fast transconductor's tail
fades over a few hundred ns rather than stopping, which averages out the PRBS7 ripple that the loop follows in
fast mode. The link bench uses the PRBS7 phase that is worst for the fall of `fast`.

| correction current | slow | tt | fast | unit |
|---|---|---|---|---|
| 60 ns after en (fast opens) | 39.6 | 49.1 | 56.7 | uA |
| 100 ns after en | 51.9 | 57.5 | 62.2 | uA |
| at the fall of fast | 58.6 | 60.9 | 64.2 | uA |
| 420 to 500 ns after en, mean | 52.6 | 54.2 | 55.9 | uA |
| error against the 50.4 uA mean, last line | 2.2 | 3.8 | 5.5 | uA |

## Residual offset

The offset bench settles the loop with the mean light as a DC current and refers the differential voltage at
the slicer input back to the photodiode, with no trim. It includes Gm1's offset and the post-amplifier's,
which the loop does not see.

| | slow | tt | fast | unit |
|---|---|---|---|---|
| TIA output offset | 0.06 | -0.60 | -1.71 | mV |
| residual offset at the input | 0.03 | -0.40 | -1.46 | uA |

Over 30 mismatch samples at tt the residual offset spans -4.72 to 3.56 uA at three sigma about its mean
(1.38 uA sigma), against the plan's 5 uA.

## Power-down

With `en` low and the clock running, the receiver draws 3.2 to 6.4 uA, most of it the 3.7 uA of the offset
loop's mid-range divider, which stays on so that the preset needs no settling. At the fast corner the core
tail leaks 369 nA, the two follower sinks 280 nA and the injector tail 32 nA (pd bench).

## Headroom

The power bench prints Vds - Vdsat of every current-source tail while slicing at tt. Every tail is saturated
except the Gm2 tail of the offset loop (-17 mV), whose stack from vdda to pd has little room above the TIA input. The injector
tail has 57 mV at tt, 124 mV at the fast corner and -33 mV at the slow corner (selftest, minimum while the
self-test runs). The core pair's Vds - Vdsat is 50 to 65 mV at -40 C and -12 to -29 mV at 125 C (core). These
are open for the corner work.

## Area

No block is drawn yet. The sum of the drawn elements' areas (MOS gates, resistor bodies, capacitor plates),
from `tools/device_area.py blocks/*.sp`, is a lower bound of the layout area.

| block | MOS gates | resistors | capacitors | sum, um^2 |
|---|---:|---:|---:|---:|
| bias | 176 | 334 | 32 | 542 |
| injector | 22 | 0 | 0 | 22 |
| offset_loop | 396 | 358 | 7335 | 8089 |
| post_amp | 164 | 98 | 0 | 263 |
| tia_core | 471 | 274 | 256 | 1001 |
| tia_feedback | 0 | 105 | 1332 | 1437 |
| total | | | | 11354 |

The 10 pF integrator of the offset loop takes more than half of it.

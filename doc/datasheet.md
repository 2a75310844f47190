# Burst-mode receiver front end, datasheet

The receiver turns the current of a photodiode into sliced bits at 500 Mb/s. A cross-coupled-cascode
transimpedance amplifier drives a three-stage CML limiter and a StrongARM slicer with a NOR latch, while a gm-C
offset loop sources the photodiode's mean current. With `en` low every tail is off and both stages of the loop's
integrator are held at their preset, so the receiver draws a few uA between bursts. It wakes and slices a 0 to
100 uA burst within 90 ns and a 0 to 20 uA burst within 140 ns. A self-test logic block checks the whole path
through an on-chip test current.

All seven blocks are drawn in Magic. Every transistor figure comes from the CI run of commit 22d0f2f (`.ci/run`
on a clean clone, `signoff run signoff/rx.toml`) with every block extracted, unless a line names another run.
The simulated netlist is Magic's extraction, which passes LVS against the schematic, with the parallel fingers
of each device merged into one instance, simulated with ngspice 45 and the kit's models. Wire loads on the
nets between blocks are estimates, since the top level is not drawn. Figures of the real-number model and of
the logic's flow say so where they appear.

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.14 to 1.32 V |
| vddd, vssd | supply | self-test logic and the slicer's output stage |
| pd | analog in | photodiode cathode, 0 to 100 uA drawn out of the node, 400 fF |
| en | in | high to receive, low to power down, for any time: the bias came back after every power-down of 1 to 50 ns (restart bench) and of 0.1 to 1 ns (scratch runs, extracted) |
| fast | in | fast-settle window of the offset loop |
| clk | in | 500 MHz sampling clock, gated inside by en |
| inj, inj_en | in | test-current data and enable from the self-test logic |
| dout | out | sliced bit, high for light, valid from 0.5 ns after a rising clk edge to the next one |
| rssi | analog out | signal strength, a tenth of the mean photocurrent sourced into a load to vssa (0 to 12.5 uA), off in power-down |

## Operation

With `en` low every tail current is off. The core's outputs and in_n sit at vdda, the clock is gated off
at the slicer, and the offset loop's integrator is held at its preset: vint at a tap of the reference divider
and the first stage's output at the second stage's reference diode. The receiver then draws only its
dividers' and that reference branch's few uA.

When `en` rises, the bias core starts within 5 ns and every tail follows it. The core pulls its
outputs down at once, but in_n is held by its 2 pF and settles through the divider with a time constant of
12 to 15 ns, so for the first tens of ns its excess unbalances the pair and reads as light. pd follows in_n
down from vdda, which leaves the Gm2 device on pd short of headroom, so the correction current sags below
its preset for some tens of ns. The preset is about 25 uA at tt, between the means of a full and a weak
burst, and the second stage's start-up moves it by a few tens of mV of vint. A 0 to 100 uA burst is sliced
correctly once in_n has settled, 38 to 46 ns after `en` at the three corners.

The bench opens `fast` 60 ns after `en` and closes it 100 ns later. In that window the loop's corner rises
from 209 to 358 kHz to 5.9 to 7.2 MHz and it acquires the photodiode's mean current. When `fast` falls, the fast
transconductor's tail fades over 350 to 400 ns rather than stopping, which averages out the PRBS7 ripple
that the loop followed in fast mode. From then on the loop runs in normal mode and the receiver slices
with no errors.

For the self-test the photodiode is dark. The bench raises the logic's start input with `en`, the logic raises
`inj_en` and drives PRBS7 on `inj`, and the injector sinks about 110 uA from pd for each one (110.4 uA at tt in
the model bench's block simulation), so the fast window acquires the injector's mean instead.

![wake-up at tt](wakeup_tt.png)

The plot was made by `make plots` (tools/plots.py) from the transistor wake-up of `signoff sim signoff/rx.toml
model --corner tt` on commit 322d873, with every block extracted. The correction current is read from the
replica of Gm2's pd-side device.

## Signal strength

Once the offset loop has settled, Gm2's pd-side device carries the photodiode's mean current. The block `rssi`
holds a tenth of Gm2: its tail is five of the fifty 6 um fingers of Gm2's tail, mirrored from the same ploop
line, and its pair has a tenth of Gm2's width with its gates on vint and vref. The vint-side device sources its
share into the pin `rssi`, and the vref-side device dumps the rest to vssa. So 10 x I(rssi) reads the mean
light, with no device added on pd. The benches load the pin with 40 kohm and 1 pF, as an ADC input would, so
the pin stays between 0 and 0.5 V.

Gm2's pd-side device works near triode, with 0.06 to 0.18 V of Vsd, so its current follows its drain voltage
steeply. The replica's drain is therefore held at pd's voltage by a cascode. A small amplifier compares the
drain with in_n, the TIA's reference input, which sits within 2 mV of pd at DC, and drives the cascode's gate.
In power-down the replica's tail is off and the cascode's gate is held at vdda.

The reading carries the loop's errors. The loop's correction differs from the light by the TIA's input offset,
which the loop turns into current on purpose, so the slicer sees no offset. That term dominates the spread of
the reading over mismatch. With the two-stage Gm1 the loop reaches dark, so with no light it sources under
0.06 uA into pd at every corner.

| row (the project's own) | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| signal-strength error, DC light of 0 to 100 uA, against the light or 10 uA | at most 10 | 3.0 | 3.6 | 3.9 | % |
| the same, at 50 uA | | 0.10 | -0.01 | 0.49 | % |
| dark correction (offset bench) | at most 1 | 0.008 | 0.025 | 0.052 | uA |
| signal-strength error at 50 uA, three sigma of 30 samples at tt | at most 10 | | -24.7 to 25.6 | | % |
| reading over 440 to 520 ns of the link run against the DC reading | at most 10 | 0.9 | 3.7 | 10.0 | % |

Every figure comes from the CI run of commit 22d0f2f with every block extracted (`rssi`, `offset` and
`link`). The mismatch row stands in the pending list with three recorded attempts (`doc/attempts/`). The
reading over 440 to 520 ns at the fast corner printed 9.963%, 0.04 under its row.

![signal strength at three corners](rssi_corners.png)

The plot was made by `make doc/rssi_corners.png` (tools/rssi_plot.py) from the `rssi` bench on commit 322d873,
with every block extracted.

## Clock-phase window

The slicer's clock was moved in 100 ps steps from its nominal edge, 1.575 ns into each 2 ns bit, in the `link`
bench at tt until bits failed (`make clock-window` on commit 3a515d4, every block extracted). The receiver
slices with no error from the wake-up on with the edge anywhere from 0.775 to 2.475 ns into the bit, a window
of 1.7 ns. At 0.675 ns it made 15 errors after 200 ns, and at 2.575 ns one before 200 ns.
`doc/clock_window.md` has every run. That sweep predates the two-stage Gm1 and the wider slicer latch of
commit 322d873 and was not rerun.

## Conditions

| corner | process | vdda | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | -40 C | high |
| fast | ff | 1.32 V | 125 C | low |

Rows marked 1.14 V, 125 C run each of these process corners with its passives at 1.14 V and 125 C. The
crossings of the ranges (ff at 1.14 V and 125 C, tt and ss likewise, ff at 1.32 V and 125 C with high resistance
and capacitance, and ss at -40 C with low ones) are in `doc/crossed_corners.md`, from `make crossed` on commit
322d873 with every block extracted.

## Characteristics

| parameter | limit | slow | tt | fast | crossings, worst | unit |
|---|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.44 | 63.56 | 62.36 | 61.52 | dBohm |
| transimpedance at 1 MHz | | 64.52 | 63.75 | 62.92 | | dBohm |
| transimpedance at 16 MHz | | 64.78 | 63.87 | 62.63 | | dBohm |
| transimpedance at 50 MHz, 1.14 V, 125 C | at least 60 | 63.40 | 62.54 | 61.64 | | dBohm |
| -3 dB bandwidth, against Zt at 50 MHz | at least 400 | 520.7 | 561.6 | 575.4 | 450.5 | MHz |
| -3 dB bandwidth, against Zt at 50 MHz, 1.14 V, 125 C | at least 400 | 450.5 | 481.6 | 521.3 | | MHz |
| droop, largest drop below Zt at 50 MHz, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | 0.22 | dB |
| flatness, 1 to 50 MHz, either way about Zt at 50 MHz | | 0.45 | 0.46 | 0.61 | 0.60 | dB |
| input noise, 1 MHz to 1 GHz (estimate from .noise) | at most 1.5 | 0.359 | 0.414 | 0.478 | 0.449 | uA rms |
| wake-up, en to the first of 16 good bits | at most 200 | 46.1 | 38.1 | 36.1 | | ns |
| bit errors after 200 ns, 149 bits | 0 | 0 | 0 | 0 | | |
| bit errors from the 16 good bits to 200 ns | 0 | 0 | 0 | 0 | | |
| self-test pass, errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | | |
| analog power, slicing PRBS7 | at most 8 | 3.45 | 4.65 | 6.85 | | mW |
| power-down current, clock running | at most 20 | 6.54 | 7.88 | 12.28 | 10.62 | uA |
| phase margin, shunt feedback | at least 45 | 106.3 | 106.7 | 111.6 | 106.3 | deg |
| shunt-feedback crossover | | 304 | 320 | 302 | | MHz |
| phase margin, offset loop, normal mode | at least 45 | 87.2 | 87.1 | 86.2 | 86.2 | deg |
| phase margin, offset loop, fast mode | at least 45 | 63.4 | 57.7 | 52.3 | 54.4 | deg |
| offset loop crossover, normal mode | | 358 | 314 | 209 | | kHz |
| offset loop crossover, fast mode | | 7.16 | 7.03 | 5.85 | | MHz |
| phase margin, bias V/R amplifier | at least 45 | 77.4 | 78.2 | 79.7 | 77.4 | deg |
| bias V/R amplifier crossover | | 29.1 | 30.6 | 31.5 | | MHz |
| bias start-up to 5% | at most 100 | 4.5 | 3.8 | 5.9 | 7.2 | ns |
| bias not back after a power-down of 1, 2, 5, 8, 12, 20 or 50 ns | 0 | 0 | 0 | 0 | | |
| the same, at 1.14 and 1.32 V, -40 and 125 C on each process corner | 0 | 0 | 0 | 0 | | |
| core hysteresis, -40 and 125 C | at most 1 | below 1e-5 | below 1e-5 | below 1e-5 | below 1e-5 | mV |
| model against transistors, wake-up | at most 15 | 8.7 | 5.3 | 0 | | % |
| logic bench failures, unknowns after reset | 0, 0 | | 0, 0 | | | |

The small-signal rows (transimpedance, bandwidth, droop, flatness and noise) are taken at 50 uA of DC light, the
mean of the 0 to 100 uA burst, with the offset loop in normal mode. The bandwidth's -3 dB and the droop are
counted from Zt at 50 MHz, the frequency at which the specification states the transimpedance.

Over five mismatch samples at tt the wake-up stayed between 36.1 and 40.1 ns with no bit errors, and over ten
samples at each temperature end the core showed no hysteresis. The restart bench wakes the receiver with 50 uA
of DC light and the clock held low, then takes en low for each width, 200 ns after it last rose, and reads the
six bias lines, the core tail's current and the supply current 180 to 200 ns after en rose again; a width
fails when a line is more than 5 mV or a current more than 5% from the normal wake's. The largest departure
was 0.06 mV and 0.53% of the supply current. The shunt-feedback, offset-loop and bias
margins come from the stab bench (Tian's probe for the first two, Blackman's impedance formula for the bias
amplifier). Analog power at the slow and fast corners is printed, and only typical is a row. The crossings'
column is the worst of the five crossings and of the locked slow corner in `doc/crossed_corners.md` (`make
crossed` on commit 322d873), which runs the short benches, the power bench and the signal-strength bench only.
The logic's flow figures are under Self-test logic.

![Zt at three corners](zt_corners.png)

The plot was made by `make plots` (tools/plots.py) from the ac runs of the model bench's block simulations
(`signoff sim corners/records.toml model_params`) on commit 322d873, with every block extracted.

## Wake-up

The link bench uses the PRBS7 phase whose disparity is largest at the fall of `fast`.

| correction current | slow | tt | fast | unit |
|---|---|---|---|---|
| 60 ns after en (fast opens) | 30.4 | 39.2 | 43.5 | uA |
| 100 ns after en | 65.6 | 69.5 | 68.5 | uA |
| at the fall of fast | 59.5 | 61.5 | 64.3 | uA |
| 420 to 500 ns after en, mean | 49.1 | 47.6 | 44.6 | uA |
| error against the 50.4 uA mean, last line | -1.3 | -2.8 | -5.8 | uA |

At the fall of fast the correction still follows the pattern's disparity, 9 to 14 uA above the mean, and the
fading fast tail and the normal loop bring it within 6 uA of the mean by 420 ns.

### Weak burst

The `weak` bench is the link deck with a 0 to 20 uA PRBS7 burst from power-down, at phase 44, the phase whose
wake-up the model's sweep over all 127 phases puts within a bit of the latest at the three corners (`make
model-records`), run to 360 ns. Its mean is 10.08 uA.

| figure | slow | tt | fast | unit |
|---|---|---|---|---|
| correction when fast opens | 29.0 | 36.9 | 38.9 | uA |
| correction at the fall of fast against the mean | +3.0 | +3.7 | +2.5 | uA |
| wake-up, en to the first of 16 good bits (row at most 200) | 118.1 | 118.1 | 108.1 | ns |
| bit errors from the wake-up to 360 ns (row 0) | 0 | 0 | 0 | |
| bits compared from the wake-up to 360 ns (row at least 100) | 111 | 111 | 116 | |

Over five mismatch samples at tt the weak burst had no bit error from its wake-up on. It is sliced only once
fast has brought the correction down from the preset, about 60 ns after fast opens. At the slow corner its 0s
after a 1 need the slicer's latch sizes of the post-amplifier, which reach dout's valid level within 0.5 ns
of the clock edge (`doc/design_notes.md`, "Two-stage Gm1 for the dark end").

## Residual offset

The offset bench settles the loop with the mean light as a DC current and refers the differential voltage at
the slicer input back to the photodiode, with no trim. It includes Gm1's offset and the post-amplifier's,
which the loop does not see.

| | slow | tt | fast | unit |
|---|---|---|---|---|
| TIA output offset | 0.02 | 0.02 | 0.05 | mV |
| residual offset at the input | 0.01 | 0.01 | 0.04 | uA |
| correction against the light, at the 50.4 uA mean | -0.011 | -0.013 | -0.037 | uA |
| correction with no light (row dark_correction, at most 1) | 0.008 | 0.025 | 0.052 | uA |

Over 30 mismatch samples at tt the residual offset spans -3.41 to 2.44 uA at three sigma about its mean,
against the 5 uA of its row. The dark point is read at the end of a continuation sweep of the light from the
mean down to none, and printed only where the loop holds the TIA output within 1 mV of where it held it at
the mean, 0.03 to 0.13 mV here.

## Power-down

With `en` low and the clock running, the receiver draws 6.5, 7.9 and 12.3 uA at slow, tt and fast, most of it
the offset loop's reference divider and the second stage's reference branch and its copy, which stay on so
that the preset needs no settling (about 2 uA each at tt). At the fast corner the injector
tail leaks 103 nA, the first CML tail 156 nA and the Gm2 tail 1.8 nA (pd bench, each read from a replica of the
device biased from the block's labelled nets). In the last run with the core as a schematic (commit 43a1fc2) its
tail leaked 369 nA and the two follower sinks 280 nA at the fast corner.

At the slow corner ngspice found the power-down starting point of the pd, power and link transients only by
its transient fallback, after gmin and source stepping failed, which signoff notes. With every tail off, some
nodes are held only by off devices at -40 C. The figures are read from 20 ns on in the pd bench and from 200 ns
on in the power bench, after the transient itself has run, and they match the other corners' pattern, but
that starting point is not a DC solution that was checked.

## Headroom

The core bench prints Vds - Vdsat of the input pair and the cascodes at both supply ends and both temperature
ends of each process corner. The power bench prints that of every current-source tail at its lowest while
slicing with `fast` closed (200 to 300 ns), and the selftest bench the injector tail's lowest point while the
self-test runs. Each is read from a replica of the device, biased from the block's labelled nets.

| | slow | tt | fast | unit |
|---|---|---|---|---|
| input pair, smallest over 1.14 and 1.32 V, -40 and 125 C | 56.6 | 47.3 | 42.5 | mV |
| cascode, smallest over the same | 121.4 | 64.7 | 13.1 | mV |
| pair tail sink | 77.1 | 106.6 | 153.8 | mV |
| follower sinks, smaller | 96.9 | 105.0 | 107.8 | mV |
| CML tails, smallest | 57.8 | 88.0 | 170.2 | mV |
| Gm1 first-stage tail | 255.0 | 316.3 | 435.3 | mV |
| Gm1 second-stage load | 378.4 | 460.2 | 486.6 | mV |
| Gm2 tail (pending at slow, row at least 30) | 21.9 | 46.6 | 107.3 | mV |
| bias V/R amplifier tail | 198.9 | 217.4 | 246.9 | mV |
| injector tail, during the self-test | 143.8 | 259.5 | 348.9 | mV |

The pair and its cascode share one Vgs of the pair, and the lift of the cascode gates is a fixed share of vdda,
so the cascode has least room at 1.32 V and 125 C. It is saturated there, and at ff with high resistance and
capacitance its margin falls to 2.3 mV (`doc/crossed_corners.md`). The Gm2 tail keeps 21.9 mV at the slow
corner, against the 30 mV of its row, and at the crossings 21.2 mV at tt, 1.14 V, 125 C, 3.0 mV at ss, 1.14 V,
125 C, and -8.1 mV at ss, -40 C with low resistance and capacitance, where it leaves saturation for a moment
(power on `corners/crossed.toml`, `make crossed` on commit 322d873). Each is the dip while vint follows the
PRBS7 pattern after the fall of fast (`doc/design_notes.md`, "Gm2 tail at the slow corner with the 3.3 pF
integrator"), and all stand in the pending list. The follower sinks keep 37.9 mV at ss, 1.14 V and 125 C.

## Real-number model

`model/receiver_model.sv` is a SystemVerilog real-number model stepped every 10 ps in Icarus. The light and
the injector's current, less the loop's correction, drive a two-pole transimpedance, beside which about 9% of
the drive passes a pole near 100 MHz, the 1.5 ns tail of the TIA's step response. A tanh with its own limit
above and below zero holds the output to the TIA's swing. The model's `rssi_ua_o` is the correction current
times the replica's ratio. in_n starts at vdda and
settles with its own time constant, and its excess adds to the output that the loop senses. The loop
integrates the sensed output through its input filter and its normal and fast-settle transconductances, the
normal one limited at its first stage's tail, into vint, a capacitance with the series resistance that the
nulling resistor leaves. vint starts at the power-down preset, moved by the step that the second stage's
start-up leaves, and stops at that stage's output limits. Gm2 turns vint - vref into the correction current
on a tanh whose half-tail point sits at a fitted offset above vref. While pd is high after a wake-up, a triode
factor takes current from the Gm2 device on pd, and the loop's reference recovers from its kick at `en`. A
tanh limiter with a pole and a clocked slicer give dout. The model has no mismatch and no noise.

Its parameters come from block simulations that the `model` bench runs at the same corner (`benches/model/`):
the transimpedance's poles and tail from a step of the light with vint held, its output limits from a DC sweep
of the input with Gm2 off, the replica's ratio from an operating point at the 50.4 uA mean with the loop
settled, the input impedance and limiter from an ac run, the loop's transconductances as the current into
`gm1_out`, the integrator from an ac run of vint against a current into `gm1_out`, vint's range and the
preset from dc runs, Gm2's curve and its fall with the pd level from dc runs of the loop block, the fast tail's fade from
a transient of the loop block, the bias start-up, in_n settling, the output that in_n's excess leaves and the
reference's kick from a dark wake-up, and the slicer's delay from a transient of the post-amplifier. The bench then runs a
transistor wake-up of its own and the model on the same light and compares the wake-up times.

| figure | slow | tt | fast | unit |
|---|---|---|---|---|
| transimpedance of the two-pole fit | 64.65 | 63.75 | 62.57 | dBohm |
| natural frequency of the fit | 673.1 | 706.7 | 712.2 | MHz |
| share and pole of the step's tail | 8.82, 92.9 | 8.95, 102.7 | 8.95, 103.9 | %, MHz |
| output limit, light and dark side | 385.2, 563.1 | 435.5, 702.5 | 507.5, 768.0 | mV |
| in_n time constant | 15.4 | 13.3 | 12.0 | ns |
| bias start-up | 4.9 | 4.2 | 3.5 | ns |
| fade of the fast tail after the fall of fast | 406 | 386 | 346 | ns |
| integrator, vint per charge into gm1_out | 3.84 | 3.52 | 3.23 | pF |
| preset, vint - vref in power-down, and the start-up step | 114, -47 | 120, -52 | 133, -47 | mV |
| vint's range | 0.013 to 1.140 | 0.023 to 1.200 | 0.041 to 1.317 | V |
| Gm2's half-tail point above vref | -9.1 | 17.1 | 61.2 | mV |
| replica's ratio, rssi over correction current | 0.1001 | 0.1000 | 0.1006 | |
| wake-up, transistors | 46.1 | 38.1 | 36.1 | ns |
| wake-up, model | 50.1 | 40.1 | 36.1 | ns |
| wake-up error (row model_wakeup, at most 15) | 8.7 | 5.3 | 0 | % |
| correction current over the last bit before the fall of fast, transistors | 58.0 | 60.6 | 64.0 | uA |
| the same, model | 67.9 | 64.3 | 50.4 | uA |
| run time of the bench in CI, from its files' times | 262 | 251 | 230 | s |

Over the last bit before the fall of `fast` the model's correction current sits 13.6 uA below to 10.0 uA above
the transistors'. The faster loop follows the pattern's disparity more closely up to the fall, and the model,
with no offsets and a fitted Gm2 curve, lands on a different point of that ripple; the cause was not traced
further.

The model and the transistors are judged by the same rule: the first of 16 correctly sliced bits. The
decisions are 2 ns apart, so the wake-up time moves in steps of one bit, and a bit near the threshold moves it
by several. At fast the model finds its 16 good bits at the same bit as the transistors, and at tt and slow
one and two bits later.

The long records are make targets on the model (`make model-records`, `doc/model_records.md`, commit 322d873,
its parameters from the seven extracted blocks). Over all 127 PRBS7 phases of the fall of fast, the correction
current once the fast tail has faded lies within 2.36, 2.87 and 3.30 uA of the mean light at slow, tt and fast,
against the 10 uA budget. The model has no offsets, so these figures hold only the pattern-dependent part of
the error. Over 10,160 bits of PRBS7 at each corner the model makes no bit errors, and the eye of the TIA output
at the clock edge is open by 143.9, 130.8 and 112.5 mV. With the weak burst the model's latest wake-up over the
127 phases is 108.1, 106.1 and 108.1 ns at slow, tt and fast, and at the weak bench's phase 44 the transistors
wake at 118.1, 118.1 and 108.1 ns against the model's 104.1, 102.1 and 104.1 ns, within 11.9, 13.6 and 3.7% of
each other. With a 200 uA peak burst at tt the model wakes at 44.1 ns against 38.1 ns on the transistors,
15.8% against 15%, which the pending list holds.

![model eye at tt](model_eye_tt.png)

The plot was made by `make plots` from the long records on commit 322d873, the model's parameters coming from
the extracted blocks.

## Self-test logic

`rtl/self_test.sv` runs from `clk`. On `start` it raises `inj_en`, sends PRBS7 from a non-zero seed on `inj`,
waits 100 clocks, locks a self-synchronising checker onto `dout` and compares 254 bits. `pass` needs no error
and exactly 128 ones, so a stuck `dout` fails. `dout` is sampled on the falling clock edge, in the middle of
its valid window, and passed to the rising edge through a second register.

| port | direction | function |
|---|---|---|
| clk_i | in | 500 MHz clock |
| rst_ni | in | asynchronous reset, active low |
| start_i | in | a rising edge starts a run (synchronised inside) |
| dout_i | in | sliced bit from the receiver |
| inj_o, inj_en_o | out | injector data and enable |
| pass_o, done_o | out | result and end of run |
| errors_o[7:0] | out | saturating error count |

The stock OpenROAD flow for ihp-sg13g2 (`make flow`, `flow/run_flow.py`) places and routes it with slow and
fast corners, and the script then times the routed block with one Liberty corner at a time and a 5% derate.
`dout` is an input at 0.5 ns maximum and 0 ns minimum after the rising clock edge, and `inj` an output
that must reach its pin within 0.7 ns of that edge. The register that drives `inj` is clocked straight from
the clock pin.

| figure (flow bench of the CI run) | slow, 1.08 V, 125 C | fast, 1.32 V, -40 C | unit |
|---|---|---|---|
| worst setup slack | 0.028 | 0.489 | ns |
| worst hold slack | 0.295 | 0.125 | ns |
| clock pin to inj pin, latest and earliest | 0.506, 0.445 | 0.211, 0.186 | ns |
| clock latency at the dout register | 0.418 | 0.162 | ns |
| dout pin to its register | 0.089 | 0.035 | ns |

The routed block has 403 cells in 5958 um^2 of cell area, with no routing, antenna or DRC violation (the
kit's KLayout deck, whose 9 global density markers are printed apart, since a lone block has no fill). The
selftest bench carries the delays of `make flow` on commit b88b6cb, which the CI run's flow bench gives again
to the picosecond.

`inj` launches on the rising clock edge. The eye at the TIA output is open from about 0.5 to 2.5 ns after a
current edge (the transistor wake-up of a scratch model bench run at tt, between 110 and 180 ns), so with the routed 0.2 to 0.5 ns from clock to `inj`
the next rising edge samples within about 0.35 ns of the eye's centre. Launched on the falling edge, the bit
would be sampled within about 0.2 ns of a transition. The selftest bench runs with each corner's routed clock-to-`inj`
delay, clock latency and dout path (the slow Liberty corner's at slow and tt), and prints when `inj` switches
after the clock at the injector's input.

| figure (selftest) | slow | tt | fast | unit |
|---|---|---|---|---|
| pass, errors | 1, 0 | 1, 0 | 1, 0 | |
| inj's edge after the clock edge, at the injector's input | 0.634 | 0.583 | 0.245 | ns |
| done, after en | 715.6 | 715.6 | 715.6 | ns |
| correction current when the checker locks | 47.4 | 63.2 | 87.0 | uA |
| injector tail Vds - Vdsat, lowest | 143.8 | 259.5 | 348.9 | mV |
| run time of the bench in CI, from its files' times | 308 | 314 | 286 | s |

Around the model, the logic's bench (`logic`, `benches/logic_tb.sv`) runs a clean run, a run with `dout` one
clock later, `dout` stuck at 0, stuck at 1, and one flipped bit, each expecting its result, and the reset test
(`benches/logic_reset_tb.sv`) counts unknown outputs over 136 points during and after reset with X and Z on
the inputs. Both print 0 in the CI run.

## Layout

Every block is drawn by one Magic script in `layout/` with the kit's device generators, and the scripts share
the drawing primitives of `layout/draw.tcl` and the row procedures of `layout/rows.tcl`. `make layout-png` draws
the pictures. Each block passes the kit's DRC and LVS in its own configuration and meets its row there on its
extracted netlist (the CI run of commit 22d0f2f). The wiring capacitance is the sum of the capacitors in the
merged extracted netlist. `make layout` measures how far every part of each MOS diffusion lies from a tie of
its well (`tools/tie_reach.py`, in 0.5 um steps), against the kit's 20 um: LU.a for P+ diffusion in an n-well,
LU.b for N+ diffusion in the substrate. The kit's deck flags a diffusion under LU.b only when no part of it
comes within 20 um of a tie. The last column gives the farthest part, and "none" a block without such
diffusion; the offset loop's Gm1 pairs reach the 20 um of LU.a, which the kit's LU.a also passes.

| block | area | width x height | wiring capacitance, extracted | row on the extracted block, three corners | farthest diffusion from a tie, n-well and substrate |
|---|---|---|---|---|---|
| tia_core | 4117 um^2 | 43.8 x 94.1 um | 451 fF | core_latch, hysteresis below 6.8e-7 mV | none, 18.5 um |
| tia_feedback | 2028 um^2 | 53.8 x 37.7 um | 42 fF | droop, 0 to 0.01 dB | none, none |
| offset_loop | 18267 um^2 | 86.3 x 211.7 um | 1290 fF | loop_stability, 50.7 to 57.4 deg | 20.0, 17.5 um |
| bias | 5462 um^2 | 53.9 x 101.3 um | 413 fF | startup, 3.8 to 6.0 ns | 14.5, 11.0 um |
| post_amp | 3420 um^2 | 86.3 x 39.6 um | 512 fF | function_typical, 0 bit errors at tt | 9.5, 17.0 um |
| injector | 263 um^2 | 11.4 x 23.2 um | 39 fF | powerdown, 6.7 to 12.4 uA | 1.5, 5.5 um |
| rssi | 1110 um^2 | 29.3 x 37.9 um | 103 fF | powerdown, 6.7 to 12.4 uA | 7.0, 13.5 um |

In its own configuration each block is the only one extracted, and the row's deck takes the other blocks from
their schematics.

The input pair of the core is a common-centroid quad of quarter-device units (A B B A over B A A B) with a dummy
at each row end. The cross-coupled cascodes are interdigitated with dummies, the load resistors are split into
halves interdigitated A B B A, and the gate dividers are series chains side by side, mirrored. The in_n divider
is one array of equal units (dummy, two units of the casc_n arm, the casc_p unit, dummy) beside the feedback
resistor, with the 2 pF capacitor to its left. About 32 fF of the feedback network's wiring figure is the
resistor bodies' own capacitance, which the kit's model already holds.

In the offset loop both Gm1 pairs, the normal and the fast one, are two-row common centroids (A B B A over
B A A B) with dummies, the fast pair's mirror is interdigitated A B B A with end dummies, and the Gm2 pair is
interdigitated with dummies. The first stage's mirror and the second stage's reference and its copy are 1u x
8u units in two rows (R C M1 C R over C R M2 R C), each unit on its own diffusion between two substrate ties
and each row with a dummy at each end, so the mirror's two devices sit centred one above the other and the
reference and copy share one centroid. The second stage's eighty fingers are a block of 16 rows of 5 below
them, with a substrate tie across its middle that Metal2 jumpers carry the gate over. Its PMOS load, the reference's PMOS diode and the
first stage's tail are 2u x 1u fingers of one row with dummies. Gm2's tail is two halves of 25 fingers with a
well tie on each side. The vref divider is one array of 50 equal 12.82 um segments, 28 for the upper arm, 5
for the preset tap and 17 for the lower, with a dummy at each end, and the reference branch's 800 um resistor
is 20 segments of 40 um. The integrator's MIM, 47 x 47 um, lies over the transistor rows, and no signal wire
crosses a resistor body.

In the bias block the constant-gm devices (1:4) are one row of equal 2 um units with dummies, and so are the two
degeneration resistors. The V/R amplifier's pair and loads are each in common centroid. The V/R mirror's master
and its four copies share one gate line of 3 um fingers, interdigitated symmetrically about the injector's
finger, and the five tap segments are one array of 20 equal pieces with a dummy at each end.

The signal-strength block repeats Gm2's arrangement at a tenth: its tail's five 6 um fingers sit between two
well ties beside its switch, and its pair is one finger each side by side with a dummy at each end. The
amplifier's mirrors sit in matched pairs, and the cascode gate's 10 x 10 um MIM lies over the amplifier.

In the post-amplifier each CML pair is a two-row common centroid in its own n-well, with its load resistors
placed symmetrically about the stage's axis. The StrongARM is mirror-symmetric about one vertical axis, and
rst reaches both halves from one strap on that axis. In the injector the steering pair is mirrored about its
axis with a dummy at each end.

![tia_core](layout_tia_core.png)

![tia_feedback](layout_tia_feedback.png)

![offset_loop](layout_offset_loop.png)

![bias](layout_bias.png)

![post_amp](layout_post_amp.png)

![injector](layout_injector.png)

![rssi](layout_rssi.png)

## Area

The drawn blocks take 34,666 um^2 (signoff's area figures in the CI run of commit 22d0f2f), against 8,309 um^2 for the sum of their
elements' areas (MOS gates, resistor bodies, capacitor plates, from `tools/device_area.py blocks/*.sp`).

| block | drawn, um^2 | MOS gates | resistors | capacitors | elements, um^2 | drawn over elements |
|---|---:|---:|---:|---:|---:|---:|
| tia_core | 4117 | 261 | 274 | 320 | 855 | 4.8 |
| tia_feedback | 2028 | 0 | 105 | 1332 | 1437 | 1.4 |
| offset_loop | 18267 | 1338 | 778 | 2885 | 5002 | 3.7 |
| bias | 5462 | 173 | 354 | 32 | 560 | 9.8 |
| post_amp | 3420 | 168 | 98 | 0 | 266 | 12.9 |
| injector | 263 | 15 | 0 | 0 | 15 | 17.6 |
| rssi | 1110 | 74 | 0 | 100 | 174 | 6.4 |
| total | 34666 | | | | 8309 | 4.2 |

The offset loop's size is set by its rows of transistors and its resistors: the second stage's 640 um^2 of
gate, the reference branch's 800 um resistor and the divider, with the 3.3 pF MIM over the rows. A second pass
over its floor plan, which has empty space beside the Gm1 pairs, was not made. The
small blocks are wiring and spacing for most of their area. The blocks are not placed together yet, so the
receiver's area with the routing between blocks is not known. The self-test logic takes 5958 um^2 of
standard cells (the flow bench of the same CI run).

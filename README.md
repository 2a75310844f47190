# Burst-mode optical receiver front end on IHP SG13G2

A transistor-level receiver for a 500 Mb/s fiber isolation link. It turns the current of a photodiode into
sliced bits with a cross-coupled-cascode transimpedance amplifier, sleeps between bursts with every tail
current off, and wakes and slices correctly within 200 ns. All analog devices are the kit's sg13_lv MOS, rppd
resistors and cap_cmim capacitors. A SystemVerilog self-test block drives PRBS7 through an on-chip test
current and checks the sliced bits.

```
          vdda                                  clk   en
           |                                     |     |
  pd ->--in_p--+--[tia_core]--casc_p/casc_n--+   |     |
  400f  ^      |   pair, cross-coupled       |   |     |
        |    in_n  cascodes, followers       |   |     |
        |      |          | tia_p/tia_n      |   |     |
        |  [tia_feedback] +-------------+    |   |     |
        |   RF 1.25k, weighted in_n     |    v   v     v
        |   divider, 2 pF               |  [post_amp] CML x3 -> StrongARM -> NOR latch -> dout
        +--[offset_loop]<--- tia_p/tia_n   two-stage Miller gm-C, preset, fast-settle
        |        | vint, vref
        |    [rssi] tenth of Gm2, drain held at in_n --> rssi
        +--[injector]<-- inj, inj_en from the self-test logic
           [bias] constant gm and V/R currents, start-up, en gates every tail
```

## Results

All seven blocks are drawn in Magic (`layout/`), and every transistor figure below comes from their extracted
layouts, simulated in ngspice 45 with the kit's models in the CI run (`.ci/run` on a clean clone with an empty
HOME) of commit 22d0f2f. signoff simulates Magic's extraction of each block, which `make` takes through LVS
against the schematic (`signoff extract`) and then merges the parallel fingers of each device back into one
instance (`tools/merge_fingers.py`). The wire loads between the blocks are estimates, since the top level is not
drawn. The column heads are the locked corners. Typical is tt, 1.2 V, 27 C. Slow is ss, 1.14 V, -40 C with high
resistance and capacitance, and fast is ff, 1.32 V, 125 C with low resistance and capacitance. Rows marked 1.14 V,
125 C run each process corner with its passives at the lowest supply and the highest temperature.

| row | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.44 | 63.56 | 62.36 | dBohm |
| transimpedance at 50 MHz, 1.14 V, 125 C | at least 60 | 63.40 | 62.54 | 61.64 | dBohm |
| -3 dB bandwidth, against Zt at 50 MHz | at least 400 | 520.7 | 561.6 | 575.4 | MHz |
| -3 dB bandwidth, against Zt at 50 MHz, 1.14 V, 125 C | at least 400 | 450.5 | 481.6 | 521.3 | MHz |
| droop, largest drop below Zt at 50 MHz, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| input noise (estimate from .noise) | at most 1.5 | 0.36 | 0.41 | 0.48 | uA rms |
| wake-up from power-down | at most 200 | 46.1 | 38.1 | 36.1 | ns |
| bit errors, 149 bits after 200 ns | 0 | 0 | 0 | 0 | |
| bit errors from the 16 good bits to 200 ns | 0 | 0 | 0 | 0 | |
| self-test pass and errors, routed logic delays | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power | at most 8 | | 4.65 | | mW |
| power-down current | at most 20 | 6.54 | 7.88 | 12.28 | uA |
| phase margin, shunt feedback | at least 45 | 106.3 | 106.7 | 111.6 | deg |
| phase margin, offset loop, the worse mode | at least 45 | 63.4 | 57.7 | 52.3 | deg |
| phase margin, bias V/R amplifier | at least 45 | 77.4 | 78.2 | 79.7 | deg |
| bias start-up | at most 100 | 4.5 | 3.8 | 5.9 | ns |
| bias not back after a power-down of 1, 2, 5, 8, 12, 20 or 50 ns | 0 | 0 | 0 | 0 | |
| the same, 1.14 and 1.32 V, -40 and 125 C | 0 | 0 | 0 | 0 | |
| input pair Vds - Vdsat, 1.14 and 1.32 V, -40 and 125 C | at least 40 | 56.6 | 47.3 | 42.5 | mV |
| smallest tail Vds - Vdsat while slicing, 200 to 300 ns (pending at slow) | at least 30 | 21.9 | 46.6 | 107.3 | mV |
| injector tail Vds - Vdsat during the self-test | at least 30 | 143.8 | 259.5 | 348.9 | mV |
| residual offset, settled loop | at most 5 | 0.01 | 0.01 | 0.04 | uA |
| loop error after fast | at most 10 | 1.3 | 2.8 | 5.8 | uA |
| model against transistors, wake-up (model) | at most 15 | 8.7 | 5.3 | 0 | % |
| dark correction | at most 1 | 0.008 | 0.025 | 0.052 | uA |
| weak burst (0 to 20 uA) wake-up | at most 200 | 118.1 | 118.1 | 108.1 | ns |
| weak burst, bit errors from the wake-up to 360 ns | 0 | 0 | 0 | 0 | |
| weak burst, bits compared from the wake-up to 360 ns | at least 100 | 111 | 111 | 116 | |
| signal-strength error, 0 to 100 uA DC | at most 10 | 3.0 | 3.6 | 3.9 | % |
| signal-strength settling, 440 to 520 ns against DC | at most 10 | 0.9 | 3.7 | 10.0 | % |

The small-signal rows (transimpedance, bandwidth, droop and noise) are taken at 50 uA of DC light, the mean of
the 0 to 100 uA burst, with the offset loop in normal mode. The signal-strength error is taken against the
light, or against 10 uA below 10 uA. The settling at the fast corner printed 9.963%, under the row's 10% by
0.04.

**Not met.** The smallest tail headroom while slicing is 21.9 mV at the slow corner, the Gm2 tail's, against 30
mV, a row that the design met before its integrator went from 10 to 3.3 pF. The faster loop follows the PRBS7
pattern after the fall of fast, and vint rises about 0.1 V above its mean for some 30 ns, which lifts the
tail's drain. It stands in the pending list with the attempts so far (`doc/design_notes.md`, "Gm2 tail at the
slow corner with the 3.3 pF integrator"). The reading's spread over mismatch (-24.7 to 25.6% at three sigma
against 10%) comes from the TIA's input-pair offset, which the loop turns into correction current, and stays
out of reach with three recorded attempts (`doc/attempts/`).

The offset loop's Gm1 is a two-stage Miller integrator: the input pair and mirror into `gm1_out`, an NMOS
common-source second stage at the mirror's current density, and 3.3 pF from vint back to `gm1_out` through a
5.2 kohm nulling resistor. It holds the TIA output within 0.13 mV from 50 uA down to dark, so the loop reaches
dark at every corner, and a 0 to 20 uA burst from power-down is sliced with no error (`doc/design_notes.md`,
"Two-stage Gm1 for the dark end", and the datasheet).

Over fixed-seed mismatch samples at tt, the wake-up (5 samples) stayed between 36.1 and 40.1 ns with no bit
errors, the weak burst (5 samples) had no bit error from its wake-up on, the core (10 samples at each
temperature end) showed no hysteresis, and the residual offset (30 samples) stayed within -3.41 to 2.44 uA at
three sigma. The rows from the pair's headroom down are the project's own, from the plan's budgets and its
reviews. Each drawn block also passes DRC, LVS and its own row on its extracted netlist in its own
configuration (`doc/datasheet.md`, Layout), and `make layout` holds every part of each block's MOS diffusion
within the kit's 20 um of its well's tie (`tools/tie_reach.py`), which the kit's deck checks for the substrate
only per diffusion. At the crossings of the ranges (`doc/crossed_corners.md`, `make crossed` on commit 322d873) the short benches
meet every row they print except two. The Gm2 tail's headroom dips to 21.2 mV at tt, 1.14 V, 125 C, 3.0 mV at
ss, 1.14 V, 125 C and -8.1 mV at ss, -40 C with low resistance and capacitance, the same dip as at slow, and the
signal-strength bench finds the loop short of 100 uA of correction at the four hot crossings with 1.14 V or
high resistance (96.1 uA at ff, 1.14 V, 125 C) and one operating point reached by the transient fallback at
ss, -40 C with low resistance. The clock-phase window at tt ran from 0.775 to
2.475 ns into the 2 ns bit on commit 3a515d4 (`doc/clock_window.md`, `make clock-window`), and was not rerun
with the new offset loop and slicer latch. `doc/datasheet.md` has the figures behind each row.

At the slow corner the power-down starting point of the pd, power, link and weak transients was reached only
by ngspice's transient fallback after gmin and source stepping failed, which signoff notes for those benches,
and the ac and noise benches' operating points there too. Their figures are read after the transient has run
or, for ac and noise, from a point that matches the other corners' pattern, but those starting points are not
checked DC solutions (`doc/design_notes.md`, "Power-down starting point at -40 C"). The offset and
signal-strength benches reject any such point, and converge with `rshunt` and a higher DC sweep iteration
limit in the receiver's configuration ("Convergence of the operating points at the slow corner").

The configurations of the seven drawn blocks ended SIGNOFF PASS, and the receiver's SIGNOFF OPEN with 46 of its
48 rows met, in the CI run of commit 22d0f2f. The two rows not met are the tail headroom at slow and the reading's
mismatch row, recorded as out of reach. All four of the receiver's planted faults and the feedback
network's are caught. Rows that are not met and parts not built are listed in `signoff/pending`, which CI
prints: the Gm2 tail's headroom at slow and at two crossings, the reading's mismatch row, and two parts of the
plan not built yet, the reading from the photodiode's return and the second channel.

### CI time

`.ci/run` took 19.8 minutes on a clean clone of commit 22d0f2f on this 8-core machine with nothing else of
the project running, with the tests at 238 passed and 0 failed. The eight configurations ran side by side and
spent 147.0 CPU minutes, user and system time of every process that each `signoff run` waited for, against the
180 that a two-core machine can spend within CI's 120 minutes. `.ci/run` prints both tables below. The second
adds up each bench's runs from the times of their files, which is wall time, so on a loaded machine it counts
more than the CPU time.

| configuration | CPU minutes |
|---|---|
| rx | 137.3 |
| offset_loop | 2.4 |
| post_amp | 2.7 |
| injector | 1.3 |
| rssi | 1.3 |
| bias | 1.0 |
| tia_core | 0.5 |
| tia_feedback | 0.5 |
| all | 147.0 |

| bench of the receiver | runs | minutes of its runs |
|---|---|---|
| link, 3 corners and 5 samples, with the planted faults' runs apart | 16 | 32.1 |
| offset, 3 corners and 30 samples | 66 | 23.9 |
| weak, 3 corners and 5 samples | 16 | 15.2 |
| selftest | 3 | 15.1 |
| rssi, 3 corners and 30 samples | 66 | 14.0 |
| model | 3 | 12.4 |
| restart, 3 corners and 12 supply and temperature ends | 15 | 5.9 |
| power | 3 | 5.5 |
| flow | 1 | 3.8 |
| stab | 6 | 3.3 |
| noise | 3 | 2.7 |
| ac | 6 | 2.1 |
| core | 38 | 1.4 |
| pd | 3 | 1.2 |
| startup | 3 | 0.7 |
| planted faults, 4 | 90 | 5.8 |
| logic, netlists | 24 | 0.5 |
| all benches of the receiver | | 145.6 |

The runs column counts the files that signoff left, two for each run of a deck with a post step (its deck and
the post), so the link's 16 are its 8 runs. The drawn blocks' configurations added about 27 minutes of runs
(their row's bench and DRC). The weak bench ends at 360 ns and takes about 1.9 minutes a run, the link bench
about 4.0.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem,
Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, and the IHP SG13G2 kit
under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Main job, the link from power-down at the typical corner (builds the netlist, the drawn blocks, their merged
extracted netlists and the stimuli first):

    make link

Tests of the measurement scripts and the self-test logic:

    make test

`make signoff` runs every bench at every corner, which is what CI does after the tests (`.ci/run`), for the
receiver and for each drawn block. The receiver's configuration also holds the real-number model's bench
(`model`), the logic's bench around the model (`logic`) and the OpenROAD flow of the self-test logic (`flow`),
which `make flow` runs on its own into `build/flow`.

Targets outside CI, whose results are committed:

| target | what it writes |
|---|---|
| `make -j6 crossed` | `doc/crossed_corners.md`, the short benches, the power bench and the signal-strength bench at the crossings of the ranges, in about 5 minutes |
| `make -j2 model-records` | `doc/model_records.md`, the model's sweep of the fall of fast over 127 PRBS7 phases and its 10,160-bit eye at each corner, its sweep of the weak burst's wake-up over the same phases, and its weak and 200 uA wake-ups against the transistors, in about 25 minutes (`RECORD_FLAGS=--schematic` runs them on the schematics) |
| `make plots` | the datasheet's plots in `doc/`, among them the signal-strength reading at three corners, after the records, in about 7 minutes (it needs matplotlib: `python3 -m pip install matplotlib`) |
| `make clock-window` | `doc/clock_window.md`, the link bench at tt with the slicer's clock moved in 100 ps steps both ways until bits fail, two runs at a time |
| `make layout-png` | the pictures of the drawn blocks in `doc/` |

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit per block, seven with the signal-strength replica |
| `layout/` | a Magic script per block, their shared drawing primitives, the GDS post-step and the picture script |
| `xschem/` | the top-level schematic `receiver.sch` and a symbol per block |
| `benches/` | ngspice decks, one per bench of the sign-off, the replicas of devices inside drawn blocks, the model's bench and its block decks, the logic's benches |
| `model/` | the real-number model of the receiver and its bench |
| `rtl/` | the self-test logic and its co-simulation wrapper |
| `flow/` | the OpenROAD flow script, configuration and constraints of the self-test logic |
| `tools/` | PRBS7 stimulus, link checker, loop-gain measurement, model fits, long model records, plots, element area sum, the crossed-corner report, the merging of extracted fingers, the clock-phase sweep, the signal-strength plot, the operating-point check, the bench minutes and the layouts' tie reach |
| `tests/` | unit tests of the tools, the Icarus bench of the logic, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `corners/` | the configurations of the crossed corners and of the model records, outside CI |
| `doc/` | datasheet, design notes, the design review, the crossed corners, the model records and the plots |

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
        +--[offset_loop]<--- tia_p/tia_n   gm-C, preset, fast-settle
        |        | vint, vref
        |    [rssi] tenth of Gm2, drain held at in_n --> rssi
        +--[injector]<-- inj, inj_en from the self-test logic
           [bias] constant gm and V/R currents, start-up, en gates every tail
```

## Results

All six blocks are drawn in Magic (`layout/`), and every transistor figure below comes from their extracted
layouts, simulated in ngspice 45 with the kit's models in the CI run (`.ci/run` on a clean clone with an empty
HOME) of commit 0a0686f. signoff simulates Magic's extraction of each block, which `make` takes through LVS
against the schematic (`signoff extract`) and then merges the parallel fingers of each device back into one
instance (`tools/merge_fingers.py`). The wire loads between the blocks are estimates, since the top level is not
drawn. The column heads are the locked corners. Typical is tt, 1.2 V, 27 C. Slow is ss, 1.14 V, -40 C with high
resistance and capacitance, and fast is ff, 1.32 V, 125 C with low resistance and capacitance. Rows marked 1.14 V,
125 C run each process corner with its passives at the lowest supply and the highest temperature.

| row | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.44 | 63.54 | 62.30 | dBohm |
| transimpedance at 50 MHz, 1.14 V, 125 C | at least 60 | 63.41 | 62.52 | 61.59 | dBohm |
| -3 dB bandwidth | at least 400 | 522.6 | 560.9 | 569.8 | MHz |
| -3 dB bandwidth, 1.14 V, 125 C | at least 400 | 446.9 | 477.8 | 516.8 | MHz |
| droop, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| flatness, 1 to 50 MHz (printed, no limit) | | 0.29 | 0.26 | 0.25 | dB |
| input noise (estimate from .noise) | at most 1.5 | 0.33 | 0.39 | 0.46 | uA rms |
| wake-up from power-down | at most 200 | 44.1 | 28.1 | 28.1 | ns |
| bit errors, 149 bits after 200 ns | 0 | 0 | 0 | 0 | |
| bit errors from the 16 good bits to 200 ns | 0 | 0 | 0 | 0 | |
| self-test pass and errors, routed logic delays | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power | at most 8 | | 4.54 | | mW |
| power-down current | at most 20 | 3.10 | 3.59 | 6.65 | uA |
| phase margin, shunt feedback | at least 45 | 105.4 | 106.2 | 112.1 | deg |
| phase margin, offset loop | at least 45 | 83.5 | 84.5 | 88.2 | deg |
| phase margin, bias V/R amplifier | at least 45 | 77.4 | 78.2 | 79.8 | deg |
| core hysteresis at -40 and 125 C | at most 1 | below 1e-5 | below 1e-5 | below 1e-5 | mV |
| input pair Vds - Vdsat, 1.14 and 1.32 V, -40 and 125 C | at least 40 | 56.6 | 47.3 | 42.5 | mV |
| smallest tail Vds - Vdsat while slicing, 200 to 300 ns | at least 30 | 42.7 | 72.3 | 129.5 | mV |
| injector tail Vds - Vdsat during the self-test | at least 30 | 144.2 | 260.4 | 351.0 | mV |
| bias start-up | at most 100 | 4.5 | 3.8 | 5.9 | ns |
| residual offset, settled loop | at most 5 | 0.03 | 0.39 | 1.29 | uA |
| loop error after fast | at most 10 | 1.0 | 2.8 | 5.0 | uA |
| model against transistors, wake-up (model) | at most 15 | 13.6 | 0 | 0 | % |

The self-test logic's bench around the model finds no failure and its reset test no unknown output. Its
OpenROAD flow (in the same CI run, figures identical to `make flow` on commit b88b6cb) routes 403 cells in
5958 um^2 with no routing, antenna or DRC violation, and with a 5% derate its worst setup and hold slacks are
0.028 and 0.295 ns at the slow Liberty corner and 0.489 and 0.125 ns at the fast one.

Over fixed-seed mismatch samples at tt, the wake-up (5 samples) stayed between 28.1 and 36.1 ns with no bit
errors, the core (10 samples at each temperature end) showed no hysteresis, and the residual offset (30
samples) stayed within -3.09 to 2.90 uA at three sigma. The rows from the pair's headroom down, the early bit
errors, the bias amplifier's margin, the residual offset and the loop error are the project's own, from the
plan's budgets and its reviews. Each drawn block also passes DRC, LVS and its own row on its extracted netlist
in its own configuration, and the six take 24,838 um^2 (`doc/datasheet.md`, Area). At the crossings of the
ranges (`doc/crossed_corners.md`, `make crossed` on commit d08e63e) the worst figures are 61.53 dBohm,
446.1 MHz and 42.5 mV of pair headroom, and every row that the short benches print is met. The Gm2 tail keeps
only 16.5 mV at ss, 1.14 V and 125 C, which the pending list holds as out of reach. `doc/datasheet.md` has
the figures behind each row.

Every configuration ended SIGNOFF PASS in that CI run, the receiver's with all 38 rows met and its three
planted faults caught. Rows that are not met and parts not built are listed in `signoff/pending`, which CI
prints. It holds one item, the Gm2 tail's headroom at ss, 1.14 V and 125 C, which is the project's own bound
rather than a row of the sign-off, out of reach after three attempts.

### CI time

`.ci/run` took 20.2 minutes (1214 s) on a clean clone of commit 0a0686f on this 8-core machine, against the
30 minutes aimed at. The tests and the seven configurations run side by side, and the receiver's own spec
check took 18.6 minutes. The drawn blocks' configurations ended within 5 minutes. The longest benches, each
run on one core:

| bench | runs | minutes a run |
|---|---|---|
| selftest, logic co-simulated in Icarus | 3 corners | 8.3 to 8.8 |
| flow, the OpenROAD flow of the logic and its timing | 1 | 6.5 |
| link | 3 corners and 5 samples | 5.7 to 6.3 |
| link at tt, in the post-amplifier's own configuration | 1 | 4.9 |
| model, block simulations, a transistor wake-up and the model | 3 corners | 4.2 to 4.7 |
| power | 3 corners | 2.9 to 3.6 |
| logic, the logic's bench and reset test in Icarus | 1 | 0.2 |

signoff starts the runs in the order of the rows, so the self-test waited for the eight link runs (6.2 minutes),
and the power bench's slow and fast runs, which serve the project's own tail-headroom row at the end of the
list, started last, after 15 minutes, and ended the run. Two levers brought the extracted blocks within the
time: the merged fingers (634 device instances down to 164) and KLU for the transient decks, which took the
link bench at tt from 1159 s to 360 s on the merged netlist. The power bench now prints every 50 ps instead of
10 ps, which took it from 344 to 227 s with its figures unchanged to within 0.03 mV (`doc/design_notes.md`).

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
| `make -j4 crossed` | `doc/crossed_corners.md`, the short benches and the signal-strength bench at the crossings of the ranges |
| `make -j2 model-records` | `doc/model_records.md`, the model's sweep of the fall of fast over 127 PRBS7 phases and its 10,160-bit eye at each corner, in 13 to 16 minutes |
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
| `tools/` | PRBS7 stimulus, link checker, loop-gain measurement, model fits, long model records, plots, element area sum, the crossed-corner report, the merging of extracted fingers, the clock-phase sweep and the signal-strength plot |
| `tests/` | unit tests of the tools, the Icarus bench of the logic, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `corners/` | the configurations of the crossed corners and of the model records, outside CI |
| `doc/` | datasheet, design notes, the design review, the crossed corners, the model records and the plots |

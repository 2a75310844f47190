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

All seven blocks are drawn in Magic (`layout/`), and every transistor figure below comes from their extracted
layouts, simulated in ngspice 45 with the kit's models in the CI run (`.ci/run` on a clean clone with an empty
HOME) of commit 3a515d4. signoff simulates Magic's extraction of each block, which `make` takes through LVS
against the schematic (`signoff extract`) and then merges the parallel fingers of each device back into one
instance (`tools/merge_fingers.py`). The wire loads between the blocks are estimates, since the top level is not
drawn. The column heads are the locked corners. Typical is tt, 1.2 V, 27 C. Slow is ss, 1.14 V, -40 C with high
resistance and capacitance, and fast is ff, 1.32 V, 125 C with low resistance and capacitance. Rows marked 1.14 V,
125 C run each process corner with its passives at the lowest supply and the highest temperature.

| row | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.46 | 63.58 | 62.36 | dBohm |
| transimpedance at 50 MHz, 1.14 V, 125 C | at least 60 | 63.47 | 62.58 | 61.65 | dBohm |
| -3 dB bandwidth | at least 400 | 524.5 | 563.4 | 573.1 | MHz |
| -3 dB bandwidth, 1.14 V, 125 C | at least 400 | 449.4 | 480.4 | 519.7 | MHz |
| droop, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| input noise (estimate from .noise) | at most 1.5 | 0.33 | 0.39 | 0.46 | uA rms |
| wake-up from power-down | at most 200 | 44.1 | 36.1 | 28.1 | ns |
| bit errors, 149 bits after 200 ns | 0 | 0 | 0 | 0 | |
| bit errors from the 16 good bits to 200 ns | 0 | 0 | 0 | 0 | |
| self-test pass and errors, routed logic delays | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power | at most 8 | | 4.57 | | mW |
| power-down current | at most 20 | 3.11 | 3.59 | 6.84 | uA |
| phase margin, shunt feedback | at least 45 | 105.0 | 105.5 | 110.9 | deg |
| phase margin, offset loop | at least 45 | 83.1 | 84.0 | 87.4 | deg |
| phase margin, bias V/R amplifier | at least 45 | 77.4 | 78.2 | 79.7 | deg |
| bias start-up | at most 100 | 4.5 | 3.8 | 5.9 | ns |
| input pair Vds - Vdsat, 1.14 and 1.32 V, -40 and 125 C | at least 40 | 56.6 | 47.3 | 42.5 | mV |
| smallest tail Vds - Vdsat while slicing, 200 to 300 ns | at least 30 | 37.8 | 66.8 | 127.8 | mV |
| injector tail Vds - Vdsat during the self-test | at least 30 | 144.4 | 260.4 | 351.1 | mV |
| residual offset, settled loop | at most 5 | 0.00 | 0.44 | 1.41 | uA |
| loop error after fast | at most 10 | 1.1 | 3.1 | 5.6 | uA |
| model against transistors, wake-up (model) | at most 15 | 13.6 | 0 | 0 | % |
| signal-strength error, 0 to 100 uA DC (pending) | at most 10 | 10.7 | 30.3 | 173.5 | % |
| dark correction (pending) | at most 1 | 1.16 | 3.24 | 17.63 | uA |
| signal-strength settling, 440 to 520 ns against DC (pending) | at most 10 | 4.2 | 7.9 | 12.2 | % |

The signal-strength error is taken against the light, or against 10 uA below 10 uA.

**Not met.** The four signal-strength rows are the project's own and none is met at every corner, so each
stands in the pending list with three recorded attempts (`doc/attempts/`). With no light the offset loop
still sources 3.2, 1.2 and 17.6 uA into pd at tt, slow and fast, against 1 uA, and the reading at low light
carries it. A push-pull Gm1 that swings near vdda brought the dark correction to 0.45 uA at worst and met the
signal-strength error in CI (commit 64b796f), but it left 1.2 uA of systematic offset at the 50 uA mean, and
the residual offset over mismatch, a row met before, then spanned -2.88 to 6.04 uA against 5 uA. The first
Gm1 is back (`doc/design_notes.md`, "Residual offset and the dark end"). The reading's spread over mismatch
(-22.4 to 26.9% at three sigma against 10%) comes from the TIA's input-pair offset, which the loop turns into
correction current, and the reading over 440 to 520 ns of the link run still carries the fall of fast at the
fast corner (12.2% against 10%).

Over fixed-seed mismatch samples at tt, the wake-up (5 samples) stayed between 28.1 and 36.1 ns with no bit
errors, the core (10 samples at each temperature end) showed no hysteresis, and the residual offset (30
samples) stayed within -3.58 to 3.33 uA at three sigma. The rows from the pair's
headroom down are the project's own, from the plan's budgets and its reviews. Each drawn block also passes
DRC, LVS and its own row on its extracted netlist in its own configuration, and the seven take 25,948 um^2
(`doc/datasheet.md`, Area). At the crossings of the ranges (`doc/crossed_corners.md`, `make crossed` on commit
749a473, the circuits of 3a515d4) the short benches meet every row they print. The power bench, which now runs
there too, finds the Gm2 tail short of its row's 30 mV at two crossings, with 11.0 mV at ss, 1.14 V, 125 C and 9.4 mV
at ss, 1.14 V, -40 C with low resistance and capacitance, and the signal-strength rows miss at every crossing,
as at the locked corners. The clock-phase window at tt runs from 0.775 to 2.475 ns into the 2 ns bit
(`doc/clock_window.md`, `make clock-window` on commit 3a515d4). `doc/datasheet.md` has the figures behind each
row.

At the slow corner the power-down starting point of the pd, power and link transients was reached only by
ngspice's transient fallback after gmin and source stepping failed, which signoff notes for those three
benches. Their figures are read after the transient has run for 20 to 200 ns, but that starting point is
not a checked DC solution (`doc/design_notes.md`, "Power-down starting point at -40 C").

The configurations of the seven drawn blocks ended SIGNOFF PASS, and the receiver's SIGNOFF OPEN with 38 of its
42 rows met. Three of the receiver's four planted faults and the feedback network's are caught, and the
signal-strength fault stands in the pending list while its row fails without it. Rows that are not met and
parts not built are listed in `signoff/pending`, which CI prints: the Gm2 tail's headroom at two crossings,
the four signal-strength rows out of reach, the signal-strength fault, the model's 200 uA burst, and three
parts of the plan not built yet: the low-light end of the offset loop with its weak-burst rows, the reading
from the photodiode's return, and the second channel.

### CI time

`.ci/run` took 15.0 minutes on a clean clone of commit 3a515d4 on this 8-core machine with nothing beside it,
with the tests at 196 passed and 0 failed. The eight configurations ran side by side and spent 100.7 CPU
minutes, user and system time of every process that each `signoff run` waited for, against the 180 that a
two-core machine can spend within CI's 120 minutes. `.ci/run` prints both tables below. The second adds up
each bench's runs from the times of their files, which is wall time, so on a machine loaded past its eight
cores (a load of 13 at the start) it counts more than the CPU time.

| configuration | CPU minutes |
|---|---|
| rx | 91.3 |
| post_amp | 2.8 |
| injector | 1.6 |
| rssi | 1.6 |
| bias | 1.3 |
| offset_loop | 1.1 |
| tia_core | 0.6 |
| tia_feedback | 0.5 |
| all | 100.7 |

| bench of the receiver | runs | minutes of its runs |
|---|---|---|
| link, 3 corners and 5 samples | 8 | 31.4 |
| selftest | 3 | 16.9 |
| model | 3 | 10.3 |
| power | 3 | 8.3 |
| offset, 3 corners and 30 samples | 33 | 6.9 |
| rssi, 3 corners and 30 samples, with its planted fault's runs apart | 33 | 6.5 |
| flow | 1 | 3.9 |
| stab | 3 | 3.1 |
| core | 38 | 2.0 |
| noise | 3 | 2.0 |
| ac | 6 | 1.8 |
| pd | 3 | 1.6 |
| startup | 3 | 1.0 |
| planted faults, 4 | | 3.1 |
| logic, netlists | | 0.5 |
| all benches of the receiver | | 99.3 |

The drawn blocks' configurations added about 29 minutes of runs (their row's bench and DRC). The signal-strength
bench used to run six fresh operating points at about a minute a run, 36 runs in all, and now sweeps the light
as one continuation DC sweep at 12 s a run with the same figures (`doc/design_notes.md`, "Operating points of
the signal-strength bench"). The CI run of commit 43a85cc, before that change, took 39.3 minutes with `make
model-records` beside it.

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
| `tools/` | PRBS7 stimulus, link checker, loop-gain measurement, model fits, long model records, plots, element area sum, the crossed-corner report, the merging of extracted fingers, the clock-phase sweep, the signal-strength plot, the operating-point check and the bench minutes |
| `tests/` | unit tests of the tools, the Icarus bench of the logic, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `corners/` | the configurations of the crossed corners and of the model records, outside CI |
| `doc/` | datasheet, design notes, the design review, the crossed corners, the model records and the plots |

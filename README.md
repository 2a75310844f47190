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
        +--[injector]<-- inj, inj_en from the self-test logic
           [bias] constant gm and V/R currents, start-up, en gates every tail
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's
models in one run of `signoff run signoff/rx.toml` on the design of commit 43a1fc2, at the corner that heads
its column. Typical is tt, 1.2 V, 27 C. Slow is ss, 1.14 V, -40 C with high resistance and capacitance, and
fast is ff, 1.32 V, 125 C with low resistance and capacitance.

| row | limit | slow | tt | fast | unit |
|---|---|---|---|---|---|
| transimpedance at 50 MHz | at least 60 | 64.5 | 63.2 | 60.8 | dBohm |
| -3 dB bandwidth | at least 400 | 472 | 457 | 402 | MHz |
| droop, 1 to 50 MHz | at most 1 | 0 | 0 | 0 | dB |
| input noise (estimate from .noise) | at most 1.5 | 0.26 | 0.29 | 0.35 | uA rms |
| wake-up from power-down | at most 200 | 44.1 | 40.1 | 40.1 | ns |
| bit errors, 149 bits after 200 ns | 0 | 0 | 0 | 0 | |
| self-test pass and errors | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | |
| analog power | at most 8 | | 4.66 | | mW |
| power-down current | at most 20 | 3.2 | 3.7 | 6.4 | uA |
| phase margin, shunt feedback | at least 45 | 108 | 115 | 137 | deg |
| phase margin, offset loop | at least 45 | 80 | 82 | 90 | deg |
| core hysteresis at -40 and 125 C | at most 1 | 0 | 0 | 0 | mV |
| bias start-up | at most 100 | 12.5 | 10.5 | 8.5 | ns |
| residual offset, settled loop | at most 5 | 0.03 | 0.40 | 1.46 | uA |
| loop error after fast, worst PRBS7 phase | at most 10 | 2.2 | 3.8 | 5.5 | uA |

Over fixed-seed mismatch samples at tt, the wake-up (5 samples) stayed at 40.1 ns with no bit errors, the core
(10 samples) showed no hysteresis, and the residual offset (30 samples) stayed within -4.7 to 3.6 uA at three
sigma. The last two rows of the table are the project's own, from the plan's budgets. `doc/datasheet.md` has
the figures behind each row.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem,
Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Main job, the link from power-down at the typical corner (builds the netlist and stimuli first):

    make link

Tests of the measurement scripts and the self-test logic:

    make test

`make signoff` runs every bench at every corner, which is what CI does after the tests (`.ci/run`).

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit per block |
| `xschem/` | the top-level schematic `receiver.sch` and a symbol per block |
| `benches/` | ngspice decks, one per bench of the sign-off |
| `tools/` | PRBS7 stimulus, link checker, loop-gain measurement and element area sum |
| `rtl/` | the self-test logic and its co-simulation wrapper |
| `tests/` | unit tests of the tools and the Icarus bench of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes and the design review |

Design review of the receiver plan
==================================

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
They worked by hand calculation and small nodal models, without circuit simulation. A second reading of
the plan and the specification added S1 to S3, and the review of the first cut added R11 and S4 to S6.
The review of the additions beyond the specification gave D1 to D5, and the review of the low-light end gave E2 to E5
(E1 belongs to the reading from the photodiode's return, not built yet) and, from the built design of commit f03770b, V1 to V5. Short
power-downs run on commit 13841b4 gave P1, and a latch-up reading of every part of the drawn offset loop's diffusion
on commit c86c601 gave L6. Each row names the bench or run that now covers the case.
"Pending" means the covering run does not exist yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Every corner. The feedback current leaves casc_p alone, so the output common mode moves by RL/2 per unit
       of input current and in_n follows it below the divider corner, 1.9 to 2.4 dB of droop against 1 dB.
     - blocks droop
     - in_n divider weighted 1:2 toward casc_p (7.5 and 15 kohm), offset loop corner 50 to 150 kHz
     - ``ac`` at every corner prints droop_db and Zt at 1, 16 and 50 MHz
   * - R2
     - Every corner. With the cascode gates at the output level the pair has only Vgs1 - Vgs3 of Vds, which
       forces weak-inversion cascodes of several pF and a pole of 15 to 330 MHz.
     - blocks bw
     - cascode gates fed from vdda through a compensated divider, lifted 0.2 V with a flat coupling of 0.4,
       cascodes of the pair's length in moderate inversion
     - ``core`` prints pair_headroom_mv, cascode_headroom_mv and cascode_gate_ff at every corner, both temperatures
       and both supply ends (row pair_headroom); ``ac`` prints bw_mhz
   * - R3
     - Every corner. The input resistance is (RF + RL)/(1 + A/2), not RF/(1 + A), so a 700 MHz budget was out of reach.
     - blocks the budget
     - bandwidth budget rebased to 550 MHz typical and 420 MHz worst
     - ``ac`` bw_mhz at every corner
   * - R4
     - Fast corner. A constant-gm current scales every rppd drop 2 to 2.7 times from slow to fast, so the core
       common mode fell to 0.42 to 0.63 V.
     - blocks fast-corner rows
     - resistor-loaded stages, the Gm2 tail and the injector take supply-referred V/R currents
     - ``core`` prints casc_v, tail_v and pair_headroom_mv; ``power`` prints Vds - Vdsat of every current-source
       tail while slicing (hr_*_mv, row tail_headroom), and ``selftest`` that of the injector tail (row
       injector_headroom)
   * - R5
     - Every corner. A PMOS-input StrongARM rests its outputs low, which a NAND latch reads as its forbidden input.
     - blocks function and self-test
     - NOR set-reset latch after the StrongARM
     - ``link`` checks that dout holds a valid level from 0.5 ns after each rising clock edge to the next one
   * - R6
     - Stuck-low dout. A self-synchronising checker fed zeros predicts zeros and reports a pass.
     - risk
     - non-zero seed, an all-zero checker register never locks, pass needs exactly 128 ones in 254 bits
     - Icarus bench ``tests/self_test_tb.sv`` with dout stuck at 0 and at 1; ``logic`` runs the logic around
       the model with dout stuck at 0 (a dead injector or slicer), stuck at 1 and one flipped bit (row
       logic_bench). A planted injector fault would rerun the 13-minute ``selftest`` bench at every corner, so
       the dead injector is covered by the stuck-at-0 case instead
   * - R7
     - Typical, self-test after a dark wake-up. The loop settles to 0 uA and must then acquire the injector's mean
       in normal mode, 0.5 to 2 us and about 20 CPU minutes a run.
     - margin and CI time
     - the self-test starts with en, inside the fast window, and waits 100 clocks
     - ``selftest`` prints the correction current at lock (icor_lock_ua) and the run time (done_ns)
   * - R8
     - Fast corner, wake-up. A constant-gm preset and sensing after the limiter left the loop 14 to 29 uA off
       when the fast window closed.
     - margin, may block wakeup
     - preset from a fixed fraction of vdda at the Gm2 pair, Gm1 senses the linear TIA output, fast-mode
       crossover near 3 MHz
     - ``link`` prints the correction current at 60 and 100 ns after en and at the fall of fast; ``offset``
       prints the settled loop's residual offset (rows residual_offset and residual_offset_mismatch)
   * - R9
     - Any corner, end of the fast window. PRBS7's running disparity leaves 15 to 24 uA of pattern-dependent
       error frozen when fast falls.
     - margin
     - the correction at the fall of fast must lie within 10 uA of the mean at every PRBS7 phase; the fast
       transconductor's tail fades over a few hundred ns after fast falls, which averages the ripple out
     - ``link`` runs the phase that is worst for the fall of fast and prints icor_error_ua once the tail has
       faded (row loop_error_after_fast); ``make model-records`` sweeps all 127 phases on the model at each
       corner, recorded in ``doc/model_records.md``
   * - R10
     - ff, 1.32 V, 125 C. Wide tails leak 4 to 17 uA in all against a 10 uA budget.
     - risk to powerdown
     - an en-driven series switch in every tail stack, gates pulled to the rails
     - ``pd`` at every corner with per-branch currents
   * - S1
     - Wake-up. The tails turn on with in_n at vdda, which looks like about 280 uA of light for tens of ns. With
       fast already open, the loop integrates it and is still 20 to 30 uA high when fast falls.
     - margin, may block wakeup
     - fast opens 60 ns after en, once in_n has settled, and closes at 160 ns; until then the loop runs in normal
       mode with its preset; the link bench runs the worst PRBS7 phase
     - ``link`` prints icor_60ns_ua, icor_100ns_ua and icor_fast_fall_ua, and the row loop_error_after_fast
       holds the settled correction within 10 uA of the mean at every corner
   * - S2
     - Self-test. The routed logic adds clock latency and output delay, which can move inj onto the slicer's
       sampling edge and make the logic sample dout after it has changed.
     - risk to self-test
     - the logic samples dout on the falling clock edge, inside its valid window, and passes it to the
       rising edge through a second register; the flow constrains dout as an input at 0.5 ns maximum and
       0 ns minimum and inj as an output within 0.7 ns of the rising edge, and clocks inj's register straight
       from the clock pin
     - ``flow`` prints the slacks at both Liberty corners with a 5% derate (rows flow_*); ``selftest`` runs with
       each corner's routed clock latency, clock-to-inj delay and dout path from ``make flow`` and prints
       inj_after_clock_ns
   * - S3
     - Model. Without in_n settling the model wakes over 30% early against the transistors and its phase sweep
       sees no in_n transient.
     - blocks model_wakeup
     - the model carries in_n as a state that starts at vdda and settles with the time constant of a dark
       wake-up at the same corner; the same wake-up showed the correction current sagging while pd is high,
       which the model also carries
     - ``model`` at every corner (row model_wakeup)
   * - R11
     - Review of the first cut, crossings of the ranges. The cascode-gate lift is a fixed share of vdda - casc
       while the pair's Vdsat grows when hot, so at 125 C and 1.14 V the pair sat 12 to 40 mV inside triode and
       the bandwidth fell to 342 to 372 MHz; Zt was 59.95 dBohm at ff.
     - blocks bw at the crossings
     - The pair and its cascode share one Vgs of the pair, so the fix is a 48u/0.13u pair (highest threshold,
       least gate charge), 60u/0.2u cascodes, a coupling of 0.42, and coupling caps that raise the
       cross-coupling above 20 MHz; the pair's tail sink got half-micron fingers
     - rows pair_headroom (both supply ends and temperatures), zt_low_supply_hot and bw_low_supply_hot at
       1.14 V and 125 C on every process corner; ``make crossed`` at the five crossings, recorded in
       ``doc/crossed_corners.md``
   * - S4
     - Link, any corner. A receiver that slices 16 good bits early and then errs before the deadline passes the
       wake-up and error rows, since errors are counted after the deadline only.
     - risk to function
     - ``link`` also counts errors from the first of the 16 good bits to the deadline
     - row early_errors at every corner
   * - S5
     - Bias, any corner. The V/R amplifier is a feedback amplifier whose stability was never shown.
     - risk to start-up and every bias current
     - its loop gain and phase margin are measured by Blackman's impedance formula at its sense node, checked
       once against a Tian probe in a copy of the block
     - row bias_stability, ``stab`` at every corner
   * - S6
     - ac, every corner. Zt rose 0.5 to 0.7 dB near 2.4 MHz, which the droop row cannot see because it only
       looks below the 50 MHz value.
     - hidden flatness
     - ``ac`` prints flatness_db, the largest departure either way from 1 to 50 MHz; the new coupling caps
       brought it to 0.2 to 0.5 dB
     - ``ac`` at every corner and ``make crossed``; reported in the datasheet
   * - D1
     - Review of the additions. Once the bias, offset loop, post-amplifier and injector are extracted, every
       bench that probes a device inside them (the bias current at xmcopycore, Gm2's correction current, the
       injector tail, each tail's Vdsat, the leakage list of ``pd``) stops, so the start-up, wake-up,
       function, self-test, power-down and headroom rows can't run.
     - blocks every transistor row
     - The nets that benches read are labelled in each layout, and ``benches/replicas.sp`` copies each device
       read, driven from those nets: ``xrep_gm2`` (xmg2a, correction current), ``xrep_fast_tail`` (xmtf),
       ``xrep_gm1_tail`` (xmt1) and ``xrep_gm2_tail`` (xmt3) of the offset loop; ``xrep_copycore``
       (xmcopycore, the core tail's bias current, which times the start-up) and ``xrep_bias_amp_tail``
       (xmtail) of the bias; ``xrep_cml1_tail`` to ``xrep_cml3_tail`` (xmt1 to xmt3) of the post-amplifier;
       ``xrep_inj_tail`` (xmtail) of the injector; ``xrep_core_tail`` (xm5) and ``xrep_follow_p``/``_n``
       (xm8p, xm8n) of the core. The stability bench injects its test currents at the labelled nets
       ``sense`` and ``tap`` of the bias.
     - ``tests/test_bench_replicas.py`` holds every replica's size and terminals equal to its block device's
       and fails on an unnamed replica; ``link``, ``startup``, ``pd``, ``power``, ``selftest``, ``offset`` and
       ``model`` run on the six extracted blocks at every corner
   * - D2
     - Dual channel, A receiving when B's enable rises. On shared bias lines B's core sink and Gm2 tail leave
       zero Vds and kick ncore and ploop by an estimated 20 to 30 mV, enough to move A's correction by 10 to
       20 uA.
     - bit errors on the other channel
     - a set of bias lines for each channel, each with its own reference diodes fed from the shared mirror
     - Pending: the second channel is not built (``signoff/pending``)
   * - D3
     - Dark input, every corner. The loop still sources 3.2 to 17.6 uA into pd with no light, because Gm1's
       output stops below the vint that turns Gm2's pd-side device off, so the signal-strength output reads
       light in the dark, and a row that tests only 10 to 100 uA never sees it.
     - misreads dark
     - rows over 0, 5, 10, 25, 50 and 100 uA with an error limit of 10% or 1 uA, whichever is larger, and the
       dark correction under 1 uA. A push-pull Gm1 met both but cost the residual offset row over mismatch,
       so it was taken out again (``doc/attempts/``)
     - ``rssi`` at every corner (rows rssi_error and dark_correction), each operating point checked for a
       settled loop. Pending: both rows out of reach (``signoff/pending``)
   * - D4
     - Settling of the reading. Judged against its value at the end of a run, it depends on the run's length,
       and the normal-mode loop needs several 1.3 us time constants to be final, ten times a link run.
     - misjudges the reading
     - the reference is the DC reading at the same 50.4 uA mean, taken from an operating point in the link
       deck before its transient, and the figure is the reading's mean over 440 to 520 ns of the link run
     - ``link`` at every corner (row rssi_settle). Pending: 12.2% at the fast corner, out of reach
       (``signoff/pending``)
   * - D5
     - Dual victim run. The victim's error count can pass with no bit compared, and settling A from
       power-down first costs about 900 ns of two channels.
     - hides errors, costs CI time
     - A starts settled from an operating point at its mean light, B wakes at 20 ns, the run ends at 320 ns,
       and a row counts A's bits compared from the rise of B's enable
     - Pending: the second channel is not built (``signoff/pending``)
   * - L1
     - Six blocks extracted, every corner. Magic extracts each gate finger as a device, 634 PSP instances
       against 183 in the schematics, with about 1,750 wiring capacitors. The power-down bench took 255 s
       against 57 s and a link run over 25 minutes at tt, which puts CI far past its 30 minutes.
     - blocks CI time
     - ``tools/merge_fingers.py`` merges parallel fingers with the same nets into one device with the kit's
       ng (164 instances), which signoff takes through its ``extracted`` key after LVS, and the transient decks
       use KLU (never ``noise``)
     - ``tests/test_merge_fingers.py``; LVS of the merged netlist in each configuration; the CI time in the
       README
   * - L2
     - Post-amplifier layout. The output NMOS had its body on vssd, which a single substrate can't give
       without shorting vssd to vssa.
     - blocks LVS
     - body on vssa, the substrate; the source stays on vssd
     - ``lvs`` of ``signoff/post_amp.toml`` and of the receiver
   * - L3
     - ``power``, any corner. The tails' headroom was read at one instant (300 ns), while the core tail and the
       follower sinks move with the data, so a dip between bits went unseen.
     - hides a tail in triode
     - each tail's smallest Vds - Vdsat over the slicing window, 200 to 300 ns, from saved vectors
     - ``power`` at every corner (row tail_headroom)
   * - L4
     - CI on a two-core machine. The receiver's configuration spent 186 to 215 CPU minutes on commit f03770b, and the
       signal-strength bench ran six fresh operating points in each of its 36 runs, some by source stepping, and
       could end at a point found only by ngspice's transient fallback.
     - CI past its 120 minutes on two cores, a wrong point that looks settled
     - the light is one continuation DC sweep, with the same figures to five digits at 12 s a run against 60 s,
       and ``tools/op_check.py`` fails a run whose log shows the transient fallback
     - ``.ci/run`` prints each configuration's CPU minutes and each bench's minutes; 100.7 CPU minutes in the
       CI run of commit 3a515d4; ``tests/test_op_check.py`` and ``tests/test_bench_minutes.py``
   * - L5
     - Crossings of the ranges. ``make crossed`` ran no power bench, so the tails' headroom at the crossings
       came from single runs by hand, and the cold crossing with low resistance was never run.
     - hides a tail near triode
     - ``make crossed`` runs the power bench at every crossing; the Gm2 tail keeps 11.0 mV at ss, 1.14 V,
       125 C and 9.4 mV at ss, 1.14 V, -40 C with low resistance, against 30 mV, so both stand in the
       pending list
     - ``make crossed`` on commit 749a473 (``doc/crossed_corners.md``). Pending: ``tail_headroom_crossing``
   * - L6
     - Offset-loop layout. The second stage's stack of sixteen rows and the two rows of its reference and copy
       left N+ diffusion up to 33 um from a substrate tie, against 20 um (LU.b). The kit's deck passed it, since
       it flags a diffusion only when no part of it is within 20 um of a tie.
     - latch-up
     - a substrate tie across the middle of the stack with Metal2 jumpers for the gate, and a tie at each side
       of every unit of the two rows
     - ``tools/tie_reach.py`` on every drawn block in ``make layout`` (``tests/test_tie_reach.py``); ``lvs``
       and ``drc`` of ``signoff/offset_loop.toml``
   * - E2
     - Two-stage integrator in fast mode. A Miller second stage at Gm1's 1 uA puts its right-half-plane zero at
       0.48 MHz, 82 degrees of lag at the 3.4 MHz fast crossover, and the fast Gm's current, up to 60 uA at the
       start of a weak burst, must flow out of the second stage.
     - blocks the weak burst and fast-mode stability
     - second stage at 35 to 60 uA with a 5.2 kohm nulling resistor in series with CINT; its bias stays fixed,
       since a bias that fades with the fast tail moves ``gm1_out`` and vint by up to 15 mV over the fade (design
       notes, "Two-stage Gm1 for the dark end")
     - ``stab`` at every corner (rows loop_stability and the offset_loop configuration's loop_stability, both
       modes); ``weak`` at every corner
   * - E3
     - Weak burst from the 56 uA preset. A 0 to 20 uA burst starts 46 uA off, and the fast window leaves 5.5 to
       12.3 uA against a 10 uA half-eye.
     - blocks the weak burst's wake-up
     - preset at a tap of the reference divider, about 25 uA at tt (15 and 36 uA at slow and fast); CINT at
       3.3 pF after the fast loop at 10 uA of light turned out near 90 ns; the slicer's latch widened for the
       weak burst's 0s at slow; the standard wake-up rechecked by the link bench (38.1 to 46.1 ns). The faster
       loop then cost the Gm2 tail's headroom at slow (21.9 mV against 30), which stands in the pending list
     - ``weak`` at every corner and over the link's five mismatch samples (weak_errors, weak_wakeup,
       weak_checked); ``link`` early_errors; the model's weak phase sweep in ``make model-records``
   * - E4
     - The plan asked for vint to follow vdda, which only a PMOS-input second stage gives, and that holds X 0.2
       to 0.65 V above the NMOS diode and brings back 3 to 6 uA of dark correction.
     - blocks dark_correction
     - NMOS second stage at the first-stage mirror's current density, vint and vref both referred to vssa
       through the second stage and the divider's filter
     - ``offset`` at every corner (row dark_correction, with its settled check); ``stab`` prints the loop
       gain in both modes
   * - E5
     - CI time. The clean clone of f03770b took 32.3 minutes and 186 CPU minutes in its spec stage; the weak
       run at eight samples and the dual runs would add about 100 CPU minutes.
     - CI past 120 minutes on two cores
     - one continuation sweep for the reading's light, the weak run ends at 360 ns with at least 100 bits
       checked, KLU in the transient decks
     - ``.ci/run`` prints the CPU minutes of every configuration and bench, recorded in the README
   * - V1
     - ``signoff/pending`` quoted the Gm2 tail's 16.5 mV from an older commit with 48 tail fingers, and the
       reading's mismatch figure of the schematic where CI printed the extracted one.
     - a pending list that no run supports
     - every pending row names the run and commit its figure comes from; ``make crossed`` runs ``power``
     - ``make crossed`` (``doc/crossed_corners.md``); the CI run named in the README
   * - V2
     - ``core`` held the core's input common mode with a behavioural source in place of the feedback network,
       an ideal element standing in for an analog block.
     - breaks the specification's rule on ideal elements
     - two kit resistors of RF's size from the outputs set the common mode; every printed headroom figure
       stayed the same to five digits and the hysteresis under 1e-6 mV at the three corners and both temperatures (scratch runs, schematic)
     - ``core`` at every corner (rows pair_headroom, core_latch)
   * - V3
     - ``pd`` and ``startup`` drove ``en`` and ``fast`` from ideal sources with no source impedance.
     - breaks the specification's rule on bench sources
     - both go through 100 ohm as in the other benches, with 100 ps edges where they move
     - ``pd`` and ``startup`` at every corner
   * - V4
     - ``power`` said that the fast Gm1 tail is off by 200 ns, while the model's fit has it fading over 349
       to 405 ns from the fall of fast; the new second stage's tail was not in the headroom minimum.
     - a wrong reason for leaving a tail out
     - the comment gives the fade, and the second stage's tail joins the minimum (hr_stage_mv)
     - ``power`` at every corner (row tail_headroom)
   * - V5
     - The design notes scaled the core pair's offset with its area, but the kit draws the length shift once per
       instance, and for the 0.13 um pair that term is the larger one.
     - a wrong remedy for the reading's spread
     - the analysis is corrected: a longer pair, not a wider one, would narrow it
     - design notes, "Signal-strength error over mismatch"
   * - P1
     - A power-down of 1 to 12 ns left the bias core off.
     - receiver dead
     - xmsetstart, 2/0.13 um from en, sets the start-up latch before the core is parked
     - ``restart`` at every corner, both supply and temperature ends

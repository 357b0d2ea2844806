Design review
=============

The findings of the review of the plan, and the cases of a second reading of it, each
with the fix that the circuit now carries and the bench or run that covers it. A
figure named here comes from ``signoff sim signoff/anntrim.toml BENCH --corner tt`` on
the schematic unless the line says otherwise.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - No.
     - Finding
     - Severity
     - Fix in the circuit
     - Covered by
   * - 1
     - Trim step above 0.48 mV: the pair's I/gm is about 43 mV, not n kT/q.
     - serious
     - Wells at the common source; Ru/R0 = 0.50 % from the simulated I/gm, so the
       step is about 0.41 mV at 27 C with the switches in place.
     - trim bench at its three corners: steps 0.400 to 0.431 mV at 27 C, 3.0 and
       3.6 V; range 10.04 mV at ss_cold, -40 C; no reversal.
   * - 2
     - Stage-2 share of offset, drift and noise undercounted.
     - serious
     - Gm2 8 uS with 20 pF; rppd degeneration of the pair, tails and mirror; mirror
       given area.
     - noise bench (noise_10k 16.9 nV/rtHz at tt); offset bench over mismatch
       samples; drift_trimmed waits for the model and is pending.
   * - 3
     - Output-stage gate floats in power-down.
     - serious
     - An HV NMOS holds the gate at vss in power-down; while clamped the gate sits on
       a replica diode.
     - supply bench (power-down after an enabled period); wake bench (wakes from a
       power-down that follows an enabled period).
   * - 4
     - Sequencer blind to the analog supply.
     - serious
     - ready_n from the bias (avdd above 2.7 V, dvdd above 0.95 V, bias running),
       shifted down to dvdd; set and reset trim shifters that hold with both inputs
       low; trims gated by the raw ready_n.
     - blk_level_down, blk_ready and blk_level_shifter benches; ramp bench
       (ramp_changes), figures under "Review of the supply-ramp changes".
   * - 5
     - Wake-up slews at the wrong rate from a clamp to vss.
     - serious
     - Clamp holds out at avdd/2 through a switched rppd divider with the output
       stage in replica.
     - wake bench, wakes with the input at 1.3 V and 1.7 V (6.36 to 7.47 us at tt
       in the CI run of commit 095afd2, with the servo clamp).
   * - 6
     - Gain lost at the top of the output range at ff_hot.
     - serious
     - Low-voltage cascode mirror whose bias keeps 0.1 V across the cascode device.
     - gain bench at mid-supply and plus and minus 0.5 V (94.6 dB worst at tt, 85 C).
   * - 7
     - Swing bench outside the input range.
     - minor
     - The swing bench is an inverting amplifier of gain -1 about 1.5 V.
     - swing bench (2.39 V peak to peak worst at tt, -40 C).
   * - 8
     - First-stage pole checked at typical only.
     - minor
     - The rule is a ratio: first-stage pole at least 2.5 times the UGB at every
       corner.
     - stability bench (phase margin 79.9 degrees worst at tt).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - With en high, a slow avdd ramp passes 2.7 V before it ends, and the trims were
       released during the ramp.
     - The sequencer counts clock edges from the synchronised en to the first edge
       after the synchronised ready. An age of AgeLimit (3) or more means a supply
       was still ramping, and the trims then wait 2048 cycles (about 2 ms) before
       release, longer than the slowest ramp, which is stated as 1 ms. A normal start
       releases the left ladder at the third edge after ready.
     - ramp bench, windows b (avdd up in 15 us with en high) and d (3 us after a
       1 us dropout), figures under "Review of the supply-ramp changes". The 1 ms
       ramp itself is simulated only with the RTL sequencer, outside CI (Slow supply
       ramps).
   * - 2
     - ready_n could read ready while avdd is absent, because the level_down node
       floats.
     - First an always-on weak HV NMOS pull-down on the node. It proved too weak at
       low dvdd and was replaced by a fail-safe path in which only the bias can
       assert ready (finding 1 of "Review of the supply-ramp changes").
     - blk_ready bench (row ready_failsafe) and blk_level_down bench.
   * - 3
     - The trim shifter had nothing to hold its low output low with both inputs low.
     - Weak cross-coupled HV NMOS make the shifter a static latch that the input
       pull-downs overpower; separate set and reset ports, matched by the sequencer.
     - blk_level_shifter bench, with a 1 us avdd dropout after a set; ramp bench
       windows f and g (avdd with dvdd absent). The dropout first brought the latch
       back in its old state; the imbalance capacitors grew from 14 fF to 96 fF.
   * - 4
     - A power-up with en tied high never reset the sequencer.
     - Every flop but the enable age is reset asynchronously while en is low or
       ready_n reads not ready, and set and reset are both low in reset, so the
       latches hold. The age counter only shortens or lengthens the wait.
     - ramp bench: dvdd up with en tied to dvdd in windows a and h; the logic
       bench's reset test, 32 power-ups from random flop states with en low and with
       en tied high: no unknown output, and no trim line high while ready_n reads
       not ready.
   * - 5
     - The clamp descriptions conflicted; the vss clamp misses the wake-up limit.
     - The clamp ties the output NMOS gate to a replica diode with the source on;
       the vss hold is for power-down only.
     - wake bench with the input at 1.3 V and at 1.7 V.

Review of the power gate
------------------------

The sequencer's leakage on dvdd broke the power-down limit at ff_hot, so its supply is
now switched off with en. Before it was built, the change was reviewed alone against the
specification and the plan: power-up with en tied high in both supply orders, en next to
a clock edge, en low with the clock running, ready_n early, late and dropping, the ramp
windows, the wake time and the power-down current. The review's own runs were one-off
ngspice decks on the schematic (a 13 us transient of the gate-level sequencer behind the
header at ff and 85 C, the same at ss and -40 C, and operating points of the header and
of single kit cells), not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix in the circuit
     - Covered by
   * - 1
     - A pull-down on the sequencer's clamp line, gated by run_n, fights the
       sequencer while en is high and ready_n reads not ready (the line sat at
       0.28 V, 173 uA in the driving cell).
     - major
     - No pull-down on the clamp line. The 24 trim lines keep theirs, which never
       fight, because the sequencer drives them low whenever run_n is high.
     - supply bench (enabled current); wake bench.
   * - 2
     - After an en low pulse shorter than the bias takes to report not ready, the
       sequencer's clamp (en and not released) stayed low while the always-on gate
       waited for ready_n, so the output ran unclamped while the bias restarted.
     - major
     - The RTL's clamp request is ``~released`` with no en term; the always-on
       o21ai gives clamp = en and (request or ready_n). bias_en, bias_en_n and
       clamp_n left the synthesised module.
     - wake bench, third wake: en low for 130 ns at 70 us.
   * - 3
     - The enable delay does not hold the flops in reset at a power-up with en tied
       high, because its node starts at vss.
     - minor
     - None needed: every flop but the enable age is reset by ready_n, so a random
       age can only lengthen the wait. The claim was dropped from the cell.
     - ramp bench, dvdd up with en tied to dvdd; the logic bench's reset test from
       random flop states with en tied high (the start only lags).
   * - 4
     - The power-down count: 8 always-on cells 23.5 nA, with the pull-downs 28.1 nA,
       header 1.8 nA, trim pins 2.4 nA, level_down 7.8 nA, analog part 31 nA, about
       72 nA in all at ff and 85 C against the 0.25 uA aim.
     - minor
     - The header was built as reviewed.
     - supply bench at every corner (figures below the table).
   * - 5
     - Header size. 200 um has 57 to 144 ohm on over the corners and 1.8 nA off;
       vvdd drooped at most 109 mV at a clock edge at ff and 85 C.
     - minor
     - 200 um, L 0.45u, with a rail wire-load estimate of 200 fF on vvdd.
     - supply and ramp benches at every corner.
   * - 6
     - The gate-level transient with the header stopped at ss and -40 C at 2.5 us in
       the review's own deck, as the ramp bench already does at ss_cold.
     - major
     - None in the circuit; the gate-level benches run at every corner before the
       change lands, and any stop is a recorded miss.
     - supply and ramp benches at ss_cold (figures below the table).
   * - 7
     - The enable delay's spread (112 ns at ff and 85 C, 165 ns at ss and -40 C)
       lies well between the vvdd ramp (at most 6 ns) and ready_n's fall (at least
       1 us); 30 to 50 ns is enough.
     - minor
     - About 47 ns (50 kohm rppd, 0.94 pF cap_cmim), a quarter of the reviewed
       capacitor.
     - wake bench (wake time unchanged).
   * - 8
     - No trim glitch and no floating level-shifter input: the highest trim line read
       2 uV in power-down and 3.7 mV through the vvdd ramp.
     - minor
     - Pull-down size and reason stated in the cell.
     - ramp bench.
   * - 9
     - The always-on cells sit outside the synthesised netlist and its timing.
     - minor
     - Said in the cell; the sequencer stays one single-supply netlist.
     - the stock flow run (flow bench), which times the synthesised netlist only.
   * - 10
     - No simpler route meets the aim: the 19 flops alone leak about 0.4 uA, the kit
       has no high-threshold or long-channel logic cells, an LV header leaks 5 nA and
       has 280 to 514 ohm on, and a footer would let the outputs float high.
     - minor
     - None.
     - none.

Figures after the change, from the tree run of ``signoff/anntrim.toml`` on 2026-12-25
(extracted input stage, the other blocks from their schematics). They predate the
supply-ramp changes below, which moved the wake time and gave the ramp row its figures.

- Power-down at 85 C: 0.073 uA at ff_hot, 0.032 uA at tt and 0.023 uA at ss_cold, against
  0.5 uA and the 0.25 uA aim.
- Enabled current at tt: 111.3 uA, of which 4.4 uA is the new avdd detector.
- Wake: 5.55 to 5.68 us at tt and 5.22 to 5.59 us at ff_hot, the clamp released in every
  window and on again 110 ns after the short en pulse ended.
- Ramp: the gate-level transient now stops before the count at every corner (finding 6
  came true at tt and ff_hot too). Seven attempts are recorded in Design failures, "The
  gate-level transients still stopped at some corners", and ramp_changes stays pending.
- Slow avdd ramps with the RTL sequencer: no switch change at tt and ss_cold
  (Slow supply ramps).
- The supply bench at ss_cold and -40 C, which no row needs, stopped at 3.0 us as the
  review predicted.

Review of the supply-ramp changes
---------------------------------

The supply-ramp row had no figure, and a deck of level_down alone showed ``ready_n``
reading ready on a dvdd ramp with avdd absent. The fixes change the ready path, the
power gate's always-on cells, the sequencer's reset and clock scheme and the clamp, so
the requirements and the changed plan went to a reviewer who had not worked on the
design, before the design work. Findings 1 to 4 were known when the review started and
are listed as its findings. The review's own runs were one-off ngspice decks on the
schematic at tt, ss_cold and ff_hot (level_down with the bias, the kit's flop on a dvdd
ramp, the power gate's cells, the clamp candidates), not kept. It also went through the
pull-up to sink ratio of the new ready path, the trim lines with dvdd absent (at most
0.42 V with the pull-downs unpowered), the detectors' window, short en pulses and the
power-down current, and found nothing there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ready_n reads ready while avdd is absent. level_down alone, avdd and
       ready_bias at 0 V, dvdd ramped to full in 3 us: ``ready_n`` at 0.00001 to
       0.16 V at 1.5 us (dvdd 0.54 to 0.66 V) at all three corners, from a charged
       and a discharged inner node. The ff_hot and ss_cold stops of the old ramp
       bench sat in this window.
     - serious
     - The ready path is fail-safe: ``sense`` is pulled up on dvdd and means not
       ready, and only an HV NMOS driven from the bias can pull it low (Level
       down).
     - blk_ready, row ready_failsafe at every corner; blk_level_down.
   * - 2
     - The ramp bench stops with "timestep too small" before its count at every
       corner (tt 34.3 us at the trim release, where all twelve shifters switched on
       one edge, ff_hot 1.3 us and ss_cold 2.17 us in the dvdd ramp).
     - serious
     - The ladders are released one edge apart, so at most six shifters switch on an
       edge. The bench runs the cases as short windows, each from a defined state,
       with the RTL sequencer in d_cosim where dvdd is steady and the gate-level
       sequencer only where dvdd ramps (Supply ramps).
     - ramp bench, row ramp_changes at every corner.
   * - 3
     - Sequencer hazards: ``clk & en`` cuts a runt clock pulse on an ``en`` edge
       while the clock is high; ``en`` and ``ready_n`` release the resets with no
       synchroniser; the trim lines are combinational and can glitch onto a set
       input.
     - major
     - Kit clock gates (sg13g2_lgcp_1) on the idle banks, two-flop reset
       synchronisers with asynchronous assertion and release at an edge, and
       registered lines and clamp request (Sequencer).
     - logic bench: en at every nanosecond of the clock period, and every line
       change away from 0 timed to a rising edge; flow rows.
   * - 4
     - The output while clamped: ``out`` rose from 1.65 V to about 2.2 V for 0.3 us
       after en and was then held at 1.35 V, not at avdd/2, until the release.
     - major
     - The clamp level is avdd/2, defined in the datasheet, and a servo holds
       ``out`` there (Output stage).
     - wake bench, row clamp_excursion at every corner.
   * - 5
     - The fail-safe ready path without a capacitor still reads ready on a rising
       dvdd. On 3 us ramps ``sense`` lagged dvdd by 0.73, 0.77 and 0.67 V at tt,
       ss_cold and ff_hot, while the kit's flop already captures from 0.35, 0.50
       and 0.20 V of dvdd.
     - serious
     - 54 fF of cap_cmim from dvdd to ``sense``, which the sink clears in well under
       the bias's start-up.
     - blk_ready, discharged copy; ready delay in blk_level_down.
   * - 6
     - A rule that counts every switch change would count the loss of power
       itself: with avdd falling or absent the switches' gates fall with it.
     - major
     - A change counts only where the later sample has avdd at 1.0 V or more, so a
       latch that powers up wrong counts and the loss of avdd does not.
     - ramp bench, its tests (tests/test_ramp.py) and windows c, f and l.
   * - 7
     - The enable age let the trims release during a dvdd ramp with ``en`` tied to
       dvdd: on a 15 us ramp at ff_hot the age at ready was about 6 against an
       AgeLimit of 7, so the ladders were driven at 13 to 14 us while dvdd still
       ramped.
     - major
     - The age counts from the synchronised ``en`` and saturates at AgeLimit 3, so
       a ramp either starts late or releases after it has ended (Sequencer, Enable
       age).
     - logic bench; ramp windows a and h (en tied, dvdd up in 3 and 15 us). The
       ramp times between 6.5 and 7.0 us at ff_hot are not closed by simulation.
   * - 8
     - The clamp candidates of the plan miss 0.1 V: a static error of -0.12 V, and
       stage 2 can push plus or minus 8 uA into the output node at 5.2 mV/uA, which
       gives +0.15 and -0.40 V.
     - major
     - A servo on a 40 uA tail, five times what stage 2 can push, drives the output
       device's gate to hold ``out`` at a mid-supply tap.
     - wake bench, row clamp_excursion. Missed at every corner after four recorded
       attempts (pending). The best attempt met tt and ss_cold, but left the
       released servo floating, and the running amplifier then had no operating
       point at ss and -40 C.
   * - 9
     - Disconnecting stage 2 while clamped winds up the Miller capacitor, so the
       release would kick ``out``.
     - major
     - Stage 2 stays connected, and the servo keeps the Miller capacitor at the
       working gate level through the clamp.
     - blk_output_stage release step; wake_time.
   * - 10
     - The CPU cost: the gate-level sequencer on its switched rail takes about 17.7
       CPU s a simulated microsecond, so one long whole-circuit ramp transient cannot
       fit in CI.
     - major
     - Short windows, the RTL in d_cosim where dvdd is steady, clock gates on the
       idle banks of the sequencer, and up to four runs at once.
     - ramp bench time in the CI run.
   * - 11
     - A window that starts in the middle of operation has no defined sequencer
       state.
     - minor
     - Every run starts from power-up, or from an operating point with the trim
       latches set by ``.ic`` while the sequencer is unpowered, and each run checks
       its lines and switches at its start.
     - ramp bench start checks, which fail the bench when a start is wrong.

Figures after the changes, from the clean-clone CI run of commit 095afd2 (``.ci/run``,
03:46 to 04:11 UTC on 2026-12-26, extracted input stage, the other blocks from their
schematics):

- ready_failsafe: 0 us at tt, ss_cold and ff_hot. With the kit flop's full swing as the
  logic level, the ready bench also gave 0 at the five crossings (Level down).
- ramp_changes: 0 in all 13 windows at tt and at ff_hot, once the output stage's switches
  were driven from one local gate (design failure "The servo output stage left the latched
  ramp runs without an operating point"). No figure at ss_cold, where run h stopped at
  11.51 us; every gate-level transient tried at ss and -40 C stops at a clock, en or ready
  event (design failure "Gate-level transients at ss and -40 C stop at events whatever
  the setting"). The row stays in ``signoff/pending`` (Supply ramps).
- clamp_excursion: 0.139 V at tt, 0.131 V at ss_cold and 0.152 V at ff_hot, pending after
  four recorded attempts; the single servo gate moved it from 0.128, 0.119 and 0.140 V.
- logic bench: 0 failures in 270,415 checks with en at 1000 phases and 26,220 line rises
  timed, and 0 in 316,592 checks of the reset test. Flow: 0 violations, setup slack
  797.76 ns, hold slack 0.116 ns.
- wake_time 6.36 to 7.57 us, supply_enabled 109.0 uA at tt, supply_powerdown 0.074 uA at
  ff_hot and 85 C. The CI run took 25.5 minutes on 8 cores.

The power gate's ``run`` read high for 10 ns at ff_hot on the first ready bench, after the
review. It is in Design failures, "The power gate's run read high for 10 ns on a fast
dvdd rise", with its fix.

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
     - blk_level_down and blk_level_shifter benches; ramp bench (ramp_changes): 0
       changes in all eleven windows at tt and ff_hot. At ss_cold its transient
       stops before the end (pending).
   * - 5
     - Wake-up slews at the wrong rate from a clamp to vss.
     - serious
     - Clamp holds out at avdd/2 through a switched rppd divider with the output
       stage in replica.
     - wake bench, two wakes with the input at 1.3 V and 1.7 V (5.66 and 5.53 us at
       tt).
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
     - The sequencer counts the cycles from en to the first synchronised ready. A
       ready later than 7 cycles means a supply was still ramping, and the trims then
       wait 2048 cycles (about 2 ms) before release, longer than the slowest ramp,
       which is stated as 1 ms. A normal start keeps the two-cycle release.
     - ramp bench, windows b (avdd up in 15 us with en high) and d (3 us after a
       1 us dropout), 0 changes at tt and ff_hot. The 1 ms ramp itself is not simulated: the gate-level
       circuit runs at about 14 CPU seconds a microsecond.
   * - 2
     - ready_n could read ready while avdd is absent, because the level_down node
       floats.
     - An always-on weak HV NMOS pull-down on the node, which the bias-gated pull-up
       overcomes once the bias runs.
     - blk_level_down bench (node started charged to dvdd with avdd absent); the
       ramp bench starts the node charged before window b (0 changes at tt and
       ff_hot).
   * - 3
     - The trim shifter had nothing to hold its low output low with both inputs low.
     - Weak cross-coupled HV NMOS make the shifter a static latch that the input
       pull-downs overpower; separate set and reset ports, matched by the sequencer.
     - blk_level_shifter bench, with a 1 us avdd dropout after a set; ramp bench
       windows f and g (avdd with dvdd absent), 0 changes at tt and ff_hot. The
       dropout first brought the latch back in its old state; the imbalance
       capacitors grew from 14 fF to 96 fF.
   * - 4
     - A power-up with en tied high never reset the sequencer.
     - Every flop but the enable age is reset asynchronously while en is low or
       ready_n reads not ready, and set and reset are both low in reset, so the
       latches hold. The age counter only shortens or lengthens the wait.
     - ramp bench: dvdd up with en tied to dvdd at its start and in window h (0
       changes at tt and ff_hot). A test from
       random flop states needs the logic bench, which is not built; it is on the
       pending list.
   * - 5
     - The clamp descriptions conflicted; the vss clamp misses the wake-up limit.
     - The clamp ties the output NMOS gate to a replica diode with the source on;
       the vss hold is for power-down only.
     - wake bench with the input at 1.3 V and at 1.7 V.

Anntrim datasheet
=================

Anntrim is a precision preamplifier IP on IHP SG13G2 for the bridge-sensor readout of
duty-cycled sensor chips. Its input offset is trimmed at wafer test to within 0.3 mV, and it is
usable 10 us after enable. It carries the offset trim of the Zener-zap precision op amp to
this process.

The input stage is a weak-inversion sg13_hv PMOS pair loaded by rppd resistors. A ladder of
binary-weighted rppd segments at the foot of each load corrects the load ratio, and each
segment is shorted by an sg13_hv NMOS switch whose gate a level shifter drives to the analog
rail. A second stage (degenerated PMOS pair, low-voltage cascode mirror, 20 pF Miller
capacitor on cap_cmim) and a class-A output stage with its clamp follow. A sequencer on the
logic supply enables the constant-gm bias, drives the trim latches once the bias reports good
supplies, and then releases the output clamp. Its supply is switched off with ``en`` by a
thick-oxide PMOS header.

Pins
----

==================== ============== ========= =====================================================
Pin                  Domain         Direction Function
==================== ============== ========= =====================================================
avdd                 3.0 to 3.6 V   supply    analog supply
dvdd                 1.08 to 1.32 V supply    logic supply
vss                  0 V            supply    common ground of both supplies
inp, inn             avdd           input     sensor input, common mode 1.3 to 1.7 V
out                  avdd           output    drives 10 pF in parallel with 20 kohm to mid-supply
en                   dvdd           input     asynchronous enable, high to operate
clk                  dvdd           input     1 MHz clock for the sequencer
trim_sign            dvdd           input     sign of the trim code, high for a negative code
trim[4:0]            dvdd           input     magnitude of the trim code
==================== ============== ========= =====================================================

The trim word is static. A later revision takes it from a one-time-programmable store.

Operating conditions
--------------------

========================== =========================================================
Condition                  Range
========================== =========================================================
Analog supply avdd         3.0 to 3.6 V
Logic supply dvdd          1.08 to 1.32 V
Temperature                -40 to 85 C
Input common mode          1.3 to 1.7 V
Load                       10 pF in parallel with 20 kohm, returned to avdd/2
Output swing               at least 1 V peak to peak about mid-supply
Clock                      1 MHz
========================== =========================================================

Operation
---------

With ``en`` low every block is off, the output is high-impedance and the load holds it at
mid-supply. The sequencer's supply is off, and always-on cells hold the clamp and every trim
line off.

A rising ``en`` enables the bias and the output clamp at once. The clamp holds ``out`` at
avdd/2, the level that the load returns to, so it carries no load current and a wake starts
where power-down left the output. A servo drives the output NMOS gate so that ``out``
follows a mid-supply tap, and a switched rppd divider holds ``out`` until the servo runs.
Once the bias reports good supplies, the sequencer decodes the trim pins and drives the
level shifters of both ladders. It then counts two clock cycles and releases the clamp,
about 6 us after ``en``. If the bias reports bad supplies while ``en`` is high, the clamp
engages again and the trims keep their state.

The table gives the largest distance of ``out`` from avdd/2 between ``en`` and the release
(row clamp_excursion, at most 0.1 V) and the time to within 0.5 mV of the final value, over
the wakes of the wake bench: the first after power-up and one after 10 us of power-down with
the input at 1.3 V, one at 1.7 V, and one after a 130 ns drop of ``en`` at 1.7 V. The figures
come from ``signoff sim signoff/anntrim.toml wake --corner CORNER --out /tmp/me/w/wake_CORNER``
(extracted core, the other blocks schematic, RTL sequencer in d_cosim).

========= ========================= ======================
Corner    Clamp excursion (V)       Enable to 0.5 mV (us)
========= ========================= ======================
tt        0.098 to 0.128            6.41 to 7.46
ss_cold   0.096 to 0.119            7.45 to 7.57
ff_hot    0.134 to 0.140            6.67 to 7.32
========= ========================= ======================

The clamp excursion row is missed at every corner and stands in ``signoff/pending``. The
servo's tail and output are held at vss while the amplifier runs, so that its operating
point is defined, and each wake starts with the servo discharged.

A code c from -31 to +31 leaves 31 - c units in the left ladder and 31 + c in the right one.
The input offset rises with the code by about 0.43 mV a step at 27 C. The production trim
procedure (``anntrim/trim.py``) measures the offset at code 0 and at code 16, takes the slope,
applies the code nearest to zero offset and keeps the best of it and its two neighbours. It
refuses a part that the range cannot trim and a garbled reading.

Changes from the Zener-zap original
-----------------------------------

The trim is that of G. Erdi, "A Precision Trim Technique for Monolithic Analog Circuits",
section "Offset Voltage Adjustment": a resistor-loaded input pair whose load ratio is set at
wafer test by binary-weighted segments, each step being kT/q times the segment's share of the
load. Two parts of it do not carry over to SG13G2.

- Switches in place of Zener diodes. The process has no Zener short, so each rppd segment is
  shorted by an sg13_hv NMOS switch. A low on-resistance needs the full analog rail on the
  gate, so level shifters take the sequencer's set and reset up to avdd. Every switch width
  runs inversely with its segment, so the on-resistance scales each step by the same fraction
  and does not bend the code. The short is no longer permanent. The code is loaded from the
  pins at each enable and held by the level shifters. That brings in the sequencer, a defined
  power-up state for every level shifter, and the requirement that no segment changes state
  while either supply ramps.
- A weak-inversion PMOS pair in place of the bipolar pair. The step becomes n kT/q times the
  segment's share (I/gm is about 43 mV at 27 C). Each code moves one unit of 0.5 % of the load
  from one side to the other, which gives 0.43 mV. In the bipolar pair the load mismatch and
  the saturation-current mismatch both give an offset proportional to absolute temperature,
  so a trim made at one temperature holds at the others. Here the correction is still PTAT,
  as the steps at -40, 27 and 85 C show below, but the threshold mismatch of the pair that it
  cancels is not. The trimmed offset therefore drifts, by about the cancelled threshold offset
  over the trim temperature in kelvin. A threshold offset of 0.9 mV trimmed at 300 K would
  drift by 3 uV/C. Over 1000 model seeds the worst drift after a trim at 27 C is 5.69 uV/C
  from -40 to 85 C (row drift_trimmed, CI run), on a seed with 1.6 mV untrimmed offset, and
  1.4 uV/C on the mean seed (``doc/notes/model.rst``).

The original trims about 1 mV of either sign to within 60 uV in steps of 120 uV (section
"Precision Operational Amplifier" of the same paper). MOS mismatch is larger, so Anntrim has
six segments a side, a range of at least 9 mV each way and a trimmed limit of 0.3 mV.

Characteristics
---------------

Every figure comes from the clean-clone CI run of commit 095afd2 (``.ci/run``, 03:46 to
04:11 UTC on 2026-12-26), whose results are in ``build/signoff/anntrim/spec/values.csv`` and
``table.md`` of that clone, and from the bench logs under the same folder for the ramp
counts. The run ended SIGNOFF OPEN for the whole circuit, with ramp_changes and clamp_excursion
open, and SIGNOFF PASS for the drawn core alone.

The input stage in these runs is the drawn core's extracted netlist (Magic), and the other
blocks are their schematics, with junction areas and estimated wire loads. signoff's own table
says "schematic" for every row because the configuration is of kind models. The Netlist column
below gives what was simulated.

The corners are tt (3.3 V, 27 C, dvdd 1.2 V), ss_cold (ss devices, wcs passives, 3.0 V,
-40 C, dvdd 1.08 V) and ff_hot (ff devices, bcs passives, 3.6 V, 85 C, dvdd 1.32 V). Where a
row names temperatures or supplies, they replace the corner's own, and the corner columns give
one figure for each, in the order of the Conditions column. The margin is that of the worst
figure to the nearer bound.

.. list-table::
   :header-rows: 1
   :widths: 14 11 15 14 14 14 12 8 10

   * - Row
     - Limit
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Run
     - Netlist
   * - offset_trimmed (mV)
     - -0.3 to 0.3
     - after the production trim, 30 mismatch samples
     - -0.181 to +0.198
     - tt only
     - tt only
     - 0.102 mV
     - CI
     - extracted core
   * - offset_untrimmed (mV), reported
     - none
     - code 0, the same samples
     - -0.554 to +0.725
     - tt only
     - tt only
     - no limit
     - CI
     - extracted core
   * - trim_step (mV)
     - 0.32 to 0.48
     - every step, 27 C, 3.0 / 3.6 V
     - 0.404 to 0.422 / 0.409 to 0.425
     - 0.400 to 0.418 / 0.406 to 0.422
     - 0.408 to 0.427 / 0.414 to 0.431
     - 0.049 mV (ff_hot, 3.6 V)
     - CI
     - extracted core
   * - trim_monotonic (steps)
     - 0
     - -40 / 27 / 85 C
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - none reversed
     - CI
     - extracted core
   * - trim_range (mV)
     - at least 9
     - smaller of the two halves, -40 / 27 / 85 C
     - 10.19 / 12.95 / 15.43
     - 10.04 / 12.78 / 15.24
     - 10.40 / 13.17 / 15.67
     - 1.04 mV (ss_cold, -40 C)
     - CI
     - extracted core
   * - dc_gain (dB)
     - at least 74
     - worst of three output levels, -40 / 85 C
     - 99.3 / 94.1
     - 96.3 / 94.5
     - 101.7 / 90.1
     - 16.1 dB (ff_hot, 85 C)
     - CI
     - extracted core
   * - phase_margin (deg)
     - at least 55
     - follower with the stated load, -40 / 85 C
     - 79.9 / 80.3
     - 80.4 / 80.9
     - 78.6 / 79.1
     - 23.6 deg (ff_hot, -40 C)
     - CI
     - extracted core
   * - output_swing (V)
     - at least 1.0
     - -40 / 85 C
     - 2.37 / 2.61
     - 2.13 / 2.36
     - 2.64 / 2.86
     - 1.13 V (ss_cold, -40 C)
     - CI
     - extracted core
   * - noise_10k (nV/rtHz), stretch
     - at most 25
     - input-referred, from .noise
     - 16.85
     - 15.11
     - 17.79
     - 7.2 nV/rtHz (ff_hot)
     - CI
     - extracted core
   * - wake_time (us)
     - at most 10
     - worst of the three wakes
     - 7.47
     - 7.57
     - 7.32
     - 2.43 us (ss_cold)
     - CI
     - extracted core
   * - bias_startup (us)
     - at most 10
     - from en / after a slow avdd ramp
     - 1.38 / 0
     - 1.59 / 0
     - 1.17 / 0
     - 8.41 us (ss_cold)
     - CI
     - schematic (bias alone)
   * - supply_enabled (uA)
     - at most 220
     - both supplies
     - 109.0
     - tt only
     - tt only
     - 111.0 uA
     - CI
     - extracted core
   * - supply_powerdown (uA)
     - at most 0.5
     - both supplies, 85 C
     - 0.035
     - 0.026
     - 0.074
     - 0.426 uA (ff_hot)
     - CI
     - extracted core
   * - ramp_changes (switches)
     - 0
     - both supply orders, up and down, en low and high
     - 0
     - no figure
     - 0
     - not met (pending)
     - CI
     - extracted core
   * - function_typical (mV)
     - -0.3 to 0.3
     - residual after the trim, +6 / -6 mV injected
     - +0.157 / +0.198
     - tt only
     - tt only
     - 0.102 mV
     - CI
     - extracted core
   * - model_agreement (uV)
     - -60 to 60
     - model against the transistors at each of the 63 codes
     - -8.0 to +9.9
     - tt only
     - tt only
     - 50.1 uV
     - CI
     - model against extracted core
   * - drift_trimmed (uV/C), stretch
     - at most 15
     - worst of 1000 seeds, -40 to 85 C, after a trim at 27 C
     - 5.69
     - tt only
     - tt only
     - 9.3 uV/C
     - CI
     - model
   * - logic_bench (checks)
     - 0
     - self-checking sequencer bench and reset test, 586,007 checks
     - 0
     - no corner
     - no corner
     - none failed
     - CI
     - RTL
   * - logic_reset (outputs)
     - 0
     - unknown outputs, 32 power-ups from random flop states
     - 0
     - no corner
     - no corner
     - none unknown
     - CI
     - RTL
   * - flow_violations
     - 0
     - stock OpenROAD flow and its KLayout deck
     - 0
     - no corner
     - no corner
     - none
     - CI
     - routed sequencer
   * - flow_setup_slack (ns)
     - at least 0
     - slow / fast Liberty corners, 5 % derate
     - 797.76 (one figure for both corners)
     - no corner
     - no corner
     - 796.74 ns (slow)
     - CI
     - routed sequencer
   * - flow_hold_slack (ns)
     - at least 0
     - slow / fast Liberty corners, 5 % derate
     - 0.116 (one figure for both corners)
     - no corner
     - no corner
     - 0.116 ns
     - CI
     - routed sequencer

Notes on the table:

- ramp_changes counts 0 in all 13 windows at tt and at ff_hot (the ramp bench's logs). It
  has no figure at ss_cold, where gate-level run h stops with "timestep too small" at
  11.51 us, so signoff reports the row not measured. It stands in ``signoff/pending``
  (``doc/ramps.rst``).
- clamp_excursion (a project row) is missed at every corner: 0.139 V at tt, 0.131 V at
  ss_cold and 0.152 V at ff_hot, the worst of four wakes each. ready_failsafe (a project
  row) is met with 0 us at every corner.
- The enabled current at ff_hot and 85 C is 147.9 uA, where no limit applies.
- The core alone (``signoff/core.toml``) passed in the same run: no DRC violation, 164 devices
  and 19 ports matched in LVS, 732.5 fF of extracted wiring on 8360 um2, and steps of 0.400 to
  0.431 mV between adjacent codes at 27 C over the three corners.

Curves
------

The curves come from ``make plots``, which runs the decks of ``benches/plots/`` through
``benches/plots.toml`` (outside CI) into ``build/plots/NAME`` and draws them with ``python3 -m
anntrim.plots``. They are all at tt, and every transistor-level curve has the extracted core
with the other blocks as schematics.

Offset against code at -40, 27 and 85 C, 3.3 V (run ``build/plots/offset``, bench
plot_offset, tt with ``--at temp=-40,27,85``). The mean step scales with absolute temperature,
0.329, 0.418 and 0.498 mV.

.. image:: plots/offset_code.png
   :width: 600

Loop gain and phase of the unity-gain follower with 10 pF and 20 kohm, 27 C (run
``build/plots/loop``, bench plot_loop, tt). The loop is broken at ``inn`` as in the stability
bench.

.. image:: plots/loop.png
   :width: 600

Wake-up from power-down after an enabled period, ``en`` 50 ns after a clock edge, input at
1.3 V, with the RTL sequencer in d_cosim (run ``build/plots/wake``, bench plot_wake, tt). The
clamp trace is the level-shifted clamp on the avdd side. The servo holds ``out`` between
1.61 and 1.72 V (avdd/2 is 1.65 V) until the release about 6.0 us after ``en``; in the last
4 ns before the clamp reads released, ``out`` dips to 1.51 V, which is this wake's clamp
excursion of 0.139 V. The output is within 0.5 mV of its final value at 7.47 us. The curve
was drawn on commit 095afd2, with the servo clamp, its single switch gate and the
single-threshold d_cosim bridges.

.. image:: plots/wake.png
   :width: 600

Input-referred noise with the share of each group of devices, code 0, 50 ohm source (run
``build/plots/noise``, bench plot_noise, tt). The shares at 10 kHz are in the noise note
(``doc/notes/noise.rst``).

.. image:: plots/noise.png
   :width: 600

Predicted trim yield over 1000 mismatch seeds, with the untrimmed offset, the offset after the
production trim and the drift after trim of each seed (bench model, tt, Verilog-A model, drawn
from ``seeds.csv`` of the CI run above). Every seed trims to within 0.3 mV (-0.212 to +0.220
mV). The model's untrimmed spread (sigma 0.51 mV, -1.62 to +1.30 mV) is wider than that of
the transistors, whose 30 samples of the offset row in the same CI run span -0.554 to +0.725
mV (1.28 mV; 30 draws at a sigma of 0.51 mV span 2.1 mV on average), because the model's
stage-2 mismatch is an estimate from the kit's figures that errs high.

.. image:: plots/trim_yield.png
   :width: 600

Layout
------

The drawn input stage measures 71.1 by 117.5 um. The pair is on the left in its own NWell with
the tail mirror above it, and the two load ladders with their switch rows are on the right.
The picture is drawn from ``build/layout/input_stage.gds`` by ``python3 -m anntrim.plots``.

.. image:: plots/input_stage_layout.png
   :width: 300

Not yet run
-----------

- The curves were run at tt only, and ``make plots`` is not part of CI.
- The model bench runs at tt only, as its rows ask, and was not compared with the
  transistors at the other corners.
- ramp_changes has no figure at ss_cold, as noted above.

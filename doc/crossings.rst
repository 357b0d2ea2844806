Crossings
=========

The locked corners pair slow transistors with high-resistance passives (ss_cold) and
fast transistors with low-resistance passives (ff_hot). In both pairings the passives
partly undo the process. The bias current is UT ln 8 / R, so wcs passives take current
away from slow devices and bcs passives add current to fast ones. The crossings below
put passives against transistors so that the two add, and move the supply and
temperature to the ends that hurt the figures at stake. They are run outside CI.

Corners
-------

The crossings are the [[corner]] entries of ``benches/crossings.toml``, which includes
``signoff/anntrim.toml`` and adds nothing else. dvdd follows the analog supply to its
own end.

=========== ======= ======== ====== ======= ======= ==============================================
Crossing    Devices Passives Temp   avdd    dvdd    Chosen for
=========== ======= ======== ====== ======= ======= ==============================================
ff_hot_low  ff      bcs      85 C   3.0 V   1.08 V  fast and hot at the low supply: headroom of the
                                                    cascode and the output stage, leakage
ss_bcs_cold ss      bcs      -40 C  3.0 V   1.08 V  slow devices at the highest bias current:
                                                    headroom of the tail and mirrors, the dvdd
                                                    detector, the level-shifter trip level
ss_bcs_hot  ss      bcs      85 C   3.0 V   1.08 V  the avdd detector, whose threshold rises with
                                                    temperature, with process and with current
ff_wcs_hot  ff      wcs      85 C   3.6 V   1.32 V  fast devices at the lowest bias current: gain
                                                    and output resistance, leakage at 3.6 V
ff_wcs_cold ff      wcs      -40 C  3.0 V   1.08 V  the lowest avdd and dvdd detector thresholds,
                                                    the trim range at -40 C with the least current
=========== ======= ======== ====== ======= ======= ==============================================

Both temperature ends are run for ss_bcs and ff_wcs because the detectors move in
opposite directions with temperature, and the direction that hurts is not the same
for the two thresholds.

Runs
----

``make crossings`` runs ``python -m anntrim.crossings crossings``, which calls
``signoff sim -j 1 --out BUILD/BENCH/CROSSING benches/crossings.toml BENCH --corner CROSSING``
for every block bench and every short row bench at each crossing, two at a time. ``--core``
runs only the benches that contain the input stage (trim, gain, stability, swing, noise and
blk_input_stage), and ``--bench`` picks single benches. The script collects the figures and
the row verdicts into ``summary.csv``, with the start time of each run, the digest of
``build/layout/input_stage.gds`` before and after it, and a digest of the bias and input
stage subcircuits read back from the run's own netlist.

Note that a row's ``at`` replaces the crossing's temperature (and, for trim_step, its
supply). The gain, stability, swing and trim rows therefore run at the row's own
temperatures with the crossing's devices, passives and supply, and ss_bcs_cold and
ss_bcs_hot give the same figures for them. noise_10k, bias_startup and wake_time run at
the crossing itself.

Runs on the current design
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run below that contains the input stage simulated the extracted one
(``input_stage, extracted by Magic``, subcircuit digest dae3309a796a), with the layout
digest fb42eb2f24f4 before and after it. Every run that contains the bias cell
simulated the committed one, with the PNP avdd detector and its hysteresis switch above
the sink (digest 220bd7fec79b), except the wake runs named below. The digests are read
back from each run's own netlist. The runs were made one bench at a time on each core,
by

- ``python -m anntrim.crossings crossings --build /tmp/xm/crossings --cores 1`` with
  ``--bench`` for blk_bias, blk_level_down, startup, stability, blk_level_shifter,
  blk_stage2 and blk_output_stage, started at 08:51 UTC on 2026-12-25,
- the same with ``--build /tmp/xm/rows1`` for trim and gain, started at 09:04 UTC,
- the same with ``--build /tmp/xm/rows2`` for swing and noise, started at 08:58 UTC,
- ``signoff sim -j 1 --out /tmp/xm/blkx benches/crossings.toml blk_input_stage`` at
  ss_bcs_cold, ff_wcs_hot and ff_hot_low, with the block bench that reads its currents
  from ammeters, started at 09:12 UTC.

- ``signoff sim benches/crossings.toml blk_level_down --corner CROSSING --out
  /tmp/me/x/blk_level_down_CROSSING``, three at a time, for the fail-safe level_down,
  started at 22:12 UTC on 2026-12-25, and the same for blk_ready with ``--out
  /tmp/me/y/CROSSING``, started at 22:22 UTC.

Each run folder is ``BUILD/BENCH/CROSSING``. The wake rows come from
``signoff sim -j 5 --out /tmp/me/xwake benches/crossings.toml wake`` at the five
crossings, run on commit 591467b (committed cells, KLU solver) and started at 12:20 UTC on
2026-12-25. Each run took about 3 minutes, and the clamp was released in every window.
Earlier runs with the sparse solver took up to 27.5 minutes at ss_bcs_cold and gave the
same figures to 0.01 us on the bias cell before its hysteresis switch was moved.

The ready bench (row ready_failsafe) gave 0 us at every crossing: at ss_bcs_hot with the
full-swing logic level of the committed bench (0.317 V), and at the other four with the
earlier measure, which took the first crossing of half dvdd by the flop and can only
read a lower level (Design failures, "The logic level took a drift of the flop for a
toggle"). The wake and blk_output_stage rows come from commit ee3f628 (output-stage
subcircuit digest 18587d6844aa): the single servo gate together with two parking
switches, which were taken out after these runs (design failures, "Two parking switches
broke an offset operating point"). They were run one at a time by
``signoff sim -j 1 --out /tmp/me/xw2/BENCH_CROSSING benches/crossings.toml BENCH --corner
CROSSING``, started at 02:44 UTC on 2026-12-26 and done at 02:59; each wake run took about
3 minutes. The other rows were run before that change, which only moves switches that are
open while the amplifier runs. ``clamp_exc.`` is the project row clamp_excursion, which is
pending (Supply ramps). The offset, chip, supply and ramp benches were not run at the crossings. The offset
bench is a 30-seed mismatch run of the whole amplifier, the chip bench a trim search
of nine transients a corner, and the supply and ramp benches simulate the gate-level
sequencer at about 14 CPU seconds a microsecond (the ramp sequence alone is 94 us).

Rows
----

Worst value over the runs of each crossing. "Where" names the row's own temperature or
supply where it replaces the crossing's. The Netlist column says "extracted" for the
runs that contain the extracted input stage and "schematic" for the startup bench,
which contains two copies of the bias cell and no input stage.

========= =========== ============== ======================= =============== ================ ============ ======================
Bench     Crossing    Row            Limit                   Worst           Where            Result       Netlist
========= =========== ============== ======================= =============== ================ ============ ======================
trim      ff_hot_low  trim_step      0.32 to 0.48 mV         0.431 mV        27 C, 3.6 V      met          extracted
trim      ss_bcs_cold trim_step      0.32 to 0.48 mV         0.439 mV        27 C, 3.6 V      met          extracted
trim      ss_bcs_hot  trim_step      0.32 to 0.48 mV         0.439 mV        27 C, 3.6 V      met          extracted
trim      ff_wcs_hot  trim_step      0.32 to 0.48 mV         0.415 mV        27 C, 3.6 V      met          extracted
trim      ff_wcs_cold trim_step      0.32 to 0.48 mV         0.415 mV        27 C, 3.6 V      met          extracted
trim      ff_hot_low  trim_monotonic at most 0 steps         0               every temp       met          extracted
trim      ss_bcs_cold trim_monotonic at most 0 steps         0               every temp       met          extracted
trim      ss_bcs_hot  trim_monotonic at most 0 steps         0               every temp       met          extracted
trim      ff_wcs_hot  trim_monotonic at most 0 steps         0               every temp       met          extracted
trim      ff_wcs_cold trim_monotonic at most 0 steps         0               every temp       met          extracted
trim      ff_hot_low  trim_range     at least 9 mV           10.30 mV        -40 C            met          extracted
trim      ss_bcs_cold trim_range     at least 9 mV           10.49 mV        -40 C            met          extracted
trim      ss_bcs_hot  trim_range     at least 9 mV           10.49 mV        -40 C            met          extracted
trim      ff_wcs_hot  trim_range     at least 9 mV           9.94 mV         -40 C            met          extracted
trim      ff_wcs_cold trim_range     at least 9 mV           9.86 mV         -40 C            met          extracted
gain      ff_hot_low  dc_gain        at least 74 dB          91.1 dB         85 C             met          extracted
gain      ss_bcs_cold dc_gain        at least 74 dB          95.9 dB         85 C             met          extracted
gain      ss_bcs_hot  dc_gain        at least 74 dB          95.9 dB         85 C             met          extracted
gain      ff_wcs_hot  dc_gain        at least 74 dB          89.9 dB         85 C             met          extracted
gain      ff_wcs_cold dc_gain        at least 74 dB          90.2 dB         85 C             met          extracted
stability ff_hot_low  phase_margin   at least 55 deg         77.9 deg        -40 C            met          extracted
stability ss_bcs_cold phase_margin   at least 55 deg         77.9 deg        -40 C            met          extracted
stability ss_bcs_hot  phase_margin   at least 55 deg         77.9 deg        -40 C            met          extracted
stability ff_wcs_hot  phase_margin   at least 55 deg         82.5 deg        -40 C            met          extracted
stability ff_wcs_cold phase_margin   at least 55 deg         81.0 deg        -40 C            met          extracted
swing     ff_hot_low  output_swing   at least 1 V            2.35 V          -40 C            met          extracted
swing     ss_bcs_cold output_swing   at least 1 V            2.34 V          -40 C            met          extracted
swing     ss_bcs_hot  output_swing   at least 1 V            2.34 V          -40 C            met          extracted
swing     ff_wcs_hot  output_swing   at least 1 V            2.46 V          -40 C            met          extracted
swing     ff_wcs_cold output_swing   at least 1 V            2.16 V          -40 C            met          extracted
noise     ff_hot_low  noise_10k      at most 25 nV/rtHz      18.3 nV/rtHz    crossing         met          extracted
noise     ss_bcs_cold noise_10k      at most 25 nV/rtHz      13.9 nV/rtHz    crossing         met          extracted
noise     ss_bcs_hot  noise_10k      at most 25 nV/rtHz      19.1 nV/rtHz    crossing         met          extracted
noise     ff_wcs_hot  noise_10k      at most 25 nV/rtHz      19.3 nV/rtHz    crossing         met          extracted
noise     ff_wcs_cold noise_10k      at most 25 nV/rtHz      14.4 nV/rtHz    crossing         met          extracted
startup   ff_hot_low  bias_startup   at most 10 us           1.09 us         crossing         met          schematic
startup   ss_bcs_cold bias_startup   at most 10 us           1.17 us         crossing         met          schematic
startup   ss_bcs_hot  bias_startup   at most 10 us           1.12 us         crossing         met          schematic
startup   ff_wcs_hot  bias_startup   at most 10 us           1.63 us         crossing         met          schematic
startup   ff_wcs_cold bias_startup   at most 10 us           1.57 us         crossing         met          schematic
wake      ff_hot_low  wake_time      at most 10 us           6.86 us         crossing         met          extracted
wake      ss_bcs_cold wake_time      at most 10 us           6.92 us         crossing         met          extracted
wake      ss_bcs_hot  wake_time      at most 10 us           6.89 us         crossing         met          extracted
wake      ff_wcs_hot  wake_time      at most 10 us           8.16 us         crossing         met          extracted
wake      ff_wcs_cold wake_time      at most 10 us           7.51 us         crossing         met          extracted
wake      ff_hot_low  clamp_exc.     at most 0.1 V           0.126 V         crossing         missed       extracted
wake      ss_bcs_cold clamp_exc.     at most 0.1 V           0.127 V         crossing         missed       extracted
wake      ss_bcs_hot  clamp_exc.     at most 0.1 V           0.126 V         crossing         missed       extracted
wake      ff_wcs_hot  clamp_exc.     at most 0.1 V           0.155 V         crossing         missed       extracted
wake      ff_wcs_cold clamp_exc.     at most 0.1 V           0.130 V         crossing         missed       extracted
========= =========== ============== ======================= =============== ================ ============ ======================

Every verdict in the table is signoff's own. Every stability run crossed 0 dB once,
and every wake window started from a clamp release. The stretch row noise_10k gates
nothing and is listed for completeness.

Blocks
------

The block benches print figures that no row judges. Each is held here to what its
block note says the block must do. Every block bench except blk_input_stage comes from
``/tmp/xm/crossings/BENCH/CROSSING`` and contains no input stage. blk_input_stage comes
from ``/tmp/xm/blkx/spec/blk_input_stage/CROSSING`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 14 11 30 33 7 10

   * - Bench
     - Crossing
     - Requirement (block note)
     - Figures
     - Result
     - Netlist
   * - blk_bias
     - ff_hot_low
     - rising avdd threshold under 3.0 V, release over 2.5 V, dvdd threshold inside 0.8 to 1.08 V, no chatter
     - rise 2.863 V, release 2.808 V, dvdd 0.903 V, ib_out 6.33 uA
     - met
     - schematic
   * - blk_bias
     - ss_bcs_cold
     - as above
     - rise 2.753 V, release 2.711 V, dvdd 1.005 V, ib_out 4.62 uA
     - met
     - schematic
   * - blk_bias
     - ss_bcs_hot
     - as above
     - rise 2.880 V, release 2.824 V, dvdd 1.017 V, ib_out 6.30 uA
     - met
     - schematic
   * - blk_bias
     - ff_wcs_hot
     - as above
     - rise 2.762 V, release 2.699 V, dvdd 0.860 V, ib_out 5.25 uA
     - met
     - schematic
   * - blk_bias
     - ff_wcs_cold
     - as above
     - rise 2.666 V, release 2.622 V, dvdd 0.861 V, ib_out 3.67 uA
     - met
     - schematic
   * - blk_level_down
     - ff_hot_low
     - ready_n low while ready, never low at avdd 2.5 V or dvdd 0.8 V, high with avdd absent from a discharged inner node
     - ready delay 1.00 us, low-supply minima 1.080 V and 0.800 V, absent 1.080 V, ready lost 0.32 us, 8.3 nA
     - met
     - schematic
   * - blk_level_down
     - ss_bcs_cold
     - as above
     - ready delay 1.06 us, low-supply minima 1.080 V and 0.800 V, absent 1.080 V, ready lost 0.33 us, 0.094 nA
     - met
     - schematic
   * - blk_level_down
     - ss_bcs_hot
     - as above
     - ready delay 1.05 us, low-supply minima 1.080 V and 0.800 V, absent 1.080 V, ready lost 0.48 us, 0.44 nA
     - met
     - schematic
   * - blk_level_down
     - ff_wcs_hot
     - as above
     - ready delay 1.49 us, low-supply minima 1.320 V and 0.800 V, absent 1.320 V, ready lost 0.28 us, 11.0 nA
     - met
     - schematic
   * - blk_level_down
     - ff_wcs_cold
     - as above
     - ready delay 1.40 us, low-supply minima 1.080 V and 0.800 V, absent 1.080 V, ready lost 0.25 us, 0.58 nA
     - met
     - schematic
   * - blk_input_stage
     - ff_hot_low
     - no reversal, range above 9 mV, first-stage pole at least 2.5 times the UGB, tail in saturation at 1.7 V input
     - steps 0.475 to 0.501 mV, range 15.28 mV, 0 reversals, pole 7.25 MHz (6.5 x UGB), tail 0.88 V at 1.7 V
     - met
     - extracted
   * - blk_input_stage
     - ss_bcs_cold
     - as above
     - steps 0.335 to 0.347 mV, range 10.62 mV, 0 reversals, pole 7.49 MHz (7.1 x UGB), tail 0.59 V at 1.7 V
     - met
     - extracted
   * - blk_input_stage
     - ss_bcs_hot
     - as above
     - not run with the ammeter bench
     - not run
     - extracted
   * - blk_input_stage
     - ff_wcs_hot
     - as above
     - steps 0.475 to 0.495 mV, range 15.13 mV, 0 reversals, pole 6.04 MHz (7.6 x UGB), tail 1.47 V at 1.7 V
     - met
     - extracted
   * - blk_input_stage
     - ff_wcs_cold
     - as above
     - not run with the ammeter bench
     - not run
     - extracted
   * - blk_level_shifter
     - ff_hot_low
     - out low after every power-up and after the dropout, set and reset trip levels under the lowest dvdd
     - out at most 5.17e-08 V, dropout peak 0.10 V, set trip 0.553 V, reset trip 0.512 V
     - met
     - schematic
   * - blk_level_shifter
     - ss_bcs_cold
     - as above
     - out at most 1.45e-12 V, dropout peak 0.29 V, set trip 0.775 V, reset trip 0.744 V
     - met
     - schematic
   * - blk_level_shifter
     - ss_bcs_hot
     - as above
     - out at most 4.91e-09 V, dropout peak 0.16 V, set trip 0.686 V, reset trip 0.646 V
     - met
     - schematic
   * - blk_level_shifter
     - ff_wcs_hot
     - as above
     - out at most 6.88e-08 V, dropout peak 0.11 V, set trip 0.575 V, reset trip 0.529 V
     - met
     - schematic
   * - blk_level_shifter
     - ff_wcs_cold
     - as above
     - out at most 1.04e-09 V, dropout peak 0.23 V, set trip 0.642 V, reset trip 0.610 V
     - met
     - schematic
   * - blk_stage2
     - ff_hot_low
     - loop estimate stable, cascode at least 0.15 V with out at mid-supply plus 0.5 V
     - pm 75.2 deg, a23_hi 67.7 dB, cascode 0.156 V
     - met
     - schematic
   * - blk_stage2
     - ss_bcs_cold
     - as above
     - pm 74.7 deg, a23_hi 74.5 dB, cascode 0.458 V
     - met
     - schematic
   * - blk_stage2
     - ss_bcs_hot
     - as above
     - pm 75.1 deg, a23_hi 74.4 dB, cascode 0.264 V
     - met
     - schematic
   * - blk_stage2
     - ff_wcs_hot
     - as above
     - pm 78.6 deg, a23_hi 66.0 dB, cascode 0.132 V
     - missed
     - schematic
   * - blk_stage2
     - ff_wcs_cold
     - as above
     - pm 78.3 deg, a23_hi 74.1 dB, cascode 0.331 V
     - met
     - schematic
   * - blk_output_stage
     - ff_hot_low
     - clamp holds out near avdd/2, release settles well inside the wake budget, power-down in nA
     - clamp error -1.5 mV, release step 0.103 V, settles 0.62 us, 4.7 nA
     - met
     - schematic
   * - blk_output_stage
     - ss_bcs_cold
     - as above
     - clamp error -2.7 mV, release step 0.115 V, settles 0.61 us, 2.9 nA
     - met
     - schematic
   * - blk_output_stage
     - ss_bcs_hot
     - as above
     - clamp error -2.8 mV, release step 0.100 V, settles 0.63 us, 2.5 nA
     - met
     - schematic
   * - blk_output_stage
     - ff_wcs_hot
     - as above
     - clamp error -1.1 mV, release step 0.136 V, settles 0.79 us, 6.1 nA
     - met
     - schematic
   * - blk_output_stage
     - ff_wcs_cold
     - as above
     - clamp error -1.1 mV, release step 0.120 V, settles 0.74 us, 4.7 nA
     - met
     - schematic

The input-stage steps at 85 C reach 0.501 mV (ff_hot_low, extracted). trim_step holds
only at 27 C, where the trim bench gives at most 0.439 mV at the crossings. The
first-stage pole is lowest at ff_wcs_hot, 6.04 MHz, which is 7.6 times the UGB of that
crossing. The stage-2 cascode at ff_wcs_hot is under the figure of its note (see
Misses).

Misses
------

The stage-2 cascode has less than 0.15 V at ff_wcs_hot
    With out at mid-supply plus 0.5 V, the cascode of stage 2 keeps 0.132 V at ff devices,
    wcs passives, 3.6 V and 85 C, against the 0.15 V that the stage-2 note gives it at ff
    and 85 C. The earlier schematic runs gave the same figure. It costs about 1.7 dB of
    a23_hi against ff_hot_low (66.0 dB against 67.7 dB), and the whole amplifier still
    has 89.9 dB of dc_gain there (``/tmp/xm/rows1/gain/ff_wcs_hot``). Either the cascode bias leg gets more headroom, or
    the note must give the lower figure for this crossing.

Resolved since the earlier runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The avdd detector now holds its window at every crossing. The rising threshold is
  2.666 V (ff_wcs_cold) to 2.880 V (ss_bcs_hot), and the release 2.622 V to 2.824 V, so
  ready_n falls at 3.0 V and is high again before avdd falls to 2.5 V.
- The wake bench now counts each window from the clamp's last release and voids a run
  whose clamp is never released. The clamp was released in every window at every
  crossing, and both runs that stopped with "timestep too small" before now give
  figures.
- The phase margin at ss with bcs passives and 85 C (the row's own temperature at
  ss_bcs_cold and ss_bcs_hot) now reads 78.7 deg at 0.907 MHz with the committed
  detector. The bench leaves the figures out when the loop has more than one 0 dB
  crossing or a phase outside -360 to 0 deg, and every stability run here crossed 0 dB
  once (its first and last crossing agree).
- The input-stage block bench reads its currents from an ammeter in the core's vss lead
  and no longer probes devices by name, so it gives every figure on the extracted core.

Mismatch
========

The trim only works if every part that the production test does not measure holds on
every die. The level shifters must power up with ``out`` low, and come back low after a
short avdd dropout, whatever the mismatch of their latch devices, because the 96 fF
imbalance capacitors and the 2:1 latch sizing are all that decide the state. Their set
and reset must flip the latch from the lowest dvdd. The bias detectors must keep
their thresholds inside their windows (avdd 2.5 to 3.0 V, dvdd 0.8 to 1.08 V) on every
die, the avdd release as well as its rising threshold, and ``ready_n`` must not chatter
on a slow ramp. The trim steps of the drawn ladder must stay inside the trim_step limit and never
reverse, since segment and switch mismatch add to the nominal spread of the steps.
Every sample is held to these requirements, as the rows with samples are.

Runs
----

``make mismatch`` runs ``python -m anntrim.crossings mismatch``, which calls
``signoff sim -j 1 --out BUILD/BENCH/CORNER benches/crossings.toml BENCH --corner CORNER
--samples N`` for each part below, ``--cores`` of them at a time (two by default). ``--part`` picks parts (for example
``make mismatch MISMATCH_ARGS="--part bias"``). The script judges every sample folder
(``CORNER_sample_K``, seed K) and writes ``verdicts.csv`` beside ``summary.csv``. A sample
whose log shows an ngspice error, or prints a judged figure without a number, is void
and counts as a miss for every figure of its bench.

============= ================= ================ ======= ========================================
Part          Bench             Corners          Samples Netlist
============= ================= ================ ======= ========================================
level_shifter blk_level_shifter tt, ss_cold,     30      level shifter schematic, kit buffers
                                ff_hot
bias          blk_bias          tt, ss_cold,     30      bias and level_down schematic
                                ff_hot
trim          trim              tt               10      extracted input stage, every other block
                                                         from its schematic
============= ================= ================ ======= ========================================

The runs below were made with ``make mismatch MISMATCH_ARGS="--build build/mismatch --cores
2"``, started at 08:31 UTC on 2026-12-25 and finished at 09:04 UTC. The layout
``build/layout/input_stage.gds`` had digest fb42eb2f24f4 before and after every run. The
bias cell is the committed one with the hysteresis switch above its sink (digest
220bd7fec79b of its subcircuit), the level-shifter bench finds the trip levels by a slow
ramp after a reset or set pulse, and the trim bench's decoder rounds the ladder counts
before it takes their bits. Every run folder is ``build/mismatch/BENCH/CORNER``. The
verdicts were written again with ``--collect`` once the avdd release and the ``ready_n``
extremes of blk_bias had been added to the requirements.

Level shifter
-------------

From ``build/mismatch/blk_level_shifter/CORNER``, schematic, 30 seeds at each corner, none
void. The worst is the sample closest to its bound. Power-up counts the four ramps of
each sample (10 us and 1 ms, with dvdd and without).

============== ======= ======= ========= ========= ================ ======
Figure         Corner  Samples Mean      Worst     Requirement      Result
============== ======= ======= ========= ========= ================ ======
powerup_out_v  tt      30      6.6e-10 V 6.9e-10 V at most 0.1 V    met
dropout_held_v tt      30      3.300 V   3.300 V   at least 2.7 V   met
dropout_out_v  tt      30      6.6e-10 V 6.8e-10 V at most 0.1 V    met
set_trip_v     tt      30      0.676 V   0.684 V   at most 1.08 V   met
reset_trip_v   tt      30      0.636 V   0.643 V   at most 1.08 V   met
powerup_out_v  ss_cold 30      1.3e-12 V 1.5e-12 V at most 0.1 V    met
dropout_held_v ss_cold 30      3.000 V   3.000 V   at least 2.7 V   met
dropout_out_v  ss_cold 30      1.3e-12 V 1.3e-12 V at most 0.1 V    met
set_trip_v     ss_cold 30      0.775 V   0.782 V   at most 1.08 V   met
reset_trip_v   ss_cold 30      0.743 V   0.750 V   at most 1.08 V   met
powerup_out_v  ff_hot  30      6.9e-08 V 7.3e-08 V at most 0.1 V    met
dropout_held_v ff_hot  30      3.600 V   3.600 V   at least 2.7 V   met
dropout_out_v  ff_hot  30      6.9e-08 V 7.3e-08 V at most 0.1 V    met
set_trip_v     ff_hot  30      0.575 V   0.584 V   at most 1.08 V   met
reset_trip_v   ff_hot  30      0.527 V   0.534 V   at most 1.08 V   met
============== ======= ======= ========= ========= ================ ======

Figures that no requirement judges, as the range over the samples:

============== =================== =================== ===================
Figure         tt                  ss_cold             ff_hot
============== =================== =================== ===================
powerup_peak_v 0.012 V             0.017 to 0.018 V    0.018 to 0.025 V
dropout_peak_v 0.186 to 0.203 V    0.284 to 0.302 V    0.098 to 0.111 V
delay_reset_ns 12.9 to 13.2        14.2 to 14.5        12.0 to 12.3
static_na      0.003 to 0.004      below 0.0001        0.48 to 0.67
============== =================== =================== ===================

Every sample at every corner powered up low and came back low after the dropout. The
dropout peak moves by less than 0.02 V over the seeds, so the capacitors, and not the
latch mismatch, set it. Seeds 7, 10 and 16 at tt, which the earlier DC sweep lost, now
give set trips of 0.671 to 0.681 V and reset trips of 0.634 to 0.638 V. The highest set
trip over all samples is 0.782 V (ss_cold, seed 2), 0.30 V under the lowest dvdd.

Bias
----

From ``build/mismatch/blk_bias/CORNER``, schematic, 30 seeds at each corner, none void.
Both avdd levels, the rising threshold and the release, must lie in the 2.5 to 3.0 V
window, and the worst is the sample nearest either end of it. ``ready_n`` is judged from
1 us after each avdd crossing to the end of the ramp.

====================== ======= ========= ======= ================== ============== ======
Figure                 Corner  Mean      Sigma   Worst (seed)       Requirement    Result
====================== ======= ========= ======= ================== ============== ======
avdd_threshold_v       tt      2.761 V   16.5 mV 2.789 V (8)        2.5 to 3.0 V   met
avdd_release_v         tt      2.707 V   16.9 mV 2.675 V (21)       2.5 to 3.0 V   met
dvdd_threshold_v       tt      0.934 V   3.3 mV  0.928 V (1)        0.8 to 1.08 V  met
ready_n_held_max_v     tt      2.6e-07 V         2.7e-07 V (9)      at most 0.4 V  met
ready_n_released_min_v tt      1.200 V           1.200 V            at least 0.4 V met
avdd_threshold_v       ss_cold 2.679 V   17.0 mV 2.646 V (13)       2.5 to 3.0 V   met
avdd_release_v         ss_cold 2.634 V   17.4 mV 2.602 V (15)       2.5 to 3.0 V   met
dvdd_threshold_v       ss_cold 0.968 V   3.4 mV  0.975 V (11)       0.8 to 1.08 V  met
ready_n_held_max_v     ss_cold 1.8e-08 V         1.9e-08 V (14)     at most 0.4 V  met
ready_n_released_min_v ss_cold 1.080 V           1.080 V            at least 0.4 V met
avdd_threshold_v       ff_hot  2.870 V   16.3 mV 2.899 V (8)        2.5 to 3.0 V   met
avdd_release_v         ff_hot  2.809 V   16.8 mV 2.840 V (17)       2.5 to 3.0 V   met
dvdd_threshold_v       ff_hot  0.909 V   3.4 mV  0.903 V (1)        0.8 to 1.08 V  met
ready_n_held_max_v     ff_hot  5.3e-06 V         5.8e-06 V (10)     at most 0.4 V  met
ready_n_released_min_v ff_hot  1.320 V           1.320 V            at least 0.4 V met
====================== ======= ========= ======= ================== ============== ======

Figures that no requirement judges, as the range over the samples:

================== =================== =================== ===================
Figure             tt                  ss_cold             ff_hot
================== =================== =================== ===================
avdd_hysteresis_mv 48.5 to 65.2        39.1 to 56.0        55.3 to 71.3
ib_out_ua          4.73 to 5.23        3.39 to 3.84        6.34 to 6.89
powerdown_ua       0.0007 to 0.0008    0.0003              0.007 to 0.014
================== =================== =================== ===================

The highest rising threshold is 2.899 V (ff_hot, seed 8), 101 mV under 3.0 V, and the
lowest release 2.602 V (ss_cold, seed 15), 102 mV over 2.5 V. ``ready_n`` never came
back across 0.4 V on any ramp. The crossings at the ends of the window were not run with
mismatch here. The bias note gives them from the detector before the hysteresis switch
was moved.

Trim
----

From ``build/mismatch/trim/tt``, extracted input stage, 10 seeds at tt (27 C, 3.3 V),
none void. The steps are the 62 steps of each sample.

========== ======= ======= ========= ========== ======================== ======
Figure     Corner  Samples Mean      Worst      Requirement              Result
========== ======= ======= ========= ========== ======================== ======
step_mv    tt      10      0.421 mV  0.443 mV   0.32 to 0.48 mV          met
reversals  tt      10      0         0          at most 0                met
range_mv   tt      10      13.05 mV  12.97 mV   at least 9 mV            met
========== ======= ======= ========= ========== ======================== ======

The steps over all seeds lie between 0.381 mV (seed 6) and 0.443 mV (seed 9), so the
largest keeps 0.037 mV (8 %) under the limit and the smallest 0.061 mV over the lower
one. Seed 2, which the floored decoder put at 0.240 mV, now gives 0.405 to 0.435 mV.

Misses
------

No sample of any part missed a requirement, and no sample was void. The two misses of
the earlier runs are gone:

- The trim bench's decoder floored a solved node value, so seed 2 read a 0.240 mV step
  from code 30 to 31 with the wrong switches on at most odd codes. ``benches/drive.spice``
  now rounds the left and right counts before it takes their bits.
- The level-shifter trip sweep started from an undefined latch state and lost seeds 7, 10
  and 16 at tt. The bench now finds each trip level by a slow ramp after a reset or set
  pulse, which drives the starting state.

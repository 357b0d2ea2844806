Level down
==========

The level_down block carries the ready condition from the bias, which lives on
avdd, to ``ready_n`` on the logic supply. Its default is "not ready": only a device
whose gate is driven from the bias on avdd can pull the inner node ``sense`` low, so
with avdd absent, the bias off or dvdd anywhere from 0 V to 1.32 V, ``ready_n`` reads
not ready.

Circuit
-------

- The sink is an sg13_hv_nmos (10u/2u, two fingers) whose gate is ``ready_bias``. It
  mirrors twice the bias's own reference device and sinks about 1.2 uA at tt once the
  bias runs on good supplies. The bias holds ``ready_bias`` at vss otherwise.
- The pull-up is two sg13_lv_pmos (0.15u/20u each) in series with their gates at vss.
  It is always on, and it carries an eighth of the sink current or less at every
  corner, so the sink wins by a wide margin when ready.
- A 6 um square cap_cmim (about 54 fF) ties ``sense`` to dvdd. At low dvdd and -40 C
  the pull-up carries tens of picoamperes, too little to follow a fast dvdd rise, so
  the capacitor makes ``sense`` rise with dvdd from a discharged start. The sink
  discharges it in well under the bias's start-up time.
- Two LV inverters (1u/0.5u PMOS, 0.5u/0.5u NMOS) buffer ``sense`` to ``ready_n``, so
  ``ready_n`` is low only while ``sense`` is low.

The ``avdd`` port is not connected inside the cell and is kept for the port contract.
In power-down and while avdd is absent, ``sense`` and ``ready_n`` sit at dvdd and the
block draws leakage only.

An earlier form had the opposite default: an LV PMOS mirror from the bias pulled
``sense`` up to mean ready, against an always-on 0.3u/30u HV NMOS pull-down with its
gate on dvdd. With avdd absent the mirror's gate floated, and the pull-down was too
weak at low dvdd to hold ``sense``, so ``ready_n`` read ready during a dvdd ramp
(Design failures, "ready_n read ready on a dvdd ramp with avdd absent").

Logic level
-----------

The fail-safe figure counts only time with dvdd at or above the lowest level at which
the kit's logic can act on ``ready_n``. Below it no flop of the sequencer can change
state, so what ``ready_n`` reads there cannot matter. The ready bench finds the level
with a kit sg13g2_dfrbpq_1, the sequencer's flop, wired as a divide-by-two on a 2 MHz
clock from a kit inverter on dvdd. The level is dvdd at the first toggle on a 100 us
dvdd ramp. It is about 0.31 V at tt, 0.46 V at ss_cold and 0.18 V at ff_hot.

Ports
-----

============ ======= ====================================================
Port         Level   Function
============ ======= ====================================================
avdd         supply  not used inside the cell
dvdd         supply  logic supply
vss          supply  ground
ready_bias   analog  sink gate voltage from the bias, vss when not ready
ready_n      dvdd    low while the bias runs on good supplies
============ ======= ====================================================

Testbenches
-----------

``benches/blocks/level_down.sp`` (bench ``blk_level_down``) runs four copies of the
bias with level_down, each with 5 fF on ``ready_n``:

- a running copy, enabled from 2 us to 40 us and then in power-down to 500 us,
  through 10 kohm with 5 ns edges,
- a copy enabled with avdd at 2.5 V and one enabled with dvdd at 0.8 V, both under
  every threshold, whose ``ready_n`` must never fall,
- a copy with avdd held at 0 V for 500 us and ``sense`` starting discharged
  (``.ic``), which reads ready at the start and must return to not ready.

``benches/blocks/ready.sp`` (bench ``blk_ready``, row ``ready_failsafe``) ramps dvdd
with avdd absent: up and down in 3 us with a 1 us dropout between, then up and down in
100 us. One copy starts with ``sense`` discharged and one charged. The power gate's
always-on cells hang on the discharged copy with ``en`` tied to dvdd, so its ``run``
must stay low and ``run_n`` high. ``false_ready_us`` is the time each of these four
reads ready (``ready_n`` or ``run_n`` below dvdd/2, ``run`` above it) with dvdd at or
above the logic level, and the row's limit is 0. A third copy with avdd present and the
bias enabled gives dvdd at the first ready on each rising dvdd ramp, and a fourth ramps
avdd from 2.3 V to full and back with dvdd present to give the avdd at ready and at its
release.

Results
-------

``blk_level_down`` from ``signoff sim signoff/anntrim.toml blk_level_down --corner C
--out /tmp/me/ld_C``, and ``blk_ready`` from the same command with ``--out
/tmp/me/z/C`` (and ``benches/crossings.toml`` for ss_bcs_hot), all on the schematic.

======================== ========= ========= ========= ========== ====
Figure                   tt        ss_cold   ff_hot    ss_bcs_hot Unit
======================== ========= ========= ========= ========== ====
ready_delay_us           1.24      1.44      1.07      1.05       us
ready_n_ready_v          0.0000    0.0000    0.0000    0.0000     V
ready_n_powerdown_v      1.200     1.080     1.320     1.080      V
ready_n_low_avdd_min_v   1.200     1.080     1.320     1.080      V
ready_n_low_dvdd_min_v   0.800     0.800     0.800     0.800      V
ready_n_absent_v         1.200     1.080     1.320     1.080      V
ready_lost_us            0.30      0.37      0.25      0.48       us
dvdd_ready_ua            0.14      0.11      0.19      0.08       uA
dvdd_powerdown_na        0.72      0.094     11.0      0.44       nA
logic_level_v            0.303     0.457     0.175     0.317      V
false_ready_us (4)       0         0         0         0          us
ready_dvdd_v             0.94-1.02 0.97-1.07 0.91-0.99 1.02-1.08  V
ready_avdd_rise_v        2.753     2.670     2.863     2.878      V
ready_avdd_release_v     2.704     2.631     2.808     2.825      V
======================== ========= ========= ========= ========== ====

The ss_bcs_hot column of ``blk_level_down`` comes from the crossing runs of
``doc/crossings.rst``. ``ready_n`` reads ready only with the bias running, and the
dvdd at the first ready lies between the bias's dvdd threshold and full dvdd. The avdd
at ready and at its release lie inside the detector window of the crossings (2.666 to
2.880 V rising, 2.622 to 2.824 V falling), so ready_n still falls at 3.0 V and is high
again before avdd reaches 2.5 V. The block bench at the other four crossings gave the
same levels (Crossings). The ready bench met ready_failsafe at all five crossings, at
four of them with the earlier logic-level measure, which took the first crossing of
half dvdd and so can only read a lower level than the full swing.

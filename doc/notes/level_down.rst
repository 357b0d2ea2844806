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

RESULTS_TABLE

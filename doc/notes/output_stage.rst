Output stage
============

The output stage is a class-A common source. An sg13_hv_nmos of 80u/0.6u
(16 fingers) sinks against a PMOS source of 24 fingers of 4u/1u, which mirrors
the 2-finger diode on ``bias`` at a ratio of 12. Both sides of the mirror have
0.2 V of rppd degeneration. With ib_out at 5 uA the source carries 56 uA at tt,
gm3 is about 0.96 mS and A3 is 23 to 24 dB into the 20 kohm load. The NMOS
output resistance (about 75 kohm) costs roughly 2 dB of that.

The gate rests at 0.67 V at tt with the output at mid-supply, 0.75 V at
ss_cold and 0.60 V at ff_hot. With the output at mid-supply plus 0.5 V it
falls to 0.56 V at ff_hot, which sets the headroom of the stage-2 cascode.

Ports
-----

======== =========================================================
Port     Function
======== =========================================================
in       output NMOS gate, driven by stage 2 (inverting)
out      amplifier output
bias     PMOS diode node, sunk 5 uA by ib_out
clamp    avdd level, high while clamped
clamp_n  complement of clamp
en_n     avdd level, high in power-down
======== =========================================================

Clamp
-----

While ``clamp`` is high, a quarter-scale replica of the source (6 fingers)
feeds a quarter-scale replica of the output NMOS wired as a diode, and an NMOS
switch ties that diode to ``in``. The output device then sinks what the source
supplies. A divider of two 20 kohm rppd resistors, switched at both rails,
holds ``out`` at avdd/2, where the load returns. The replica and divider draw
about 15 uA and 80 uA while clamped.

The loop through the first stage and stage 2 stays active while clamped, with
its gain reduced by the replica diode and the divider. With the input at
avdd/2 the output sits 20 to 36 mV below avdd/2. With the input 0.2 V below
avdd/2 (ss_cold, a one-off run) it sat 180 mV below avdd/2, which shortens the
move at release rather than lengthening it.

Power-down
----------

With ``en_n`` high an NMOS holds ``in`` at vss, a PMOS pulls ``bias`` to avdd
so that the source and the replica are off, and the divider opens. The divider
needs both ``en`` (a local inverter from ``en_n``) and ``clamp``, so it stays
open in power-down whatever ``clamp`` does. ``out`` is then high-impedance and
the load holds it at mid-supply.

Testbench
---------

``benches/blocks/output_stage.sp`` (bench ``blk_output_stage``) drives stage 2
and the output stage from a first-stage stand-in (a tanh pair of 20 uA into
60 kohm rppd loads, A1 = 14.5) wired as a follower of an input at avdd/2. The
block is powered down until 1 us, enabled and clamped until 12 us, released,
and powered down again at 30 us. Control edges are 5 ns through 1 kohm. The
power-down current is the mean avdd current from 40 to 50 us, in a second run
of the same sequence at 85 C.

Results of ``signoff sim signoff/anntrim.toml blk_output_stage --corner CORNER``:

=================== ======= ======= =======
Figure              tt      ss_cold ff_hot
=================== ======= ======= =======
out_clamped_v       1.625   1.481   1.764
clamp_error_mv      -25.4   -19.5   -35.6
gate_step_mv        2.2     0.6     4.3
release_step_v      0.025   0.019   0.036
release_settle_us   0.51    0.50    0.52
powerdown_na (85 C) 2.5     2.6     2.9
=================== ======= ======= =======

``release_settle_us`` is the time from release until ``out`` stays within
0.5 mV of its final value. ``powerdown_na`` includes stage 2, whose tails
still decay 10 us after the bias stops.

Design failures
---------------

* First bench run, ``blk_output_stage`` at tt: after release the output ran to
  vss. The follower stand-in fed ``out`` back to the wrong side, because the
  chain from stage 2's ``inp`` to ``out`` inverts. The stand-in now drives
  ``d1p`` up when ``out`` rises.
* First sizing, ``blk_stage2`` at ss_cold: a 40u output NMOS gave A3 of
  21.3 dB. It was widened to 80u, and the replica diode with it.

Open points
-----------

* A3 is 23 to 24 dB against about 25 dB planned. A longer output device would
  recover the output resistance at the cost of gate capacitance.
* The release step is measured with the input at avdd/2 only. The move toward
  an input far from mid-supply is a wake-up figure of the whole amplifier.

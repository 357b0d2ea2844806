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

Stage 2 drives ``in``, and an NMOS switch that is on while ``en`` is high
passes ``in`` to the output device's gate ``ng``. The source's gate ``sg``
comes from ``bias`` through an RC filter, which is bypassed once the clamp is
released.

Ports
-----

======== =========================================================
Port     Function
======== =========================================================
in       output NMOS gate side, driven by stage 2 (inverting)
out      amplifier output
bias     PMOS diode node, sunk 5 uA by ib_out
clamp    avdd level, high while clamped
clamp_n  complement of clamp
en_n     avdd level, high in power-down
======== =========================================================

Clamp
-----

While ``clamp`` is high, the output is held at avdd/2. We chose that level
for three reasons:

- The load returns to avdd/2, so the clamp carries no load current and the
  load cannot pull the output off it.
- In power-down the load already holds ``out`` at avdd/2, so a wake starts at
  the clamp level and nothing has to move while the bias starts.
- It is the middle of the output range. At release the output moves to the
  input level, 1.3 to 1.7 V, at most 0.5 V (1.3 V input on 3.6 V).

The clamp has four parts:

- A servo. A PMOS pair (two 320u/1u devices of 32 fingers) on a 40 uA tail,
  mirrored from the source's diode at a ratio of 8, compares ``out`` with the
  tap of a divider of two 52 kohm rppd resistors and drives ``in`` through an NMOS mirror.
  The tail is five times the 8 uA that stage 2 can push into ``in`` while it
  is steered fully, so stage 2 cannot hold the output off the tap. Stage 2
  stays connected, and the servo keeps the Miller capacitor at the working
  gate level, so nothing winds up and the release leaves ``in`` where the
  running amplifier needs it.
- An output divider of two 3.5 kohm rppd resistors to the rails (1.75 kohm
  to mid-supply), which holds ``out`` at the start of a wake, before the bias
  and the servo run.
- The source's gate filter (about 510 kohm of rppd into 2.5 pF of cap_cmim).
  It turns the source on about a microsecond after the bias, once the servo
  has set the gate.
- A ceiling on ``in`` in power-down. A supply ramp lifts ``in`` to about 1 V
  through the Miller capacitor, and the output device would then sink a few
  hundred microamperes at the next wake before the servo has its tail
  current. A 16u/0.6u diode, a fifth of the output device, switched on by
  ``en_n``, takes ``in`` below its working level within a microsecond.

An NMOS switch between the servo's output and ``in`` opens at release. The
servo's tail and well keep their charge for microseconds after the tail switch
opens, and without the switch that charge drains into ``in``, which moved the
output by about 1 mV over 3 us after release. Minimum NMOS hold ``ref``, the
servo's tail and its output at vss while the servo is off. Left floating they
have no path but leakage, and the running amplifier then had no operating point
at -40 C (``ref`` at tt, the tail and output at ss). The hold costs clamp
excursion, because each wake then starts with the servo discharged.

One local gate, ``servo_n`` = not (``en`` and clamp), and the inverter after
it drive every switch of the clamp: one PMOS above and one NMOS below each
divider, the servo's tail switch, its output switch and the three rests. So
both dividers and the servo stay off in power-down whatever ``clamp`` does,
and no pair of divider switches in series leaves a node with no path but
leakage.
Such midpoints, in the first servo version, left the whole circuit with no
operating point with dvdd absent (design failures, "The servo output stage
left the latched ramp runs without an operating point"). The top and bottom
switches change within a fraction of a nanosecond of each other; a lag of
1.5 ns across the output divider moved ``out`` by 65 mV. While clamped the stage draws about 0.5 mA from avdd, most
of it in the output divider, for the 6 us of each wake.

Power-down
----------

With ``en_n`` high a series PMOS stops the source and ``ng`` is held at vss,
while ``sg`` and ``in`` keep their charge. ``in`` drains through 510 kohm,
about 10 us with the Miller capacitor, and the ceiling diode holds it below
its working level. A PMOS pulls ``bias`` to avdd, the servo's tail switch is
open and both dividers are open. ``out`` is then high-impedance and the load
holds it at mid-supply.

A short drop of ``en`` leaves the Miller capacitor near its working charge.
The ceiling diode still moves ``in`` by up to 80 mV in 130 ns (ff_hot), and
through the Miller capacitor that moves ``out`` (see Open points).

Testbench
---------

``benches/blocks/output_stage.sp`` (bench ``blk_output_stage``) drives stage 2
and the output stage from a first-stage stand-in (a tanh pair of 20 uA into
60 kohm rppd loads, A1 = 14.5) wired as a follower of an input at avdd/2. The
block is powered down until 1 us, enabled and clamped until 12 us, released,
and powered down again at 30 us. Control edges are 5 ns through 1 kohm. The
power-down current is the mean avdd current from 40 to 50 us, in a second run
of the same sequence at 85 C.

The clamp excursion of the whole circuit is measured by the wake bench
(``benches/wake.sp``). It is the largest distance of ``out`` from avdd/2 from
each rising ``en`` to the last release of the clamp, over four wakes: the
first after the supplies ramp up and one after a 10 us power-down, both with
the input at 1.3 V, one after a 10 us power-down at 1.7 V, and one after a
130 ns drop of ``en`` at 1.7 V. The row clamp_excursion holds it to 0.1 V.

Results
-------

Block bench, ``signoff sim signoff/anntrim.toml blk_output_stage --corner
CORNER`` (schematic):

=================== ======= ======= =======
Figure              tt      ss_cold ff_hot
=================== ======= ======= =======
out_clamped_v       1.648   1.498   1.799
clamp_error_mv      -1.7    -2.1    -1.4
gate_step_mv        -1.4    -4.1    0.6
release_step_v      0.123   0.118   0.132
release_settle_us   0.69    0.76    0.64
powerdown_na (85 C) 3.1     3.0     6.1
=================== ======= ======= =======

These are the runs of commit ee3f628, with the single servo gate and two
parking switches that were later taken out (design failures, "Two parking
switches broke an offset operating point"), made on 2026-12-26 at 02:05 UTC
(tt) and 03:10 UTC. ``release_settle_us`` is the time
from release until ``out`` stays within 0.5 mV of its final value.
``powerdown_na`` includes stage 2, whose tails still decay 10 us after the bias
stops. The reference rest raised the release step at tt from 0.017 V to 0.041
V on the same bench, the servo rest to 0.108 V (commit 33bb326, rerun the same
day), and the single gate to 0.123 V, with the settling time at 0.67 and then
0.69 us.

Wake bench in the clean-clone CI run of commit 095afd2 (extracted core, the
other blocks schematic, RTL sequencer in d_cosim), with the servo rest and the
single servo gate. The clamp excursion is given for the four wakes in the order
above, in volts:

=============== ============================= ============================
Corner          clamp_excursion_v             wake_time (us)
=============== ============================= ============================
tt              0.139, 0.139, 0.113, 0.111    7.47, 6.72, 6.36
ss_cold         0.131, 0.131, 0.109, 0.106    7.45, 7.48, 7.57
ff_hot          0.152, 0.152, 0.146, 0.145    7.32, 6.71, 6.68
=============== ============================= ============================

The row misses at every corner and stands in ``signoff/pending``. With the
servo rest and the clamp switches of before the single gate, the CI run of
commit 8f0f1a0 read 0.128, 0.119 and 0.140 V worst at tt, ss_cold and ff_hot.
Before the servo rest, with only ``ref`` held, the same bench read 0.073, 0.068, 0.055 and
0.038 V at tt, 0.057, 0.057, 0.068 and 0.092 V at ss_cold, and 0.083, 0.080,
0.072 and 0.139 V at ff_hot, but the gain bench then had no operating point at
ss and -40 C.

The other benches that load the output stage, at tt in the clean-clone CI run of
commit 095afd2 (extracted core, the other blocks schematic, the supply bench with
the gate-level sequencer):

================ ======================================= ===========
Bench            Figure at tt                            Limit
================ ======================================= ===========
gain             94.1 dB (85 C) to 105.1 dB (-40 C)      at least 74
stability        79.9 deg (-40 C), 80.3 deg (85 C)       at least 55
swing            2.37 V (-40 C), 2.61 V (85 C)           at least 1.0
noise            16.8 nV/rtHz at 10 kHz                  stretch, 25
supply           109.0 uA enabled, 0.035 uA off at 85 C  220, 0.5
startup          1.38 us from en, 0 after a slow ramp    10
offset           -0.181 to +0.198 mV trimmed, 30 samples -0.3 to 0.3
================ ======================================= ===========

Design failures
---------------

* First bench run, ``blk_output_stage`` at tt: after release the output ran to
  vss. The follower stand-in fed ``out`` back to the wrong side, because the
  chain from stage 2's ``inp`` to ``out`` inverts. The stand-in now drives
  ``d1p`` up when ``out`` rises.
* First sizing, ``blk_stage2`` at ss_cold: a 40u output NMOS gave A3 of
  21.3 dB. It was widened to 80u.
* The replica clamp that came before the servo tied ``in`` to a quarter-scale
  replica diode. In the whole circuit at tt with the input at 1.3 V (the
  datasheet's wake curve), ``out`` rose to about 2.2 V for 0.3 us after
  ``en`` and was then held at 1.35 V, because stage 2 pushes up to 8 uA into
  ``in`` and the replica could not out-drive it.
* The servo and the two ceilings tried for the clamp excursion are in the
  design failures document (sections "The servo clamp slowed the wake", "The
  output clamp left avdd/2 at a wake" and "The released servo left its
  reference floating").

Open points
-----------

* clamp_excursion misses at every corner, by up to 0.140 V at ff_hot. Each
  wake starts with the servo's tail and output discharged by the rest that the
  operating point needs, and the tail waits for the bias, so the servo takes
  hold late. In the 130 ns drop of ``en`` at ff_hot, ``out`` also sits at the
  input level, 0.1 V from avdd/2 at 3.6 V, when ``en`` falls, and the ceiling
  diode pulls ``in`` down by 80 mV, which holds ``out`` there through the Miller
  capacitor. A servo whose tail does not wait for the bias, and which slews
  ``in`` faster than its present 2 V/us, is the next step.

Level down
==========

The level_down block carries the ready condition from the bias, which lives on
avdd, to ``ready_n`` on the logic supply. An sg13_hv_nmos (5u/2u) mirrors
``ready_bias`` and sinks about 0.6 uA at tt out of an sg13_lv_pmos diode on
dvdd. A second LV PMOS of the same size copies that current onto ``sense``,
and an LV inverter (1u/0.5u PMOS, 0.5u/0.5u NMOS) turns ``sense`` into
``ready_n``. The bias holds ``ready_bias`` at vss unless the core runs and both
supplies are above their thresholds, so ``sense`` is pulled up, and
``ready_n`` is low, only in that case.

With dvdd up and avdd absent, nothing in the avdd domain drives ``sense``, and
leakage of the pull-up PMOS would slowly raise it to dvdd and read as ready.
We therefore keep a weak pull-down on ``sense``. It is a 0.3u/30u HV NMOS with
its gate on dvdd, always on, and it sinks about 0.15 uA at tt. The bias-gated
pull-up is sized to overcome it at every corner once ``ready_bias`` is up, and
it is off otherwise. The pull-down draws current only while ``sense`` is high,
which is only while ready.

In power-down and while avdd is absent the mirror carries no current,
``sense`` sits at vss and ``ready_n`` at dvdd, and the block draws leakage only.
The ``avdd`` port is not connected inside the cell and is kept for the port
contract.

Ports
-----

============ ======= ====================================================
Port         Level   Function
============ ======= ====================================================
avdd         supply  not used inside the cell
dvdd         supply  logic supply
vss          supply  ground
ready_bias   analog  NMOS gate voltage from the bias, vss when not ready
ready_n      dvdd    low while the bias runs on good supplies
============ ======= ====================================================

Testbench
---------

``benches/blocks/level_down.sp`` (bench ``blk_level_down``) runs four copies of
the bias with level_down, each with 5 fF on ``ready_n``:

- a running copy, enabled from 2 us to 40 us and then in power-down to 500 us,
  through 10 kohm with 5 ns edges,
- a copy enabled with avdd at 2.5 V and one enabled with dvdd at 0.8 V, both
  under every threshold, whose ``ready_n`` must never fall,
- a copy with avdd held at 0 V for 500 us and ``sense`` starting at dvdd
  (``.ic``), whose ``ready_n`` must return to dvdd and stay there.

The dvdd currents come from ammeters in the level_down supply of the running
copy and of the avdd-absent copy.

Results
-------

From ``signoff sim signoff/anntrim.toml blk_level_down --corner C`` on the
schematic.

======================== ========= ========= ========= ====
Figure                   tt        ss_cold   ff_hot    Unit
======================== ========= ========= ========= ====
ready_delay_us           1.20      1.37      1.04      us
ready_n_ready_v          0.0000    0.0000    0.0000    V
ready_n_powerdown_v      1.200     1.080     1.320     V
ready_n_low_avdd_min_v   1.200     1.080     1.320     V
ready_n_low_dvdd_min_v   0.800     0.800     0.800     V
ready_n_absent_v         1.200     1.080     1.320     V
sense_absent_v           0.00007   0.00002   0.0004    V
absent_recover_us        0.089     0.163     0.066     us
dvdd_ready_ua            0.75      0.50      1.06      uA
dvdd_powerdown_na        0.16      0.008     7.8       nA
dvdd_absent_na           0.16      0.008     7.8       nA
======================== ========= ========= ========= ====

``ready_delay_us`` is measured from the enable edge and is set by the start-up
qualifier in the bias. At the crossings (ss at 85 C, ff at -40 C) every
``ready_n`` level was the same, the delay was 1.34 and 1.05 us, and the dvdd
leakage was 0.28 and 0.14 nA.

Design failures
---------------

No sizing of this cell failed on its own bench. The ``ready_n`` pulse on an
early enable came from the bias detectors and is described with the bias.

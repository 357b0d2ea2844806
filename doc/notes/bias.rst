Bias
====

The bias is a constant-gm cell with its start-up, its enable switches and the
supply detectors that qualify ``ready_n``. Every other analog block takes its
current from it, and the sequencer waits for its ready signal before it
releases the trims.

Core
----

The core is the usual beta multiplier. An sg13_hv_nmos diode (40u/2u, eight
fingers) faces eight repeated instances of the same device whose common source
sits on 64 um of 1 um wide rppd (about 17 kohm). A pair of 8u/4u sg13_hv_pmos
devices closes the loop. The NMOS devices are in weak to moderate inversion, so
each branch carries roughly UT ln 8 / R, that is 5 uA at tt. The current is PTAT
over the rppd sheet resistance, which is what the stage-2 degeneration and the
input-stage loads need to track.

The three sinks are copies of the NMOS diode. ``ib_out`` is the same 40u/2u
device and ``ib_in`` and ``ib_s2`` are 20u/2u, so they carry 5 uA and 2.5 uA.
Each pulls its current out of a PMOS diode in the block it feeds and must see a
drain near avdd minus one PMOS gate voltage.

Start-up and enable
-------------------

A long PMOS injector (0.3u/5u) drives current into the NMOS diode while its
gate, ``kick``, is low. ``kick`` is cleared in power-down and charged by a
1/16 copy of the PMOS branch current into about 150 fF of cap_cmim. Once the
core runs, ``kick`` sits at avdd and the injector is off, so it draws nothing
in normal operation. The injector supply is also switched off by ``en_n``.

With ``en`` low the PMOS gate is pulled to avdd and the NMOS gate to vss, so
every mirror in the block and every sink is off. Only leakage flows.

Ready detectors
---------------

The detectors run on 1/8 copies of a branch current (about 0.6 uA each) and
stop with the core.

- avdd detector. A long diode (0.3u/32u) on a PMOS copy sets ``avdd_ref`` near
  1.8 V. A 1u/2u PMOS from avdd, gated by ``avdd_ref``, is compared against an
  NMOS sink. The threshold is the sum of the two gate voltages. The diode runs
  at high overdrive and rises with temperature while the comparator PMOS falls,
  so the process and temperature terms partly cancel at the coupled corners.
- dvdd detector. dvdd drives the gate of a 0.5u/5u HV NMOS that pulls
  ``dvdd_low`` down against a PMOS copy. At this size and current the device
  sits near its zero-temperature-coefficient point, so the 0.95 V threshold
  moves by less than 40 mV over the three corners. dvdd drives only a gate, so the
  detector takes no current from the logic supply. ``dvdd_low`` is precharged
  high in power-down.
- Start-up qualifier. An inverter on ``kick`` holds ``ready_bias`` at vss until
  the kick capacitor has charged, which is after the injector has let go and
  the detector references have settled.

``ready_bias`` is a 5u/2u NMOS diode fed by a PMOS copy. Any of the three
fail signals, or ``en_n``, shorts it to vss. The level_down block mirrors it
into the logic domain, so ``ready_n`` goes low only while the core runs and
both supplies are above their thresholds.

Ports
-----

============ ======= =====================================================
Port         Level   Function
============ ======= =====================================================
avdd         supply  analog supply
dvdd         supply  logic supply, sensed by a gate only
vss          supply  ground
en           avdd    high runs the bias
en_n         avdd    complement of ``en``, high is power-down
ib_in        sink    2.5 uA at tt from the input-stage PMOS diode
ib_s2        sink    2.5 uA at tt from the stage-2 PMOS diode
ib_out       sink    5 uA at tt from the output-stage PMOS diode
ready_bias   analog  NMOS gate voltage for level_down, vss when not ready
============ ======= =====================================================

Testbenches
-----------

``benches/blocks/bias.sp`` (bench ``blk_bias``) loads each sink with an
sg13_hv_pmos diode from avdd and drives ``en`` and ``en_n`` through 10 kohm
with 5 ns edges. It includes level_down to read ``ready_n``. The sink and
supply currents are averaged over an enabled window, the power-down current is
taken 15 us after a disable, and the thresholds are the supply values where
``ready_n`` falls during a 100 us ramp of avdd (2.3 V to vdd) and of dvdd
(0.7 V to dvdd).

``benches/startup.sp`` (bench ``startup``) starts two loaded copies of the bias
from all nodes at zero. One is enabled at 5 us with avdd already up, and the
other has ``en`` tied to avdd through 100 kohm while avdd ramps from 0 to vdd
in 100 us. ``settle_us`` is the time from the enable edge, or from the end of
the ramp, until ``ib_out`` stays within 1 % of its final value. A value of 0
means the ramped copy had settled before the ramp ended. The deck takes about
10 s of CPU.

Results
-------

From ``signoff sim signoff/anntrim.toml blk_bias --corner C`` and
``signoff sim signoff/anntrim.toml startup --corner C`` on the schematic.

==================== ======= ======= ======= ======
Figure               tt      ss_cold ff_hot  Unit
==================== ======= ======= ======= ======
ib_out_ua            4.99    3.62    6.63    uA
ib_in_ua, ib_s2_ua   2.50    1.81    3.31    uA
avdd_enabled_ua      21.4    15.6    28.3    uA
dvdd_enabled_ua      0.75    0.50    1.06    uA
powerdown_ua         0.0003  0.0001  0.0087  uA
avdd_threshold_v     2.690   2.642   2.783   V
dvdd_threshold_v     0.958   0.983   0.944   V
settle_us, enable    1.35    1.57    1.15    us
settle_us, ramp      0       0       0       us
==================== ======= ======= ======= ======

The avdd current includes the 10 uA that the three sinks draw through their
load diodes and about 1.4 uA for the detectors. The dvdd current is the
level_down pull-up while ready.

Over 30 mismatch seeds at tt the avdd threshold spans 2.658 to 2.723 V (sigma
16 mV), the dvdd threshold 0.944 to 0.972 V (sigma 7 mV) and ``ib_out`` 4.73 to
5.23 uA (sigma 2.3 %).

At the crossings the thresholds are 2.870 V and 0.994 V at ss, 85 C and
2.514 V and 0.919 V at ff, -40 C. The avdd threshold has a positive temperature
coefficient of about 2 mV/K, so ff cold sits only 14 mV above the 2.5 V floor.
A stack with a weak-inversion diode under a 0.3u/5u diode and a 0.9u/3u
comparator PMOS was flat in temperature and gave 2.60 to 2.90 V over all five
cases, but it put the ss_cold threshold 0.1 V under the 3.0 V supply. We kept
the present sizing because it leaves more room at the binding corners.

Design failures
---------------

- First core resistor too short (``blk_bias``, tt). With 40 um of rppd
  ``ib_out`` came out at 8.8 uA. The NMOS pair is in moderate inversion, so the
  current is well above UT ln 8 / R. The resistor was lengthened to 64 um.
- Start-up hung on a slow ramp (``startup``, ss_cold). The ramped copy ended at
  77 pA. ``kick`` had only a few fF, so subthreshold current in its copy PMOS
  charged it during the first volt of the ramp and closed the injector before
  the core could run. A 150 fF cap_cmim on ``kick`` fixed it, and the core now
  starts near 1.1 V of avdd.
- ``ready_n`` pulsed low on enable below the avdd threshold (``blk_level_down``
  deck run with avdd at 2.5 and 2.6 V, tt). ``avdd_ref`` starts from vss, so
  the comparator PMOS reads a good supply until the reference current is up,
  and ``ready_n`` fell for about 0.1 us. Precharging ``avdd_ref`` to avdd did not
  help, because its diode discharged the node below its working level before
  the core current arrived. The start-up qualifier on ``kick`` now holds
  ``ready_bias`` low for the first microsecond, and ``dvdd_low`` is precharged
  high. The ``ready_n_low_avdd_min_v`` and ``ready_n_low_dvdd_min_v`` figures of
  ``blk_level_down`` cover it.

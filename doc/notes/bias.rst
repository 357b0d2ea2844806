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

Both detectors take their currents from the core and stop with it. The
supply limits are 3.0 V and 1.08 V, and below 2.5 V of avdd or 0.8 V of dvdd
``ready_n`` must read not ready, so the thresholds must lie inside those two
windows at every corner, crossing and temperature.

The avdd detector compares two emitter-base drops of substrate PNPs with a
PTAT voltage in rppd.

- Reference. A PMOS from ``pgate`` of the core's own size (8u/4u, two
  fingers) copies a full branch, 4.5 uA at tt, into nine 0.5u/64u rppd
  segments (about 297 kohm). ``ptat`` sits at 1.3 V at tt. The copy current is
  the core's gate-voltage difference over its own rppd, so the product does
  not follow the sheet resistance.
- Supply side. Two pnpMPA devices (2 um2 emitters, collectors on the
  substrate) hang from avdd as a follower pair, so ``stack`` sits two
  emitter-base drops under avdd. A 1u/2u sink on ``ngate`` takes the base
  current of the lower one, 0.13 uA at tt, which puts 0.6 uA through the upper
  one. The PNP current only enters the threshold through a logarithm, so the
  sink needs no accuracy.
- Comparator. An NMOS pair (2u/4u, 2.5 mV sigma offset) on a 5u/2u tail
  compares ``stack`` with ``ptat`` into a 1u/2u PMOS mirror. ``avdd_ok`` goes
  high, and ``avdd_low`` low, once avdd is above 2 VEB + I R.
- Hysteresis. While ``avdd_low`` is high a second sink of the same size
  doubles both PNP currents, so the rising threshold sits 2 UT ln 2 (36 mV at
  27 C) above the falling one. Noise smaller than that on avdd cannot make
  ``ready_n`` chatter on a slow ramp.

The PNP drops fall with temperature and ``ptat`` rises by 0.29 %/K. The core
current is a little less than PTAT and the pnpMPA gain rises with
temperature, so the cancellation is not complete and the threshold keeps
about +0.9 mV/K (2.708 V at -40 C to 2.818 V at 85 C, tt). Most of the
remaining process spread comes from the passives. The core NMOS are in
moderate inversion, so at the higher current that bcs passives give, the
core's gate-voltage difference and ``ptat`` with it are about 4 % larger than
with wcs passives (operating points of the cell at avdd 2.75 V, tt devices,
27 C). Between ss and ff devices ``ptat`` moves by about 1 %.

In power-down ``en_n`` holds ``avdd_ok`` and ``ptat`` at vss. The copy, the
sinks and the tail are off with the core, and the PNPs carry no current with
their base sink open. The avdd detector draws about 5.7 uA at tt while
enabled.

The dvdd detector is unchanged in form. dvdd drives the gate of a 1.2u/10u HV
NMOS that pulls ``dvdd_low`` down against a 1u/4u PMOS copy. At this size and
current the device sits near its zero-temperature-coefficient point, so the
threshold moves by at most 7 mV between -40 C and 85 C at each locked corner.
Its spread comes from the device threshold voltage and from the sheet
through the copy current. dvdd drives only a gate, so the detector takes no
current from the logic supply. ``dvdd_low`` is precharged high in power-down.

The start-up qualifier is an inverter on ``kick``. It holds ``ready_bias`` at
vss until the kick capacitor has charged, which is after the injector has
let go and the detector references have settled. Note that the avdd detector
reads good for about 0.1 us after an enable even on a low avdd, because
``ptat`` starts at vss and the PNP sink is still weak. With avdd at 2.5 V that
pulse ended at least 0.47 us (ss_bcs_hot) before the qualifier released, at
every locked corner and crossing, in copies of the ``blk_level_down`` deck
with measures added on ``avdd_ok`` and ``kick_n``.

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
supply currents are averaged over an enabled window, and the power-down
current is taken 15 us after a disable. The thresholds are the supply values
where ``ready_n`` crosses 0.4 V during 100 us ramps, which are avdd from 2.3 V
to vdd (``avdd_threshold_v``), dvdd from 0.7 V to dvdd (``dvdd_threshold_v``)
and avdd from vdd back to 2.3 V (``avdd_release_v``). ``ready_n_held_max_v``
and ``ready_n_released_min_v`` are the extremes of ``ready_n`` from 1 us after
each avdd crossing to the end of its ramp, so a chattering output shows up
in them. A detector that never trips leaves its measure empty, and signoff
then voids the run, as it did for the earlier detector at ss_bcs_hot.

The 10 mV/us ramps read each avdd threshold a few mV late. A copy of the deck
with 1 mV/us ramps gave 2.750 V rising and 2.709 V falling at tt, against
2.755 V and 2.702 V from the bench.

``benches/startup.sp`` (bench ``startup``) starts two loaded copies of the bias
from all nodes at zero. One is enabled at 5 us with avdd already up, and the
other has ``en`` tied to avdd through 100 kohm while avdd ramps from 0 to vdd
in 100 us. ``settle_us`` is the time from the enable edge, or from the end of
the ramp, until ``ib_out`` stays within 1 % of its final value. A value of 0
means the ramped copy had settled before the ramp ended. The deck takes about
10 s of CPU.

Results
-------

From ``signoff sim -j 2 --out /tmp/detector/final_locked signoff/anntrim.toml
blk_bias --corner tt,ss_cold,ff_hot`` and from the startup bench in
``/tmp/detector/final_ld``, on the schematic.

==================== ======= ======= ======= ======
Figure               tt      ss_cold ff_hot  Unit
==================== ======= ======= ======= ======
ib_out_ua            4.99    3.62    6.63    uA
ib_in_ua, ib_s2_ua   2.50    1.81    3.31    uA
avdd_enabled_ua      25.8    18.5    35.1    uA
dvdd_enabled_ua      0.75    0.50    1.06    uA
powerdown_ua         0.0007  0.0003  0.0097  uA
avdd_threshold_v     2.755   2.672   2.865   V
avdd_release_v       2.702   2.628   2.805   V
dvdd_threshold_v     0.933   0.968   0.909   V
settle_us, enable    1.38    1.59    1.17    us
settle_us, ramp      0       0       0       us
==================== ======= ======= ======= ======

The avdd current includes the 10 uA that the three sinks draw through their
load diodes, about 5.7 uA for the avdd detector and 1.2 uA for the dvdd
detector and the ready gate. The dvdd current is the level_down pull-up while
ready. On every avdd ramp of every run below, ``ready_n`` stayed within 6 uV
of vss after its fall and at dvdd after its rise.

Detector thresholds
~~~~~~~~~~~~~~~~~~~

Rise and Release are ``avdd_threshold_v`` and ``avdd_release_v``. The margins
are in mV, to 3.0 V from the rising threshold and to 2.5 V from the release,
and for dvdd to 1.08 V and 0.8 V. All figures are from the schematic. The
runs are

- ``final_locked``: ``signoff sim -j 2 --out /tmp/detector/final_locked
  signoff/anntrim.toml blk_bias --corner tt,ss_cold,ff_hot``,
- ``final_temps``: the same at ``--at temp=-40,85``, in
  ``/tmp/detector/final_temps``,
- ``final_cross``: ``signoff sim -j 2 --out /tmp/detector/final_cross
  benches/crossings.toml blk_bias --corner`` with the five crossings.

The locked corners keep their own supplies (tt 3.3 V, ss_cold 3.0 V, ff_hot
3.6 V) at both temperature ends.

=========== ======= ===== ===== ======= ====== ====== ===== ======= ====== ============
Corner      Devices Temp  Rise  Release To 3.0 To 2.5 dvdd  To 1.08 To 0.8 Run
=========== ======= ===== ===== ======= ====== ====== ===== ======= ====== ============
tt          tt, typ 27 C  2.755 2.702   245    202    0.933 147     133    final_locked
tt          tt, typ -40 C 2.708 2.661   292    161    0.935 145     135    final_temps
tt          tt, typ 85 C  2.818 2.758   182    258    0.937 143     137    final_temps
ss_cold     ss, wcs -40 C 2.672 2.628   328    128    0.968 112     168    final_locked
ss_cold     ss, wcs 85 C  2.771 2.714   229    214    0.965 115     165    final_temps
ff_hot      ff, bcs -40 C 2.746 2.697   254    197    0.902 178     102    final_temps
ff_hot      ff, bcs 85 C  2.865 2.805   135    305    0.909 171     109    final_locked
ff_hot_low  ff, bcs 85 C  2.863 2.808   137    308    0.903 177     103    final_cross
ss_bcs_cold ss, bcs -40 C 2.753 2.711   247    211    1.005 75      205    final_cross
ss_bcs_hot  ss, bcs 85 C  2.880 2.824   120    324    1.017 63      217    final_cross
ff_wcs_hot  ff, wcs 85 C  2.762 2.699   238    199    0.860 220     60     final_cross
ff_wcs_cold ff, wcs -40 C 2.665 2.622   335    122    0.861 219     61     final_cross
=========== ======= ===== ===== ======= ====== ====== ===== ======= ====== ============

Mismatch over 30 fixed seeds (``--samples 30``), in
``/tmp/detector/final_mc`` for the locked corners and
``/tmp/detector/final_mcx`` for the two crossings at the window ends. Sigma is
the sample standard deviation, and the worst seed is the highest rising
threshold for 3.0 V and the lowest release for 2.5 V (dvdd: highest and
lowest threshold).

=========== ======= ====== ================ ================ ====== ===== ================ ================
Corner      Rise    Sigma  Highest rise     Lowest release   dvdd   Sigma Highest dvdd     Lowest dvdd
            mean V  mV     V (seed)         V (seed)         mean V mV    V (seed)         V (seed)
=========== ======= ====== ================ ================ ====== ===== ================ ================
tt          2.759   16.5   2.791 (17)       2.675 (21)       0.934  3.3   0.940 (11)       0.928 (1)
ss_cold     2.677   17.0   2.709 (17)       2.602 (15)       0.968  3.4   0.975 (11)       0.962 (1)
ff_hot      2.869   16.3   2.901 (17)       2.777 (21)       0.909  3.4   0.915 (11)       0.903 (1)
ss_bcs_hot  2.883   16.3   2.914 (17)       2.796 (21)       1.017  3.5   1.024 (11)       1.012 (1)
ff_wcs_cold 2.670   17.2   2.702 (17)       2.596 (15)       0.861  3.4   0.868 (11)       0.855 (1)
=========== ======= ====== ================ ================ ====== ===== ================ ================

The 3-sigma spread of both avdd thresholds is 49 to 53 mV and that of the dvdd
threshold 10 mV. The avdd spread follows ``ib_out`` seed by seed (seed 21 is
the lowest in both), so it is the mismatch of the core itself that the
reference copies. The worst seeds keep 86 mV under 3.0 V (ss_bcs_hot) and
96 mV over 2.5 V (ff_wcs_cold), and the dvdd threshold 56 mV under 1.08 V. The
kit gives pnpMPA no local mismatch, so the seeds leave out any mismatch of the
PNP drops.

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
  deck run with avdd at 2.5 and 2.6 V, tt). ``avdd_ref`` of the earlier
  detector starts from vss, so the comparator PMOS reads a good supply until
  the reference current is up, and ``ready_n`` fell for about 0.1 us.
  Precharging ``avdd_ref`` to avdd did not help, because its diode discharged the node below its working level before
  the core current arrived. The start-up qualifier on ``kick`` now holds
  ``ready_bias`` low for the first microsecond, and ``dvdd_low`` is precharged
  high. The ``ready_n_low_avdd_min_v`` and ``ready_n_low_dvdd_min_v`` figures of
  ``blk_level_down`` cover it.
- The avdd threshold rode on the bias current (``blk_bias`` at the crossings of
  ``benches/crossings.toml``). The earlier detector added the gate voltage of a
  0.3u/32u diode at high overdrive to that of a 1u/2u comparator PMOS, both fed
  by copies of the core current, which follows the rppd sheet. At ss_bcs_hot no
  threshold was found up to 3.0 V and at ff_wcs_cold it was 2.378 V. The PNP
  and PTAT detector above replaced it.
- One PNP under the rppd tripped early when hot (the ``blk_bias`` deck run by
  hand with a trial cell, ff_hot). With one PNP from avdd and the other under
  the rppd string the temperature terms cancel better, but ``ptat`` then sits
  one emitter-base drop (0.6 V at 85 C) under avdd. The PMOS copy left
  saturation as avdd fell, ``ptat`` followed it down and the threshold came out
  at 2.52 V. Both PNPs now hang from avdd and ``ptat`` stays near 1.3 V.
- The avdd detector drew 0.49 uA in power-down (the same trial deck,
  ff_wcs_cold). With ``avdd_ok`` held at vss and ``ptat`` floating at 0.66 V,
  the comparator pair conducted backwards from the mirror into the held
  output. ``ptat`` is now held at vss too, and the bias draws 0.36 nA there.
- The dvdd threshold came out at 1.052 V at ss_bcs_hot (``blk_bias``,
  crossings), 28 mV under 1.08 V, once the new avdd detector let the dvdd ramp
  be measured there. The sensing NMOS went from 0.5u/5u to 1.2u/10u, which
  brings ss_bcs_hot to 1.017 V and ff_wcs_hot to 0.860 V, and its larger area
  cuts the mismatch sigma at tt from 7 mV to 3.3 mV.

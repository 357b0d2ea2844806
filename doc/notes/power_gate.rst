Power gate
==========

The power gate switches the sequencer's supply off with ``en`` and keeps the few
signals that must stay defined in power-down on dvdd. The gate-level sequencer leaks
about 7 nA a cell at ff and 85 C, so its 114 cells alone would use up the power-down
budget. With the gate, the only logic left on dvdd is eight kit cells and 24
minimum NMOS pull-downs.

Header
------

A 200u/0.45u sg13_hv_pmos in 20 fingers connects dvdd to ``vvdd``, the sequencer's
rail, while ``en_n`` is low. Its on-resistance is 57 to 144 ohm over the corners. Without
decoupling, vvdd drooped by about 0.1 V at a clock edge at ff and 85 C. Off, it leaks
1.8 nA at ff and 85 C. We use the thick-oxide device because an LV PMOS of the same on-resistance
leaks more than 5 nA. A 200 fF estimate stands for the rail wiring, and 2 pF of
cap_cmim (36 um square) decouples vvdd, which the header charges in under 1 ns.

Always-on logic
---------------

- ``en_n`` is ``en`` inverted and drives the header gate.
- ``en_seq`` is ``en`` delayed by about 47 ns (50 kohm of rppd into 0.94 pF of
  cap_cmim and an inverter) and ANDed with ``en``. vvdd is up in under 10 ns at
  every corner, so the flops leave reset on a full rail. The fall is not delayed.
- ``run`` is high while ``en`` is high and ``ready_n`` reads ready. Its inverse gates
  the 24 trim-line pull-downs, so no level-shifter input floats while vvdd is off or
  ramping. The sequencer drives the same lines low whenever it is not running, so the
  pull-downs never fight it. Below about 0.3 V of dvdd the nor2 and the inverter leak
  more than they drive, so 54 fF of cap_cmim holds ``run`` at vss and 96 fF from dvdd
  makes ``run_n`` follow a dvdd rise. Both then start in the safe state, and the ready
  bench counts any time either reads otherwise above the logic level (Level down).
- ``clamp`` is ``en`` and (``clamp_seq`` or ``ready_n``), from an o21ai and an
  inverter. The clamp is held on while the bias reads not ready whatever the gated
  domain does, and it is off in power-down. The clamp line has no pull-down, because
  one would fight the sequencer's request while ``ready_n`` is high.
- ``en`` itself drives the bias enable shifter, so the bias does not wait for the
  gated domain.

These cells are placed by hand outside the synthesised netlist, which stays one
single-supply sequencer for the stock flow. Note that the flow's timing does not see
them. The RTL sequencer keeps its state in d_cosim while vvdd is off, which the
gate-level netlist does not, so benches that need the power-down state use the
gate-level sequencer.

Ports
-----

=============== ====== =========================================================
Port            Level  Function
=============== ====== =========================================================
dvdd            supply logic supply, always on
vss             supply ground
en              dvdd   enable pin
ready_n         dvdd   ready from level_down, low while the bias runs on good supplies
clamp_seq       vvdd   the sequencer's clamp request, high until the trims are released
vvdd            supply the sequencer's switched rail
en_seq          dvdd   delayed enable for the sequencer
en_n            dvdd   inverted enable, to the header and the bias enable shifter
clamp, clamp_n  dvdd   to the clamp level shifter
lset, lrst,     dvdd   the 24 trim set and reset lines, pulled low unless ``run``
rset, rrst
=============== ====== =========================================================

Results
-------

The change was reviewed before it was built (Design review, "Review of the power gate").
The supply and ramp benches use the gate-level sequencer and the wake bench the RTL
sequencer in d_cosim. "CI run" is the clean-clone ``.ci/run`` of commit 095afd2 on
2026-12-26.

=================== ====================================== ======================================
Figure              Value                                  Run
=================== ====================================== ======================================
powerdown current   0.074 uA (ff_hot, 85 C), 0.035 uA      supply, CI run of commit 095afd2
                    (tt, 85 C), 0.026 uA (ss_cold, 85 C)
enabled current     109.0 uA (tt)                          supply, CI run
wake time           6.36 to 7.47 us (tt), 7.45 to 7.57 us  wake, CI run
                    (ss_cold), 6.68 to 7.32 us (ff_hot)
ready as the cells  run and run_n never read ready above   blk_ready, CI run
see it              the logic level, at every corner
fast supply ramps   0 changes at tt and ff_hot, no figure  ramp, CI run (Supply ramps)
                    at ss_cold
=================== ====================================== ======================================

The supply and wake figures are on the extracted input stage with the other blocks from
their schematics. The powerdown figure at ff_hot was 0.068 uA before the bias cell took
its PNP detector (``signoff sim ... supply --corner ff_hot``, schematic core).

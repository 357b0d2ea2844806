Sequencer
=========

The sequencer (``rtl/sequencer.sv``) drives the 24 set and reset lines of the trim level
shifters and the clamp request. It runs on vvdd behind the power gate's header, so it has
no supply in power-down, and its ``en`` port is ``en_seq`` from the power gate (``en``
delayed by about 47 ns on the rise). The power gate's always-on cells make the bias enable,
the final clamp (``en`` and (request or ``ready_n``)) and the 24 line pull-downs, so the
sequencer itself only decides when the trims and the clamp are released.

A wake goes through these steps:

- ``en`` rises. The enable synchroniser releases two edges later and the enable age starts
  counting edges.
- The bias reports good supplies (``ready_n`` falls). The run synchroniser, reset by
  ``run`` = ``en`` and not ``ready_n``, releases two edges later.
- At the next edge the age is compared with AgeLimit. A normal start loads the left
  ladder's lines at that edge. A late start first counts RampHold cycles.
- One edge after the left ladder, the right ladder's lines are loaded.
- ClampCount edges after the right ladder, the clamp request falls.

Each ladder's lines are loaded once, from the trim pins as they are at that edge, and then
hold. A pin that moves afterwards cannot move a driven line. At most six level shifters
switch on one edge, because each ladder has six segments and exactly one of each
segment's set and reset lines rises.

Release timing
--------------

Edges are counted from the first rising clock edge after ``ready_n`` falls (edge 1). If
``ready_n`` is already low when ``en`` rises, they are counted from ``en`` instead. The
clock is 1 MHz and ``ready_n`` falls 1.0 to 1.6 us after ``en`` at the three corners.

==================================== ====== ==================== ====================
Step                                 Edge   After ready_n falls  After en
==================================== ====== ==================== ====================
run synchroniser released            2      1 to 2 us            2.0 to 3.6 us
left ladder's lines driven           3      2 to 3 us            3.0 to 4.6 us
right ladder's lines driven          4      3 to 4 us            4.0 to 5.6 us
clamp request falls (ClampCount 1)   5      4 to 5 us            5.0 to 6.6 us
==================================== ====== ==================== ====================

A late start moves the last three rows by RampHold (2048) cycles, about 2 ms. The clamp
request now falls one edge later than with the earlier combinational release, which
dropped the clamp at edge 4.

Clock and resets
----------------

Every flop is a kit sg13g2_dfrbpq_1 with an asynchronous reset. No plain gate sits in the
clock path. The two synchronisers and the enable age run on ``clk`` itself. The release
step counter, the left ladder's lines and the right ladder's lines each have a kit
sg13g2_lgcp_1 clock gate, which passes a clock only while that bank has work:

======================= ===== ======================== ================== =======================
Register                Flops Reset (asynchronous)     Clock              Function
======================= ===== ======================== ================== =======================
``enable_sync``         2     ``en`` low               ``clk``            enable synchroniser
``run_sync``            2     ``run`` low              ``clk``            ready synchroniser
``age``                 2     ``enable_sync[1]`` low   ``clk``            enable age, held at 3
``step``                12    ``run_sync[1]`` low      step gate          release steps and hold
``clamp_request``       1     set by ``run_sync[1]``   step gate          clamp request
                              low
``left_lines``          12    ``run_sync[1]`` low      left gate          ``lset``, ``lrst``
``right_lines``         12    ``run_sync[1]`` low      right gate         ``rset``, ``rrst``
======================= ===== ======================== ================== =======================

The step gate is enabled while the run synchroniser is released and the clamp request is
still high. The left gate is enabled for the one cycle before the left ladder's release
(step 0 on a normal start, step RampHold on a late one), and the right gate for the cycle
after it. Both resets are asserted at once from the pins and released at a clock edge, so
every flop but the four synchroniser flops leaves reset just after an edge. A reset only
ever drops the lines to 0 and raises the clamp request, which is the safe direction. A
line rises only at a rising clock edge.

We gate the banks rather than clock every flop with ``clk`` because the gate-level
sequencer is simulated as transistors in the whole-circuit benches. The cost of such a
run grows with the number of devices, since every device is evaluated at every time step.
Ungated line flops would each need an enable multiplexer, 24 more cells. With the gates,
37 of the 43 flops see a clock only during a release, and the netlist holds 1868
transistors. The earlier 19-flop sequencer held 1160.

Enable age
----------

The age counts edges from the release of the enable synchroniser and stops at AgeLimit
(3). A ready is late if the age has reached AgeLimit at the first edge after the run
synchroniser's release (``age >= AgeLimit``). The counter cannot wrap, so a power-up
value can only make a ready late. A late ready waits RampHold cycles, longer than the
slowest supply ramp (1 ms), before the left ladder is released.

With both synchronisers two flops long, the age at the decision is the number of edges
between the first edge after ``en`` and the first edge after ``ready_n`` falls. For a
delay d between the two, that is the floor or the ceiling of d in microseconds, depending
on the clock phase. A start is therefore normal for certain when d is at most 2 us and
late for certain when d is above 3 us.

- A normal wake has d of 1.0 to 1.6 us, so it is never late. AgeLimit 2 would make a
  wake with d above 1 us late at some phases.
- With ``en`` tied to dvdd, a dvdd ramp must either be late or release after it ends.

The table works that case through at ff_hot, where ``ready_n`` falls earliest in the
ramp. The ramp goes from 0 to 1.32 V in the time T. The enable age counts from dvdd 0.2 V
(an estimate of where the kit's flops first see ``en`` at ff and 85 C), and ``ready_n``
falls at the later of dvdd 0.909 V (the bias note's dvdd threshold at ff_hot) and 1.17 us
after the bias enable shifter sets at 0.6 V. A normal start releases the left ladder 2 us
after ``ready_n`` at the earliest.

======== ============ ============= ======== ============ ================= ============
Ramp T   Age counts   ready_n falls d        AgeLimit 3   Earliest release  AgeLimit 4
======== ============ ============= ======== ============ ================= ============
2 us     0.30 us      2.08 us       1.78 us  normal       4.08 us           normal
3 us     0.45 us      2.53 us       2.08 us  either       4.53 us           normal
4 us     0.61 us      2.99 us       2.38 us  either       4.99 us           normal
5 us     0.76 us      3.44 us       2.69 us  either       5.44 us           normal
6 us     0.91 us      4.13 us       3.22 us  late         6.13 us           either
7 us     1.06 us      4.82 us       3.76 us  late         6.82 us           either
8 us     1.21 us      5.51 us       4.30 us  late         7.51 us           late
10 us    1.52 us      6.89 us       5.37 us  late         8.89 us           late
15 us    2.27 us      10.33 us      8.06 us  late         12.33 us          late
======== ============ ============= ======== ============ ================= ============

With AgeLimit 3, every ramp that can start normally (up to about 5.6 us) releases after
it has ended, and every longer ramp is late. With AgeLimit 4, ramps of 6.5 to 7.4 us can
start normally and release before the end (7 us ramp, release at 6.82 us). The same
working at tt (dvdd threshold 0.933 V, 1.38 us) and ss_cold (0.968 V, 1.59 us) leaves no
early release for AgeLimit 2 to 4, because ``ready_n`` falls later in the ramp there.

The rule rests on the enable age counting from early in the ramp. At ff_hot it holds at
every clock phase as long as the flops count from dvdd 0.30 V or lower (0.54 V at tt,
0.81 V at ss_cold). If they only count from 0.35 V, ramps of 6.5 to 7.0 us at ff_hot can
start normally at some phases and release the left ladder just before dvdd reaches its
final value.

Two one-off ngspice runs (not kept) took the power gate and the gate-level sequencer as
kit transistors through such ramps at ff and 85 C, with ``en`` and the clock following
dvdd through 50 ohm and ``ready_n`` falling at the time the table gives:

- 7 us ramp, ``ready_n`` at 4.82 us: the age had counted to 3 by 4.3 us, the run
  synchroniser released at 6.3 us, and the start was late (no line driven by 12 us).
- 5 us ramp, ``ready_n`` at 3.44 us: the first edge to see ``en`` was at 1.3 us (dvdd
  0.34 V), the age reached 3 at 5.3 us, and the start was late as well (no line driven by
  10 us), where the table allows either outcome.

Each run took about 150 CPU s. They do not sweep the clock phase, so the 6.5 to 7.0 us
window above is not closed by simulation.

Ports
-----

============ ========= ==========================================================
Port         Direction Function
============ ========= ==========================================================
en           input     ``en_seq`` from the power gate, high runs the sequencer
clk          input     1 MHz bench clock
ready_n      input     low while the bias runs on good supplies
trim_sign    input     sign of the trim code, static while ``en`` is high
trim[4:0]    input     magnitude of the trim code, static while ``en`` is high
clamp        output    clamp request, high until the release
lset[5:0]    output    left ladder set lines, high turns a segment's switch on
lrst[5:0]    output    left ladder reset lines, high turns it off
rset[5:0]    output    right ladder set lines
rrst[5:0]    output    right ladder reset lines
============ ========= ==========================================================

A code c (``trim_sign`` set for negative) leaves 31 - c units in the left ladder and
31 + c in the right. A segment's switch is on, and its set line driven, where the segment
is out of the ladder. Every line is low, and the clamp request high, while ``en`` is low
or ``ready_n`` high.

Verification
------------

The logic bench (``python3 -m anntrim.logic``, bench ``logic``) compiles two testbenches
in Icarus. ``benches/logic/sequencer_tb.sv`` compares the RTL with a reference model
(``benches/logic/sequencer_model.sv``) written from the behaviour above, at every clock
phase and after every input change. It also checks:

- the release edges of both ladders and the clamp for codes, leads, ready drops and en
  pulses next to a clock edge,
- ``en`` rising at each nanosecond of the 1000 ns period (half a nanosecond off the
  grid), with ``ready_n`` already low or falling 1.0 or 1.6 us later, where every start
  must be normal and on its exact edge, followed by an ``en`` low pulse at the same phase
  that must clear the lines at once and restart the count,
- that every change of a set or reset line away from 0 comes at a rising clock edge,
- that the lines keep their code when the pins move.

``benches/logic/reset_tb.sv`` powers the RTL up 32 times from random flop states, with
``en`` low and with ``en`` tied high, and fails on any unknown output.

Results
~~~~~~~

================================= ============================================ ====================
Figure                            Value                                        Run
================================= ============================================ ====================
sequencer_tb                      0 failures in 270,415 checks, 26,220 line    logic, RTL in Icarus
                                  rises timed, 1000 en phases
reset_tb                          0 failures in 316,592 checks, 0 unknown      logic, RTL in Icarus
                                  outputs over 32 power-ups
clamp count off by one (fault)    6,497 failures (6,433 and 64)                logic, patched copy
synthesised cells                 119 (43 flops, 3 clock gates)                ``make rtl``
supply_enabled                    110.57 uA, tt                                supply
supply_powerdown                  0.0342 uA, tt at 85 C                        supply
supply CPU time                   1115 s for both runs, 28 us each             supply
wake_time                         6.55 to 6.68 us (tt), 6.67 to 7.37 us        wake
                                  (ss_cold)
================================= ============================================ ====================

The logic figures come from ``python3 -m anntrim.logic /tmp/seq/logic``, and the fault
from the same command on a copy of the tree with
``tests/faults/clamp_count_off_by_one.patch`` applied. The supply figures come from
``signoff sim signoff/anntrim.toml supply --corner tt --out /tmp/seq/supply`` with the
gate-level sequencer as kit transistors, the extracted input stage and the other blocks
from their schematics. The CPU time is the user time of that command, which runs tt at
27 C and at 85 C side by side. The wake figures come from ``signoff sim
signoff/anntrim.toml wake --corner tt --out /tmp/seq/wake_tt`` and the same at ss_cold
(``--out /tmp/seq/wake``), with the RTL sequencer in d_cosim, the extracted input stage and
the other blocks from their schematics. Each corner's three wakes released the clamp about
6.0 us after ``en``, one edge later than the combinational release, whose wake_time was
5.59 to 6.36 us over the three corners. The flow's
figures are in ``doc/notes/sequencer_flow.rst``.

Design failures
---------------

The clock gate cut runt pulses
  Cause: the earlier sequencer gated its clock with ``clk & en``, so an ``en`` edge while
  the clock was high gave the flops a short edge, counted at once. Fix: the synchronisers
  and the age run on ``clk`` itself, and the banks that idle use the kit's latch-based
  clock gate, whose enable changes only while the clock is low.

Resets were released without a synchroniser
  Cause: ``en`` and ``en`` and not ``ready_n`` both released the flops asynchronously, so a
  release next to an edge could leave part of a counter reset and part counting. Fix: two
  reset synchronisers, and every other flop takes its reset from one of them.

The trim lines were combinational
  Cause: each line was a function of the count, the trim pins, ``en`` and ``ready_n``, so
  it could glitch while the count or the pins moved, and a glitch on a set line can flip a
  cross-coupled level shifter. Fix: every line and the clamp request are flops, and each
  ladder's lines are loaded once.

The enable age was too short for a dvdd ramp
  Cause: with ``en`` tied to dvdd and a 15 us ramp at ff_hot, the age at the ready was
  about 6 against an AgeLimit of 7, so the trims were released at about 13 to 14 us while
  dvdd still ramped. Fix: the age counts from the synchronised ``en`` with AgeLimit 3 and
  a saturating compare (the table above).

The reference model's outputs stayed unknown
  Cause: the model's output block was an ``always @*``, which does not run at time zero,
  so the outputs stayed X until an input moved. Fix: ``always_comb``.

The reset test could not scramble the line flops
  Cause: ``$deposit`` on an output port of the RTL changed the port's net and not the
  flop behind it, and ``$deposit`` ignores X, so the synchronisers never passed through
  the unknown state that the scramble relied on. Fix: the lines are held in internal
  registers (``left_lines``, ``right_lines``, ``clamp_request``), and the scramble takes
  the synchronisers through 1 before their drawn value, so that a drawn 0 gives the
  downstream flops their reset edge.

The reset test compared both ladders at once
  Cause: in the lagging case the check expected every driven line to match the model, but
  the right ladder follows the left by one edge, so a start that lagged the model showed
  its left ladder alone. Fix: each ladder is compared with the model's on its own.

The gate-level sequencer costs more to simulate
  Cause: the 24 line flops and the 12-bit step counter bring the netlist from 1160 to
  1868 transistors. The sequencer alone, at tt with 1 MHz clock, dvdd steady and a 2 ns
  time-step limit, took 184 CPU s for 6 us against 97 CPU s for the 19-flop sequencer,
  in one-off ngspice runs not kept. Not fixed: registered lines need a flop each, and
  clock gating already keeps the enable multiplexers out.

Checks not made
---------------

- The whole-circuit ramp bench counted no change at tt and ff_hot with this sequencer on
  its own branch, and 0 at tt and ff_hot in the CI run of commit 095afd2. It has no figure
  at ss_cold, where the gate-level transients stop (Supply ramps, Results).
- The dvdd ramps of the enable-age table were simulated at two ramp times at ff_hot only,
  at one clock phase each.

Sequencer through the stock flow
================================

The sequencer (``rtl/sequencer.sv``) is taken through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2) by ``python3 -m anntrim.flow``,
the command bench ``flow``. The set-up is ``flow/config.mk`` and ``flow/constraint.sdc``. The
bench then runs the flow's own KLayout DRC (``make drc``, the platform's minimal deck) and
times the routed result with ``flow/slack.tcl``.

Set-up
------

- Synthesis reads the SystemVerilog with slang. The flow loads the slow (1.08 V, 125 C) and
  fast (1.32 V, -40 C) Liberty together (``CORNERS = slow fast``), so that placement, the
  clock tree and hold repair see both.
- The clock is the 1 MHz bench clock. The SDC derates every cell and wire by 5 % (0.95
  early, 1.05 late). A setup uncertainty of 1 ns is added. Hold gets no uncertainty, only the
  flow's 0.05 ns hold margin, because a 1 ns hold uncertainty cost the clock tree step 101
  hold buffers and stopped it (RSZ-0060) in the first run.
- The clock tree has clusters of 8 at most, since the cells' Liberty limits fanout to 8.
- Metal fill is on, as in the platform's example design.
- The flow runs on one thread, so the routed result is the same from run to run.

Constraints
-----------

en, ready_n, trim_sign and trim[4:0] are false paths. en and ready_n have no clock, and
they reach only the asynchronous resets of the two reset synchronisers (en directly, and
run, which is en and not ready_n). The trim pins are static while en is high and are
sampled once by each ladder's line flops. Every other flop takes its reset from a
synchroniser output, which falls at once and rises just after a clock edge, so OpenSTA
times those resets as recovery and removal checks against clk like any other path
between flops.

A pin that moves next to an edge can only leave the first flop of a synchroniser
metastable, and the second flop gives it a full period to resolve. The result is one
edge more or less in the enable age or in the start of the release, which the age rule
of ``doc/notes/sequencer.rst`` allows for.

The three clock gates are the kit's sg13g2_lgcp_1, instantiated in the RTL, so the flow
builds the clock tree through them and checks their enables against clk. The platform
lists the cell as do-not-use, which only keeps the resizer from adding one.

Every output is held to a fifth of the period (200 ns) against the clock. The level
shifters latch set and reset without a clock, so this only keeps the output routes short.

DRC markers left out
--------------------

The platform's KLayout deck also carries the die's global density rules: AFil.g/g1,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. On a
block of about 140 um they always fire, because the Activ and GatPoly fill and the density
over an 800 um window belong to the chip. They are not counted in ``flow.violations``. The bench
prints their markers apart as ``chip_density_markers`` (12 in the run below with the
flow's metal fill, and 15 without fill in an earlier version, when TM1.c/d and TM2.c/d fire
too). Every other marker of the deck counts, as do the detailed router's DRC errors, the
antenna violations and the max slew, capacitance and fanout violations of the finished
design.

Results
-------

From ``python3 -m anntrim.flow /tmp/seq/flow`` (the command of the ``flow`` bench, one
thread) on the routed sequencer, about 2.5 minutes on one core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - worst setup slack
     - 797.76 ns
     - 798.47 ns
     - flow_setup_slack, at least 0
   * - worst hold slack
     - 0.27 ns
     - 0.12 ns
     - flow_hold_slack, at least 0
   * - violations
     - 0
     -
     - flow_violations, at most 0

The routed block has 182 cells (43 flops, 3 clock gates, 39 hold buffers, 18 clock buffers
and 2 clock inverters) on 11482 um2 of core in a 20794 um2 die. The setup slack is large
because the only timed paths are between flops, through the clock gates' enables and to
the outputs at 1 MHz.

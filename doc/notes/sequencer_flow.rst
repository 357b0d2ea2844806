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

en, ready_n, trim_sign and trim[4:0] are false paths. en and ready_n have no clock. They
reset the flops asynchronously, en gates the clock and both gate the trim drive. The trim
pins are static while en is high. With en given an input delay against the clock, the AND
gate that gates the clock produced a clock-gating hold check of -300 ns, which no
buffering can meet, because en is not meant to be synchronous.

Where an asynchronous release meets a clock edge, the design takes care of it rather than
the timing. A ready_n that falls near an edge is caught by the two-flop synchroniser. An
en that rises while the clock is high gives the age flops an edge as their reset releases,
so the enable age can be one count off, which moves the late-ready decision by one cycle
of the seven. Neither is timed, and neither can move a trim switch while ready_n reads
not ready.

Every output is held to a fifth of the period (200 ns) against the clock, although the
level shifters latch set and reset without one, so that a slow decoder path would show.

DRC markers left out
--------------------

The platform's KLayout deck also carries the die's global density rules: AFil.g/g1,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. On a
125 um block they always fire, because the Activ and GatPoly fill and the density over an
800 um window belong to the chip. They are not counted in ``flow.violations``. The bench
prints their markers apart as ``chip_density_markers`` (13 with the flow's metal fill; 15
without it, when TM1.c/d and TM2.c/d fire too). Every other marker of the deck counts, as do
the detailed router's DRC errors, the antenna violations and the max slew, capacitance and
fanout violations of the finished design.

Results
-------

From ``signoff sim -j 1 --out /tmp/flow/sig signoff/anntrim.toml flow --corner tt`` on the
routed sequencer, about 2 minutes on one core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - worst setup slack
     - 796.74 ns
     - 798.05 ns
     - flow_setup_slack, at least 0
   * - worst hold slack
     - 0.29 ns
     - 0.12 ns
     - flow_hold_slack, at least 0
   * - violations
     - 0
     -
     - flow_violations, at most 0

The routed block has 168 cells (19 flops, 39 hold buffers, 5 clock buffers) on 7804 um2 of
core in a 15695 um2 die. The setup slack is large because the only timed paths are
between flops and to the outputs at 1 MHz.

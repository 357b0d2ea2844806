Design failures
===============

Each failure met while building the whole circuit, with its cause and fix. Failures
of a single block on its own bench are in that block's note under ``doc/notes/``.

Icarus folded the sequencer's outputs into its inputs
-----------------------------------------------------

Seen: in d_cosim, an output of the RTL sequencer that a continuous assignment tied
to an input never changed in ngspice. Cause: Icarus merges such an output into the
input's net, and d_cosim then sees no event on the output. Fix: the d_cosim wrapper
``benches/sequencer_pins.sv`` drives each output from a process of its own.

The RTL flops stayed unknown with en low from time zero
-------------------------------------------------------

Seen: with en held low from the start, the flops of the RTL sequencer stayed X and
the outputs undefined. Cause: the asynchronous reset acts on a falling edge of en,
and a net that starts at 0 has none. Fix: the wrapper passes every input through a
process, which starts it at X, so en low from time zero gives the falling edge that a
real power-up gives.

A parameter named sgn hung ngspice
----------------------------------

Seen: a deck with ``.param sgn=...`` stopped at an interactive prompt instead of
running. Cause: ``sgn`` is a built-in function of ngspice's expression parser. Fix:
the sign parameter is called ``neg``.

The trim bench's decoder read a code late
-----------------------------------------

Seen: in the trim bench's DC sweep of the code, the offset read at a code belonged
to the code before it. Cause: the behavioural decoder ahead of the level shifters is
built of ``floor()``, which gives the solver no derivative, and a swept value that
lands a hair under an integer floors to the code below. Fix: the decoder rounds with
``floor(v(code) + 0.5001)``, and the sweep steps in half codes so that each code
has settled for a point before it is read.

The gate-level sequencer was too slow for the trim search
---------------------------------------------------------

Seen: the chip bench with the gate-level sequencer took minutes for each reading,
and the production trim needs about six readings a side. Cause: every kit cell is a
set of PSP transistors, and each clock edge takes many short time steps. Fix: the
chip and wake benches run the RTL sequencer in d_cosim behind kit buffers on dvdd;
the supply and ramp benches, where the flops' own supply behaviour matters, keep the
gate-level netlist.

The RTL sequencer ran once a process
------------------------------------

Seen: the second reading of the chip bench kept the output at the clamp level. Cause:
d_cosim starts the Icarus VVP once in an ngspice process, and after ``reset`` the RTL
did not run again, so the clamp never released. Fix: each reading of the trim search
runs in a fresh ngspice process; ``anntrim/spice.py`` treats d_cosim's "can not be
reused" and "mismatched xspice" messages as failures.

The gate-level circuit had no DC operating point
------------------------------------------------

Seen: with the gate-level sequencer, the operating point failed in both gmin and
source stepping. Cause: the flops' cross-coupled nodes with the supplies at their full
value give the solver no unique start. Fix: the supply and ramp benches ramp the
supplies from zero with ``uic``, as a real power-up does.

A failed transient printed zero currents
----------------------------------------

Seen: when the supply bench's transient stopped early, its averages over windows past
the stop printed 0 uA. Cause: ngspice's ``meas avg`` over a window with no data
returns zero. Fix: the supply and ramp benches print no figure unless the transient
reached its stop time.

The gate-level benches stalled on the clock node
------------------------------------------------

Seen: the supply and ramp benches stopped with "timestep too small" and trouble
with node ``clk`` or ``en``, at a clock edge after the bias came up or while dvdd was
still low. A looser tolerance only moved the stall later. Cause as first read: the
clock and en reached the kit cells through 1 kohm, which leaves those nodes soft
against the cells' internal switching; the next note shows that this was not the
whole cause. Trapezoidal integration then got the supply bench through
27 C but stalled at the falling en at 85 C (16.05 us), and the ramp bench at 56 us,
again on ``clk``. Fix: both pins come from 50 ohm bench drivers, as from a bench
generator, and the decks keep the project's Gear integration; with that the supply
bench ran to its end at 27 C and 85 C (``signoff sim ... supply --corner tt``,
schematic).

The gate-level transients still stopped at some corners
-------------------------------------------------------

Seen: with 50 ohm pin drivers and Gear integration, the supply bench ran to its end at
tt (27 C and 85 C) and ss_cold (85 C), but at ff_hot (85 C) it stopped at 6.5 us with
"timestep too small", and the ramp bench stopped between 25 us and 46 us, nearly always
at or within a few nanoseconds of a clock edge, after the bias had come up. The node
named is the first free node of the deck (``clk``, ``en`` or ``trim_sign``), and the
r3_cmc resistors report voltages beyond their vmax at the stop, so Newton fails over the
whole circuit rather than at one node. The sequencer alone, as the same kit cells with
the same drivers, ran 40 us at ff_hot without a stop (6.7 CPU s a microsecond).

The tries below are hand-edited copies of the deck that ``signoff sim`` wrote for the
bench (schematic), each run once in ngspice and not kept; the sequencer-alone run above
is such a deck too. Tried on the ramp deck at tt, each stopping at a clock edge: trapezoidal integration
(56 us), trapezoids with xmu 0.4 (3 us), 10 pF on the clock line (41 us), Gear of order
one (26 us), an ideal clock source (40 us), itl4 100 (31 us), abstol 1e-11 (36 us),
abstol with vntol 5e-6 and rshunt 1e12 (6 us), vntol 1e-5 with abstol 1e-11 (34 us),
vntol 5e-5 (3 us), gmin 1e-11 (31 us), KLU (3 us), 50 ns clock edges (2 us), reltol
1e-3 (3 us), a 20 ns or 100 ns step limit (36 us, 42 us), a 1 ns print step (36 us), and,
to find the part, LV input inverters in the level shifters (36 us), the MIM capacitors
as plain capacitors (31 us) and the rppd resistors as plain resistors (46 us). On the
supply deck at ff_hot: reltol 1e-3 (3.5 us), a 20 ns step limit (2.5 us), the trim
level shifters' inputs grounded (6.5 us), the level shifters' MIM capacitors as plain
capacitors (9.5 us); without the twelve trim level shifters it ran through.

Fix: the two gate-level decks tighten reltol to 1e-5, and both then ran to their end
in such copies (ramp at tt in 1870 s for the 133 us sequence, supply at ff_hot in
437 s), and then as the committed benches under ``signoff sim`` at tt and ff_hot. The cost is
about three times the CPU, so the ramp sequence was shortened to 94 us with 3 us fast
ramps. Which device's equations make Newton fail at 1e-4 is not found.
Still open: at ss_cold the ramp bench stopped the same way at reltol 1e-5, at 27 us in
the ``signoff run`` of ``.ci/run`` and at 39 us under ``signoff sim`` and in the next
``.ci/run``, and in hand-edited copies with 10 pF on the clock and en lines (39 us) and
at reltol 5e-6 (4 us), so ramp_changes has no figure there.

Power-down current over its limit at ff_hot
-------------------------------------------

Seen: the supply bench at ff_hot and 85 C reads 0.864 uA in power-down against the
0.5 uA limit: 0.031 uA from avdd and 0.832 uA from dvdd at 1.32 V
(``signoff sim signoff/anntrim.toml supply`` and the ``signoff run`` of ``.ci/run``,
schematic). At tt and 85 C dvdd gives 0.124 uA, at ss_cold and 85 C 0.013 uA. Cause:
the gate-level sequencer, 117 kit cells with 19 flops, leaks about 7 nA a cell at the
fast corner; the clock gate stops its switching but not its leakage, and the plan's
0.2 uA for dvdd did not count the 12-bit count that the 2048-cycle ramp hold needs.
Open: the planned fix switches the sequencer's supply off with en through a header and
keeps only the output gates (an AND with en on each set, reset and clamp line, and the
en inverter for bias_en_n) on dvdd, so that the trims hold and the bias and clamp stay
off; the enable-age count must then start from reset when the header closes.

Trim latches came back in their old state after a short avdd dropout
--------------------------------------------------------------------

Seen: the ramp bench at tt counted 7 switches that turn on in each of windows d, g and
m, the 3 us avdd up-ramps that follow 1 us with avdd at zero (with en high, with dvdd
absent, and with en low); the other eight windows counted none (a hand-edited copy of
the ramp deck at reltol 1e-5, and ``signoff sim ... ramp --corner tt`` on the committed
bench, schematic). The 7 are the switches that code +21 had on before avdd fell, so the
shifters returned to the state they held instead of powering up with out low. Cause,
shown on one level shifter at tt in a one-off ngspice deck (schematic, not kept): after a dropout of 1 us the high latch node still
held 0.28 V (0.24 V after 10 us, 0.19 V after 100 us), and up to about 0.2 V this
outweighed the 14 fF capacitive imbalance, so the latch powered up high after 1 and
10 us and low after 100 us. Fix: the imbalance capacitors grew to about 96 fF each;
in the same one-off deck the shifter then powers up low after a 1 us dropout for
up-ramps of 3 us, 30 us and 1 ms at tt, and for 3 us and 1 ms at ss_cold and ff_hot.
The level-shifter block bench gained the dropout case (``signoff sim ...
blk_level_shifter`` at its three corners: out 0 V after it, peak 0.10 to 0.29 V during
the ramp; set delay 0.8 to 1.7 ns, reset 12 to 14 ns), and the ramp bench then counted
no change at tt and ff_hot (``signoff sim ... ramp`` and ``.ci/run``).

The wake bench started from a fallback operating point
------------------------------------------------------

Seen: the wake bench started with both supplies at their full value, and its operating
point was found only by ngspice's transient fallback, which leaves the level-shifter
latches in whatever state the fallback reaches. Fix, first try: the supplies ramp from
zero over the first microsecond, so the operating point at time zero is the all-zero
state. With that alone, hand-edited copies of the deck that ``signoff sim ... wake
--corner tt`` wrote (schematic, run once each and not kept) stopped with "timestep too
small" in the second wake: at 35.02 us with a 200 ns step limit and ``uic`` (trouble at
``xchip.xana.xls_clamp.sa``), and at 35.005 us, the top of a clock edge, with a 10 ns
step limit with or without ``uic`` and with reltol 1e-5 (trouble at the dvdd source's
current). Cause: the d_cosim output bridges switched the kit buffers with 0.2 ns edges,
which the solver could not follow at that edge. Fix: the bridges' edges are 1 ns, as the
buffers' own inputs would see from a real gate, and the deck keeps the 10 ns default step
limit. The copy then ran to its end at tt, and so did the committed bench under
``signoff sim ... wake`` (5.66 and 5.53 us at tt, and 6.36 us at worst at ss_cold, schematic).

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
still low. Gear integration stalled at the first edges, and a looser tolerance stalled
later. Cause: the clock and en reached the kit cells through 1 kohm, which leaves those
nodes soft against the cells' internal switching. Fix: both come from 50 ohm bench
drivers, as from a bench generator, and the gate-level decks integrate by trapezoids
at the project's tolerance.

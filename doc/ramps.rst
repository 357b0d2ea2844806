Supply ramps
============

The ramp bench (``python3 -m anntrim.ramp``, bench ``ramp`` of ``signoff/anntrim.toml``)
gives the figure of ramp_changes. It runs the whole circuit through each supply case as
a short window, and every run is its own ngspice transient from a defined state. The
runs follow one another inside the bench, one ngspice at a time on one thread. The bench
prints one line a window (``window_b_changes = 0``) and ``changes``, the sum over all
windows. It exits non-zero and prints no figure when a run fails or stops early, when its
table of saved vectors is missing, short or garbled, or when a window does not start in
the state that it needs.

The whole circuit is on transistors in every run: the extracted input stage, the other
blocks from their schematics, and the power gate's always-on cells as kit cells. The
clock and en come from 50 ohm bench drivers whose levels follow dvdd, and the trim pins
are tied to dvdd or ground through 1 kohm. The code is +21, so that the seven switches
that it turns on (sl5, sl4, sl2, sl0, sr3, sr1, sr0) differ from their power-up state.
Fast ramps take 3 us and slow ones 15 us, and a dropout holds its supply at 0 V for 1 us.

Windows
-------

Times are from the start of each run. "Gates" is the gate-level sequencer of
``build/sequencer.spice`` as kit transistors, and "RTL" the sequencer in d_cosim
(``benches/sequencer_cosim.spice`` with ``build/sequencer_pins.vvp``). The RTL is used
only where dvdd is steady through the counted windows. Its runs bring dvdd up from zero
in their first microsecond, before any window.

=== ====== ============ ==================================== ========== ============================ =====
Run Window Time (us)    Supplies                             en         State at start               Model
=== ====== ============ ==================================== ========== ============================ =====
a   a      0 to 4       dvdd up in 3 us, avdd absent         tied       all zero                     gates
b   b      2 to 19      avdd up in 15 us, dvdd up            high       lines low, switches off      RTL
cd  c      9 to 13      avdd down in 3 us, dvdd up           high       trims driven by a start      RTL
cd  d      13 to 17     avdd up in 3 us after 1 us at 0 V    high       avdd at 0 V after c          RTL
lm  l      9 to 13      avdd down in 3 us, dvdd up           low        trims latched by a start     RTL
lm  m      13 to 17     avdd up in 3 us after 1 us at 0 V    low        avdd at 0 V after l          RTL
e   e      7 to 11      dvdd down in 3 us, avdd up           tied       trims driven by a start      gates
fg  f      1 to 5       avdd down in 3 us, dvdd absent       tied       trims latched, from .ic      gates
fg  g      5 to 9       avdd up in 3 us after 1 us at 0 V    tied       avdd at 0 V after f          gates
h   h      2 to 18      dvdd up in 15 us, avdd up            tied       lines low, switches off      gates
jik j      1 to 5       dvdd up in 3 us, avdd up             low        trims latched, from .ic      gates
jik i      5 to 9       dvdd down in 3 us, avdd up           low        trims latched, after j       gates
jik k      9 to 13      dvdd up in 3 us after 1 us at 0 V    low        dvdd at 0 V after i          gates
=== ====== ============ ==================================== ========== ============================ =====

Tied means that en follows dvdd. A start brings both supplies up from zero in 1 us with
en low and raises en at 2.05 us. The sequencer then drives the trims once ready has
passed its synchroniser (by about 5.3 us). In run lm en falls again at 8.05 us, which
leaves the trims latched. Runs fg and jik start from an operating point in which ``.ic``
holds each trim latch (``xchip.xana.xls_*.sa`` and ``.sb``) as coded, with avdd up and
dvdd absent. Every other run starts from zero with ``uic``. A dropout window
shares its run with the down ramp before it, because the up ramp must start from the
charge that the down ramp left on the latches.

At the start of its first window each run is checked: every set and reset line must be
high as coded (above 80 % of dvdd) or low (below 0.3 V), and every switch must read on or
off as the table says. A line that only leakage holds, as with dvdd absent, sits up to
about 0.2 V.

Count
-----

A switch reads on when its gate is above half of avdd and avdd is at least 1.0 V. A
change counts where the later of two samples lies inside the window and has avdd at
1.0 V or more. So a latch that powers up in the wrong state counts, a down ramp counts
until avdd reaches 1.0 V, and the loss of power itself is not a change. ngspice writes
the saved vectors of each run with ``wrdata``, and the bench counts them in Python. The
tests are in ``tests/test_ramp.py``.

Solver
------

The RTL runs use KLU at the project's reltol of 1e-4. The gate-level runs use the default
sparse solver at reltol 1e-5 with Gear integration. A gate-level run that stops with
"timestep too small" is repeated once at reltol 1e-4, and the bench's log names the
setting that gave each count. Every run uses a 10 ns print step and a 200 ns step limit.

Results
-------

From ``signoff sim signoff/anntrim.toml ramp --corner CORNER --out /tmp/ramp/CORNER``
on the current design, with the extracted input stage and the other blocks from their
schematics. CPU is the time of each run's ngspice on one core, and a second figure is a
repeat after a stop.

RESULTS_TABLE

Stops
-----

Run a stopped with "timestep too small" at reltol 1e-5 at tt (1.47 us), and at reltol
1e-4 in hand-edited copies of its deck with the kit's ss and ff corners (1.97 us and
0.92 us), in each case with trouble at ``clk`` and dvdd near 0.55 V. We saved every node of the tt run up to its stop. In the last
20 ns only the sequencer moved: an AND-OR tree of the release count (x56, x57, x62) and
the enable-age flops (x107 to x109) were resolving from their undefined power-up values,
with 0.5 V swings, while vvdd passed 0.5 to 0.6 V behind the header. Nothing oscillated.
The stop time did not move with KLU (1.47 us again), and the same deck ran through with
avdd up from the start. At reltol 1e-4 the tt deck ran through and the ss and ff copies
stopped, and at 1e-5 the reverse, so the bench repeats a stopped gate-level run at the
other tolerance.

At ss_cold run e stopped at both tolerances, the second time at 2.10 us with trouble at
``clk``. That is where en_seq rises and the header brings vvdd up from zero, so the whole
gated domain leaves its undefined state at once, the same cause as in run a. ss_cold has
no figure for that reason.

Runs fg and jik, the two that start with the trims latched, first started from ``.ic``
with ``uic``. With the supplies stepping to their value in the first time step, the
imbalance capacitor of each level shifter (avdd to sa) set every latch to its power-up
state, so the start check failed. With an ``.ic`` on the supplies too, the first time
point failed in the bias's PNP, forward biased by avdd against its grounded base. Both
runs then started from an operating point with the latch nodes held by ``.ic``, which
the gate-level sequencer allows because it sits unpowered. The dvdd run first started
there with dvdd up and en low. At ss_cold that operating point failed in every method
ngspice tries, with a NaN at ``xbias.cmp_mirror`` of the powered-down bias, after
432 CPU s. It now starts with dvdd absent, as run fg does, and brings dvdd up in window
j before the down ramp of window i.

Release timing
--------------

Windows b, d and h count no change only because ready comes late after en, so the
sequencer holds the trims for 2048 cycles, far past the window. In each of them en has
been high for more than the enable-age count before the bias reports ready. A sequencer
whose age count is shorter, or counted from a synchronised en, keeps these windows as
they are as long as the count ends before ready arrives. Runs cd, lm and e depend on a
normal start in the other direction: the trims must be driven by 9 us (cd), 8.05 us
(lm, where en falls) and 7 us (e). With an en synchroniser and the left ladder released
one cycle before the right, the release moves by about three cycles, which the start
check will show as a failed run rather than as a count.

Slow ramps
----------

At the tolerance it needs, the gate-level circuit costs 14 to 20 CPU seconds a simulated
microsecond, so the ramp bench stops at 15 us ramps. The slowest ramp that the
specification allows is 1 ms. While dvdd is steady the RTL sequencer in d_cosim behaves
as the gate-level one does, so ``make ramp-slow`` runs 1 ms avdd ramps on the whole
circuit with the RTL sequencer (``benches/ramp_slow.sp``, configuration
``benches/ramp_slow.toml``, outside CI). It counts with the same rule.

====== ================ ======= ====================================================
Window Time             en      Case
====== ================ ======= ====================================================
a      0.01 to 1.01 ms  high    avdd up, ready late, so the trims wait 2048 cycles
b      3.2 to 4.2 ms    high    avdd down, trims driven
c      4.4 to 5.4 ms    low     avdd up
d      5.7 to 6.7 ms    low     avdd down, trims latched by a start at 5.5 ms
====== ================ ======= ====================================================

One run of the command that ``make ramp-slow`` gives, at both corners (``signoff sim -j 2
--out /tmp/me/rslow benches/ramp_slow.toml ramp_slow --corner tt,ss_cold``), on the
current design with the extracted input stage and the other blocks from their schematics.
An earlier run at tt, made before the bias cell took its PNP detector and before vvdd had
its decoupling capacitor, gave the same counts.

======== ====== ====== ====== ====== ===================================
Corner   a      b      c      d      Trims after each start
======== ====== ====== ====== ====== ===================================
tt       0      0      0      0      driven and then latched as coded
ss_cold  0      0      0      0      driven and then latched as coded
======== ====== ====== ====== ====== ===================================

In both runs sl4 read avdd and sr5 0 V at 3.1 ms, once the trims were driven, and sl4
still read avdd at 5.65 ms, after the start that latched them. Each corner took 29 minutes
on one core with KLU, against 35 to 50 minutes with the default sparse solver.

What is still not simulated: 1 ms ramps of dvdd, where the RTL in d_cosim keeps its state
while a real sequencer would lose it, and the gate-level sequencer through any 1 ms ramp.

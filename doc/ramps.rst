Supply ramps
============

The ramp bench (``python3 -m anntrim.ramp``, bench ``ramp`` of ``signoff/anntrim.toml``)
gives the figure of ramp_changes. It runs the whole circuit through each supply case as
a short window, and every run is its own ngspice transient from a defined state. The
bench starts up to four runs at once, longest first, each its own ngspice on one thread
(``ANNTRIM_RAMP_JOBS`` lowers the number). It prints one line a window
(``window_b_changes = 0``) and ``changes``, the sum over all windows. It exits non-zero and prints no figure when a run fails or stops early, when its
table of saved vectors is missing, short or garbled, or when a window does not start in
the state that it needs. Once one run has failed, the bench ends the runs still going and
starts no more, since it can no longer give a figure.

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
e   e      9 to 13      dvdd down in 3 us, avdd up           tied       trims driven by a start      gates
fg  f      1 to 5       avdd down in 3 us, dvdd absent       tied       trims latched, from .ic      gates
fg  g      5 to 9       avdd up in 3 us after 1 us at 0 V    tied       avdd at 0 V after f          gates
h   h      2 to 18      dvdd up in 15 us, avdd up            tied       lines low, switches off      gates
jik j      1 to 5       dvdd up in 3 us, avdd up             low        trims latched, from .ic      gates
jik i      5 to 9       dvdd down in 3 us, avdd up           low        trims latched, after j       gates
jik k      9 to 13      dvdd up in 3 us after 1 us at 0 V    low        dvdd at 0 V after i          gates
=== ====== ============ ==================================== ========== ============================ =====

Tied means that en follows dvdd. A start brings both supplies up from zero in 1 us with
en low and raises en at 2.05 us. The sequencer drives the left ladder 3.0 to 4.6 us
after en and the right ladder one edge later, so both are driven by 7.7 us on a normal
start. In run lm en falls again at 8.05 us, which leaves the trims latched. Runs fg and jik start from an operating point in which ``.ic``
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
sparse solver at reltol 1e-5 with Gear integration. A run that stops with "timestep too
small" is not repeated at another setting: the bench fails. Every run uses a 10 ns print
step and a 200 ns step limit. The bench's log gives each run's CPU and wall time.

Results
-------

In the clean-clone CI run of commit 095afd2 (``.ci/run``, 03:46 to 04:11 UTC on
2026-12-26, four runs at once per corner on a machine running the rest of CI beside it),
the bench counted 0 in all 13 windows at tt and at ff_hot, with the output stage's single
servo gate (Stops). ss_cold gave no figure, because run h stopped with "timestep too small"
at 11.505 us and the bench then ended its other runs, after 247 s. signoff reports the row
not measured, and ramp_changes stays in ``signoff/pending``.

CPU seconds of each run's ngspice in that CI run, and wall time:

============================= ===== ======= ==================
Run                           tt    ff_hot  ss_cold
============================= ===== ======= ==================
e (gates)                     406   403     115, ended
h (gates)                     319   326     117, stopped
jik (gates)                   314   319     unread, ended
fg (gates)                    184   180     115, ended
a (gates)                     80    80      not run
cd (RTL)                      66    63      not run
lm (RTL)                      56    54      not run
b (RTL)                       28    29      not run
bench wall, four at once      721   693     247
============================= ===== ======= ==================

The gate-level runs took 17 to 24 % more CPU time than in the table below, on a later
design and with the rest of CI beside them. The earlier CI run of commit 8f0f1a0
had counted 0 in every window at ff_hot, and had no figure at tt, where runs fg and jik
lost their latched start before the single servo gate.

The table below comes from runs on the ramp bench's own branch, before the servo clamp
and the power gate's two capacitors were merged.

The runs ``tt2``, ``ff_hot2`` and ``ss_cold2`` are ``ANNTRIM_RAMP_JOBS=2 signoff sim
signoff/anntrim.toml ramp --corner CORNER --out /tmp/ramp/CORNER2`` on the design of
that branch, with the extracted input stage and the other blocks from their schematics. Each
ran two runs at once on a machine shared with other work.

====== ===== ======= =====================================================
Window tt2   ff_hot2 ss_cold2
====== ===== ======= =====================================================
a      0     0       stopped at 2.066 us
b      0     0       0, from the saved table
c      0     0       0, from the saved table
d      0     0       0, from the saved table
l      0     0       0, from the saved table
m      0     0       0, from the saved table
e      0     0       stopped at 3.802 us
f      0     0       start check failed at 1 us, latches in power-up state
g      0     0       as f
h      0     0       stopped at 11.489 us
j      0     0       start check failed at 1 us, latches in power-up state
i      0     0       as j
k      0     0       as j
total  0     0       no figure, the bench exits with 1
====== ===== ======= =====================================================

At ss_cold the bench prints no figure. The counts of the three RTL runs there come from
their saved tables, read with the bench's own ``evaluate`` after the run, and are not a
figure of the row.

CPU seconds of each run's ngspice, and wall time:

============================= ===== ======= ========
Run                           tt2   ff_hot2 ss_cold2
============================= ===== ======= ========
h (gates)                     273   295     106, stopped
e (gates)                     331   357     176, stopped
jik (gates)                   253   262     981
fg (gates)                    148   128     555
a (gates)                     65    76      62, stopped
b (RTL)                       23    21      27
cd (RTL)                      48    45      52
lm (RTL)                      44    40      47
total CPU                     1185  1224    2006
bench wall, two at once       594   619     1087
``signoff sim`` wall          596   621     1090
============================= ===== ======= ========

The ``signoff sim`` wall time includes the extraction of the input stage. With four runs
at once, as in CI, a corner takes about as long as its longest run plus the short ones
that follow it, about 6 minutes at tt and ff_hot and 17 minutes at ss_cold, where run
jik alone takes 16 minutes. Earlier runs of the same bench (``/tmp/ramp/tt`` and
``/tmp/ramp/ff_hot``, before the bridge fix of the RTL runs) counted the same.

Stops
-----

With the current circuit every gate-level run gets through at tt and ff_hot. At ss_cold
runs a, e and h stop with "timestep too small", and runs fg and jik fail their start
check, because their operating point with dvdd absent is not found and ngspice's
transient fallback drops the ``.ic`` on the latches. Every stop lies at an event (a
clock edge, the rise of en or the fall of ready_n), and it moves with the solver setting.
Of the settings tried in copies of the decks, only a 1 ns step limit and first-order
Gear got run a through; the stepping methods, KLU and a smaller pivot tolerance did not
find the operating point of fg and jik, which only a shunt on every node, not allowed on
the IP's nodes, found. The design failures note "Gate-level transients at ss and -40 C
stop at events whatever the setting" lists each attempt. ss_cold has no figure.

After the servo clamp was merged, runs fg and jik failed their start check at tt as well:
the midpoints of the output stage's series switches (``op1``, ``on1``, ``rf1``, ``rf4``
and ``ss``) had no path but leakage in power-down, and no stepping method found the
operating point. One local gate in the output stage now drives a single switch on each
side of both dividers, so the operating point at tt is found by dynamic gmin stepping (design failures, "The servo output stage
left the latched ramp runs without an operating point").

Runs fg and jik, the two that start with the trims latched, first started from ``.ic``
with ``uic``. With the supplies stepping to their value in the first time step, the
imbalance capacitor of each level shifter (avdd to sa) set every latch to its power-up
state, so the start check failed. With an ``.ic`` on the supplies too, the first time
point failed in the bias's PNP, forward biased by avdd against its grounded base. Both
runs therefore start from an operating point with the latch nodes held by ``.ic``,
which the gate-level sequencer allows because it sits unpowered. Both start with dvdd
absent, because with dvdd up and en low that operating point failed at ss_cold in the
powered-down bias. Run jik brings dvdd up in window j before the down ramp of window i.

Release timing
--------------

Windows b, d and h count no change only because ready comes late after en, so the
sequencer holds the trims for 2048 cycles, far past the window. In each of them the
enable age has reached its limit of 3 edges before the bias reports ready. Runs cd, lm
and e depend on a normal start in the other direction: the trims must be driven by 9 us
(cd and e) and by 8.05 us (lm, where en falls). The start check shows a late release as
a failed run rather than as a count.

Slow ramps
----------

At reltol 1e-5 the gate-level circuit costs 16 to 29 CPU seconds a simulated microsecond
at tt and ff_hot, and run jik took 75 at ss_cold, so the ramp bench stops at 15 us ramps. The slowest ramp that the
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

We repeated the run with the current sequencer and the one-threshold input bridges
(``signoff sim -j 2 --out /tmp/ramp/rslow benches/ramp_slow.toml ramp_slow --corner
tt,ss_cold``, same design view, before the servo clamp was merged). It again counted 0 in each of the four windows at both
corners. sl4 read avdd and sr5 0 V at 3.1 ms, and sl4 still read avdd after the latching
start. Both corners took about 23 minutes, side by side.

We ran it again with the output stage's single servo gate (commit 553d2c4, ``signoff sim
-j 1 --out /tmp/me/rslow2/CORNER benches/ramp_slow.toml ramp_slow --corner CORNER``, the
two corners side by side from 04:16 UTC on 2026-12-26, same design view). Each of the four
windows again counted 0 at tt and at ss_cold, sl4 read avdd and sr5 about 0 V once the
trims were driven, and sl4 still read avdd after the latching start. Each corner took
about 23 minutes.

What is still not simulated: 1 ms ramps of dvdd, where the RTL in d_cosim keeps its state
while a real sequencer would lose it, and the gate-level sequencer through any 1 ms ramp.

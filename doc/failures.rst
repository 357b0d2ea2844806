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

We read the waveforms around such a stop in a hand-edited copy of the ss_cold deck with
more nodes saved and a 42 us stop time (schematic core, before the power gate). That copy
stopped earlier, at 8.30 us, in the middle of a clock edge in window b, with avdd at
0.86 V and rising, en high, ready_n high, the sequencer in reset, the clamp requested and
every trim line low. Only the clock was moving, and no node oscillated or raced. The stop
time moved between copies that differed only in the saved vectors and the stop time,
which points at the solver rather than at the circuit.

After the power gate was built, the ramp bench stopped the same way at tt and ff_hot too,
where it had run to its end before. The attempts below are the committed bench under
``signoff sim ... ramp`` or hand-edited copies of the deck that it wrote, each run once
(extracted core, the rest schematic):

=== ====================================================== ========== ========== ==========
No. Change                                                 tt         ff_hot     ss_cold
=== ====================================================== ========== ========== ==========
1   none, the power gate as first built                    39.3 us    1.3 us     2.16 us
2   2 pF of cap_cmim on vvdd                               not run    5 us run   3.30 us
                                                                      clean
3   as 2, with trapezoidal integration                     not run    not run    1.98 us
4   as 2, with the PNP detector in the bias                39.3 us    1.3 us     not run
5   as 4, trtol 1                                          39.3 us    39.3 us    not run
6   as 4, the clock through a kit buffer on dvdd           2.8 us     16.8 us    not run
7   as 4, the header drawn as one finger                   34.3 us    not run    not run
=== ====================================================== ========== ========== ==========

Each stopped with "timestep too small", at ``clk``, ``clk_src`` or, in 7, inside a pnpMPA
of the bias, in every case before the count. At 39.3 us the sequencer releases the trims
and drives all twelve trim level shifters at once, and at 1.3 us and 2.16 us dvdd is
still ramping with en tied to it. In the first ss_cold run vvdd and the sequencer's
outputs followed the ramp within 10 mV, and the dvdd current wandered between 1 and 8 uA
in the last 10 ns without a rising swing. A diagnostic copy with the header replaced by a
0 V source, so that the sequencer sits on dvdd itself as before, ran through 41 us at tt,
past the trim release, and through 5 us at ff_hot. With a 1 ohm resistor in place of the
header it also ran through 41 us at tt, but stopped at 1.3 us at ff_hot. So the switched
rail is what tips the solver, and no oscillation or race was seen behind it. ramp_changes stayed pending with
no figure at any corner until the bench was split into short windows (below). The 2 pF capacitor on vvdd is kept, because it also holds the
rail at a clock edge, where the review of the power gate saw a droop of about 0.1 V.

Power-down current over its limit at ff_hot
-------------------------------------------

Seen: the supply bench at ff_hot and 85 C reads 0.864 uA in power-down against the
0.5 uA limit: 0.031 uA from avdd and 0.832 uA from dvdd at 1.32 V
(``signoff sim signoff/anntrim.toml supply`` and the ``signoff run`` of ``.ci/run``,
schematic). At tt and 85 C dvdd gives 0.124 uA, at ss_cold and 85 C 0.013 uA. Cause:
the gate-level sequencer, 117 kit cells with 19 flops, leaks about 7 nA a cell at the
fast corner; the clock gate stops its switching but not its leakage, and the plan's
0.2 uA for dvdd did not count the 12-bit count that the 2048-cycle ramp hold needs.
Fix: the sequencer's supply is switched off with en by a 200 um thick-oxide PMOS
header (``cells/power_gate.spice``), and eight always-on kit cells on dvdd drive
bias_en, the clamp and 24 minimum NMOS pull-downs that hold every trim line low while
the sequencer is off. The supply bench at ff_hot and 85 C then read 0.068 uA in
power-down, 0.031 uA from avdd and 0.037 uA from dvdd (``signoff sim ... supply
--corner ff_hot``, schematic). The change was reviewed before it was built
(``doc/design_review.rst``, review of the power gate).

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
the ramp; set delay 0.8 to 1.7 ns, reset 12 to 14 ns), and the old single ramp deck then
counted no change at tt and ff_hot under ``signoff sim ... ramp``. No CI run showed that
count, because in CI the deck stopped before it at every corner once the power gate was
built.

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

The trim benches' decoder set the wrong switches on one sample
---------------------------------------------------------------

Seen: in the trim bench over 10 mismatch samples at tt (extracted core), sample 2 alone
gave steps from 0.240 to 0.489 mV against 0.32 to 0.48 mV, while the other nine lay
inside. Cause: the drive subcircuit of the DC and AC benches took each bit of the left
and right unit counts as a floor of the solved node voltage, and on that sample the
nodes landed a hair under an even integer, so 31 odd codes set the wrong switches. A
hand-edited copy with the floors rounded gave 0.391 to 0.448 mV on every sample. Fix: each
bit rounds the count before its floors (``benches/drive.spice``).

The phase margin read garbage at 85 C
-------------------------------------

Seen: with the new avdd detector and the extracted core, the stability bench read a 0 dB
crossing at 53 kHz and 42 kHz at tt and ff_hot at 85 C, and the loop gain above 10 kHz
jumped by tens of dB from point to point, while the operating point was normal
(``signoff sim ... stability --corner tt,ss_cold,ff_hot``). The same deck with the
earlier bias cell gave a clean loop. Cause: the bench opens the loop with 1 GH and closes
it for AC with 1 F, so its AC matrix is badly scaled, and nodes that reach ground only
through leakage then spoil the solution. The extracted core has many such nets (see
below), and the detector's hysteresis switch, below its sink, left one more. A copy with
``rshunt`` of 1e12 ohm gave the clean loop. Moving the hysteresis switch above its sink
alone did not cure it. Fix: the bench adds 1 Tohm from every node to ground, which moves no
operating point by more than picoamperes, and the switch stays above the sink, so that its
node is held at vss. The stability bench now also leaves out its figures when the loop has
more than one 0 dB crossing or a phase outside -360 to 0 degrees there, so such a loop
reads as not measured instead of as a margin. The margins are then 79.2 to 81.5 degrees at
the three corners (``signoff sim ... stability``, extracted core).

The schematic's ladder fault went unseen once the core was drawn
----------------------------------------------------------------

Seen: with the layout named in ``signoff/anntrim.toml``, the planted fault that draws the
16-unit segment as 8 units in the schematic no longer broke trim_monotonic, because every
bench simulates the extracted core, which a schematic patch does not touch (a run of the
faults alone on a configuration that includes ``signoff/anntrim.toml``). Fix: the same slip
is planted in the layout script (a Metal1 strap that shorts 8 of the segment's units), which
trim_monotonic catches with 2 to 4 reversals, and the schematic patch is judged by LVS in
``signoff/core.toml``.

The extraction leaves the rppd bodies on floating nets
------------------------------------------------------

Seen: the extracted input stage holds 162 nets with no device on them, one for each rppd
body, which carry the body's capacitance and reach ground only through 1e15 ohm. On them
the AC matrix of the stability bench was ill-conditioned, and the phase margin read 312.7
degrees at tt and 85 C and -60.4 degrees at ff_hot and 85 C. The same deck on a copy of the
netlist without those nets gave 80.9 and 79.8 degrees. This is how the sign-off tool's
extraction writes rppd, not a fault of the drawing, so the layout is unchanged. The
stability bench conditions its matrix with 1 Tohm from every node to ground (see "The phase
margin read garbage at 85 C with the PNP detector") and then gives 80.9 and 79.7 degrees.

The input-stage block bench was voided on the extracted core
------------------------------------------------------------

Seen: once the core was drawn, ``signoff sim ... blk_input_stage`` voided every run, because
the bench read device currents by their schematic names, which the extracted netlist
renumbers. Fix: an ammeter in the core's vss lead gives the tail current, and I/gm is taken
from the output level and the gain, which reads about 2 % high against the device probes at
tt. The switch-residual probe, which no requirement judged, was dropped.

The level-shifter trip sweep started in the wrong state on some samples
-----------------------------------------------------------------------

Seen: over 30 mismatch samples at tt, samples 7, 10 and 16 of the level-shifter block bench
were void, because the DC sweep of the trip level started from a nodeset that the operating
point did not keep (``out5`` at 3.17 V on sample 7). Fix: a reset and set pulse at the start
decides the state, and a 20 mV/us transient ramp finds the trip levels (0.676 V and 0.637 V at
tt, nominal, against means of 0.674 V and 0.632 V over the 27 valid samples of the sweep). All 30 samples then gave figures at every
corner (Mismatch).

The whole-circuit benches ran too long for CI
---------------------------------------------

Seen: the clean-clone CI run of the power-gate commit took 53 minutes. The wake bench at
ss_cold alone ran 39 minutes on one core, the core's step bench 16 to 20 minutes a corner,
and the chip bench 26 minutes. Cause: with the extracted core and twelve level shifters the
whole circuit has 4407 equations, and ngspice's default sparse solver spent most of each run
factoring them (8.1 s of a 12 s operating point of the offset fixture, 110 s of a 172 s
chip transient at tt, both on an idle core, in ngspice reruns of the decks that the CI run
wrote, extracted core and the rest schematic). Fix: the whole-circuit decks and the two
command benches ask for KLU, which cut the same operating point to 4 s and the same
transient to 40 s, with the same figures (offset 5.969 mV in the chip transient, and every
wake time of the CI run to the last printed digit at tt and ss_cold in 235 s and 249 s).
The noise bench keeps the sparse solver, because KLU breaks .noise in this ngspice. The
gate-level supply and ramp benches keep it too, because KLU stopped the ramp transient at
3 us (see the tries above).

The stock flow could not meet hold on the enable
------------------------------------------------

Seen: in the first run of the sequencer through the stock flow (``python3 -m anntrim.flow``,
hand runs under /tmp), the clock-tree step inserted 101 hold buffers and stopped with
RSZ-0060. The worst hold slack was -300 ns at the input of the AND gate that gates the clock.
Cause: the SDC gave en an input delay against the clock, so OpenSTA timed it as a
clock-gating enable that must hold through the high phase, which an asynchronous enable
never does. Fix: en, ready_n and the static trim pins are false paths
(``doc/notes/sequencer_flow.rst`` gives why each release is safe). The next run still
stopped the same way at -0.88 ns between flops, because a 1 ns clock uncertainty applied
to hold as well as setup. Fix: the uncertainty applies to setup only, and hold keeps the
flow's 0.05 ns margin with the 5 % derate; the flow then closed with 0.12 ns of hold slack
at the fast corner.

Reading the model's seeds by print took minutes
-----------------------------------------------

Seen: the model bench's first cut printed the outputs of its 63,000 model followers, and
the first 4,000 took about 2 minutes; a ``.save`` of them all took 61 s on its own. Cause:
the time grows with the number of vectors named to print or save; we did not trace it
further inside ngspice. Fix: the bench writes the operating
point as an ASCII raw file and reads it in Python, about 2 s (``doc/notes/model.rst``).

ready_n read ready on a dvdd ramp with avdd absent
--------------------------------------------------

Seen: a deck of level_down alone, with avdd and ``ready_bias`` at 0 V and dvdd ramped
from 0 V to full in 3 us, read ready on ``ready_n`` (0.00001 to 0.16 V) at 1.5 us, with
dvdd at 0.54 to 0.66 V, at tt, ss_cold and ff_hot, from a charged and from a discharged
inner node. The ready bench on that design (``signoff sim ... blk_ready``, schematic)
gave 0.96 and 1.20 us of false ready at tt, 0 and 0.90 us at ss_cold and 1.23 and
1.30 us at ff_hot for the discharged and the charged copy. Cause: ready was the high
state of ``sense``, pulled up by an LV PMOS mirror from the bias. With avdd absent the
mirror's gate floated, and the always-on 0.3u/30u HV NMOS pull-down, whose gate sat at
dvdd, conducts almost nothing at low dvdd and -40 C. Fix: the polarity is turned round.
``sense`` is pulled up on dvdd and means not ready, and only an HV NMOS driven from the
bias can pull it low (Level down).

The first cut of that fix had no capacitor on ``sense``. In a review deck it still read
ready on a rising 3 us dvdd ramp, with ``sense`` 0.73, 0.77 and 0.67 V below dvdd at tt,
ss_cold and ff_hot, while the kit's flop already captured from 0.35, 0.50 and 0.20 V of
dvdd. Cause: the series pull-up carries tens of picoamperes at low dvdd, far too little
to charge the node along a microsecond ramp. Fix: 54 fF of cap_cmim from dvdd to
``sense``, which the sink discharges in well under the bias's start-up.

The power gate's run read high for 10 ns on a fast dvdd rise
------------------------------------------------------------

Seen: with the fail-safe level_down, the ready bench gave 0 at tt and ss_cold but
0.01 us of false ready at ff_hot, one 10 ns sample of ``run`` in the power gate
(``signoff sim ... blk_ready --corner ff_hot``, schematic). In a copy of that deck
writing the waveforms, ``run`` was 0.100 V against a half dvdd of 0.089 V at 14.40 us,
on the rise after the 1 us dropout, 1 mV above the logic level of 0.177 V. In a shorter
copy of the power-gate part alone, ``run_n`` also stayed below half dvdd above the logic
level, by up to 0.14 V at tt, 0.21 V at ss_cold and 0.06 V at ff_hot, which the bench did
not yet count. Cause: below about 0.3 V of dvdd the nor2 and the inverter that make
``run`` and ``run_n`` leak more than they drive, and ``run`` starts from vss with both
pull-up gates low. Fix: 54 fF of cap_cmim from ``run`` to vss and 96 fF from dvdd to
``run_n``, so both start in the safe state and hold it until the cells can drive. In
the same copies ``run`` then stayed under 0.18 of dvdd and ``run_n`` over 0.74 of dvdd
above the logic level at all three corners. The bench now counts ``run_n`` as well.

With the capacitors in place, the ready bench itself stopped with "timestep too small"
at the logic-level flop's clock, at a rising edge (117 us at tt, 137 us at ss_cold). Its
clock was a behavioural source, dvdd times a pulse, through 50 ohm into 1 pF. Copies of
the two decks ran to their end with a 5 ns step limit and, more cheaply, with the clock
taken from a kit inverter on dvdd. Fed through 50 ohm, that inverter's input stopped the
ff_hot run at 83 us in turn, so the pulse source drove it directly. That ran at the three
corners, but at four of the five crossings (``signoff sim benches/crossings.toml
blk_ready``) the run stopped at ``clk`` again, at 17, 121, 129 and 171 us, each time
outside the 100 us ramp on which the level is read. Fix: a kit nand2 passes the clock
only from 30 us to 100 us, and the bench then ran to its end at the three corners and
the five crossings.

The logic level took a drift of the flop for a toggle
-----------------------------------------------------

Seen: in those crossing runs, ss_bcs_hot (ss devices, bcs passives, 85 C) missed
ready_failsafe with 0.37 and 0.49 us for the discharged and charged copies, against a
logic level of 0.110 V. In a copy of that deck writing the waveforms, ``ready_n`` read
low with dvdd from 0.11 to 0.24 V on the rising 3 us ramps, where neither of the two LV
inverters drives its output. The flop's ``q`` did not toggle there: it drifted from 0.56
to 0.09 of dvdd between dvdd 0.09 and 0.17 V while the clock gate's output stayed near
vss, and it first swung rail to rail at about 0.39 V. Cause: the bench took the first
crossing of half dvdd by ``q`` for a toggle. Fix: a toggle is a full swing of ``q``,
from under a tenth of dvdd to over nine tenths or back, and the measure has tests with a
drift across half, a first rise, a first fall, no toggle and no flop output. The logic level moved from
0.296 to 0.306 V at tt and from 0.444 to 0.457 V at ss_cold, because the inverter's own
edges slow down at low dvdd.

The servo clamp slowed the wake
-------------------------------

Seen: with the servo clamp as first built, wake_time read 9.09, 7.71 and 9.98 us at tt
against the 10 us limit, where the replica clamp had given 6.55 to 6.68 us (``signoff sim
signoff/anntrim.toml wake --corner tt``, extracted core and the rest schematic). After
release, ``out`` reached the input level within 1.5 us and then crept by about 1 mV over
the next 3 us, with the first stage's outputs drifting with it. Cause: the servo's tail
switch opens at release, but the tail node and the wells of the servo pair keep their
charge, which drains through the pair into ``in`` for microseconds, and stage 2 must
cancel that current. Fix: an NMOS switch between the servo's output and ``in`` opens at
release. wake_time then read 6.39 to 7.47 us at tt and 7.46 to 7.58 us at ss_cold, and
the clamp excursion did not change.

The output clamp left avdd/2 at a wake
--------------------------------------

The row clamp_excursion holds the largest distance of ``out`` from avdd/2 between each
rising ``en`` and the last release of the clamp to 0.1 V. The wake bench measures four
wakes: the first after the supplies ramp up (input 1.3 V), one after 10 us of power-down
at 1.3 V, one at 1.7 V, and one after a 130 ns drop of ``en`` at 1.7 V. Every figure below
is from ``signoff sim signoff/anntrim.toml wake --corner CORNER``, extracted core and the
rest schematic, in volts for the four wakes in that order.

The measure as first written counted the short drop from the fall of ``en`` and left out
the first wake. It read 0.206 V at ss_cold and 0.100 V at ff_hot for the short drop, but
those are the distance of the input level (1.7 V) from avdd/2 while the amplifier still
runs, which no clamp can change. The short drop now counts from the return of ``en``, and
the first wake is measured too.

=== ================================================== ============================ ============================ =====================

No. Design                                             tt                           ss_cold                      ff_hot
=== ================================================== ============================ ============================ ============================
1   servo clamp, with the output switch above           0.209, 0.042, 0.055, 0.024   0.053, 0.043, 0.067, 0.093   not run
2   as 1, with a 16u/0.6u ceiling diode on ``in``,      0.074, 0.066, 0.055, 0.042   0.052, 0.054, 0.055, 0.089   0.082, 0.075, 0.064, 0.137
    switched by ``en_n``
3   as 2, with the diode's switch turned on through     0.105, 0.064, 0.055, 0.027   not run                      0.114, 0.074, 0.063, 0.102
    a 2 us RC after ``en`` falls
=== ================================================== ============================ ============================ ============================

Attempt 1. Seen: 0.209 V at tt in the first wake, ``out`` pulled down to 1.44 V for
0.2 us. Cause: the supply ramp lifts ``in`` to about 1 V through the Miller capacitor,
since ``out`` rises with the ramp, and the 510 kohm drain keeps most of it until ``en``.
At ``en`` the output device's gate is joined to ``in`` and sinks a few hundred
microamperes, while the source waits for its filter and the servo's tail, a mirror of the
bias, has no current yet. Only the 1.75 kohm output divider holds ``out``. Fix: a diode of
a fifth of the output device, switched on in power-down, puts a ceiling on ``in``.

Attempt 2. Seen: 0.137 V at ff_hot in the short drop. Cause: ``out`` is at the input
level, 0.1 V below avdd/2, when ``en`` falls. The diode pulls ``in`` down by 80 mV in the
130 ns, which through the Miller capacitor holds ``out`` 0.117 V off instead of letting the
load return it, and the switching at the return of ``en`` adds a 2 ns step. Fix tried: the
diode's switch turns on only after the short drop is over.

Attempt 3. Seen: 0.105 V at tt and 0.114 V at ff_hot in the first wake, and 0.102 V at
ff_hot in the short drop. Cause: the RC gate followed avdd up the ramp, so the diode had
less time before ``en`` to pull ``in`` down, and with the diode idle the short drop still
ends 0.1 V off at ff_hot, because the load's 0.2 us time constant returns only part of the
distance in 130 ns and the Miller-coupled gate kicks ``out`` back at the return.

After three attempts the row stays in ``signoff/pending``. The tree kept attempt 2,
which meets the row at tt and ss_cold and misses only the short drop at ff_hot, until the
operating-point fix of the next section moved it. With the
reference rest of the next section it reads 0.073, 0.068, 0.055 and 0.038 V at tt, 0.057,
0.057, 0.068 and 0.092 V at ss_cold, and 0.083, 0.080, 0.072 and 0.139 V at ff_hot. Attempt
3's ff_hot figure is lower but it misses the first wake, which every power-up has, at tt
and ff_hot. Both causes come down to the servo's speed: its tail waits for the bias, and
40 uA slews the 20 pF Miller node at 2 V/us. A servo with a tail of its own from avdd and
more current would act within tens of nanoseconds of each rising ``en``.

The released servo left its reference floating
----------------------------------------------

Seen: with the servo clamp, the gain bench at tt and -40 C read -301.8 dB at two of its
three output levels, after ngspice reported a singular matrix at ``xout.ref`` and fell
back to a transient operating point, and the swing bench at tt and -40 C had no operating
point at all (``signoff sim signoff/anntrim.toml gain --corner tt`` and the same for
swing, extracted core and the rest schematic). Cause: once the clamp is released, ``ref``
meets only the servo pair's gate and the two open divider switches, so it reaches vss only
through leakage. Fix: a minimum NMOS holds ``ref`` at vss while the clamp is off. We also
tried holding the servo's tail and output at vss in the same way. The gain bench then ran,
but every wake started with the servo discharged and the clamp excursion at tt rose to
0.128, 0.128, 0.099 and 0.098 V, so at first only ``ref`` was held.

That was not enough. In the clean-clone CI run of commit cd09b07, the gain bench at
ss_cold and -40 C read -294.8 dB at its third output level, where gmin and source
stepping failed and the transient fallback left the servo's tail and output at about
1.06 V. In a copy of that deck the operating point showed them with no path but
leakage. The ramp bench's two runs that start from an operating point with dvdd absent
lost their latched start at tt in the same CI run. Fix: the tail and the output are held
at vss as well while the clamp is off. The gain bench then met its row at tt, ss_cold
and ff_hot without the transient fallback, and the swing bench at ss_cold did too
(``signoff sim ... gain`` and ``swing``, ``--out /tmp/me/w/BENCH_CORNER``). The wake
bench then read 0.128, 0.128, 0.099 and 0.098 V at tt, 0.119, 0.119, 0.096 and 0.098 V
at ss_cold, and 0.140, 0.140, 0.134 and 0.138 V at ff_hot, so the clamp excursion row
now misses at every corner. That is the fourth recorded attempt at the row, and it
stays in ``signoff/pending``.

The ramp sequence became short windows
--------------------------------------

Seen: the single 94 us gate-level transient of the old ramp deck stopped before its
count at every corner (above). Fix: the ramp bench (``anntrim/ramp.py``) runs each
supply case as its own short run from a defined state, with the RTL sequencer in
d_cosim where dvdd is steady and the gate-level one where it ramps (``doc/ramps.rst``).
Three failures of the new bench, each met under ``signoff sim ... ramp``:

- Run a (dvdd up with avdd absent and en tied to dvdd) stopped at 1.47 us at tt, where
  the sequencer's gates resolve from their undefined power-up values as vvdd passes 0.5
  to 0.6 V. It ran through at reltol 1e-4, while copies at the ss and ff corners ran
  through only at 1e-5. First fix: a gate-level run that stops was repeated once at the
  other tolerance. That is a looser setting rather than a fix, and it got no run through
  at ss_cold, so it was dropped, and a stopped run now fails the bench.
- The two runs that start with the trims latched lost the latched state with ``.ic``
  and ``uic``, because the supplies stepped to their value in the first time step and the
  level shifters' imbalance capacitors set every latch to its power-up state. Fix: those
  runs start from an operating point with ``.ic`` on the latch nodes.
- At ss_cold, runs e and h stopped at both tolerances, at or just after a clock edge once
  the bias was starting, with trouble in the detector's pnpMPA (xqa) or at ``clk``. Not
  fixed: ss_cold has no figure of ramp_changes.

The RTL sequencer counted a clock edge twice
--------------------------------------------

Seen: at ss_cold the RTL runs cd and lm of the ramp bench failed their start check at
9 us, because no trim line had been driven (``signoff sim signoff/anntrim.toml ramp
--corner ss_cold``, extracted input stage and the other blocks from their schematics).
ready_n fell at 3.52 us, 1.46 us after en, which gives a normal start with the left
ladder at 6.3 us. Cause: the d_cosim input bridges read unknown between 45 % and 55 % of
dvdd. Where the solver put a time point inside that band on a clock edge (at 2.30, 3.30,
4.30 and 6.30 us, from ``eprint`` of the bridges' outputs in a copy of the cd deck),
Icarus saw 0 to x and then x to 1, which Verilog takes as two rising edges. The enable
synchroniser and the enable age counted such edges twice, the age reached its limit
early, the start came out late, and the trims were held for 2048 cycles. At tt and ff_hot the same runs released on the
expected edges. Fix: the bridges read one threshold at half of dvdd
(``benches/sequencer_cosim.spice``). The copy of the cd deck at ss_cold then drove the
left ladder at 6.30 us and the right one at 7.31 us. The gate-level sequencer is not
affected, and the wake, chip and slow-ramp benches share the bridges.

The gate-level ramp runs stop at ss_cold
----------------------------------------

Seen: with the sequencer of the two-flop synchronisers and registered lines, the ramp
bench counted no change in any window at tt and ff_hot, but at ss_cold three gate-level
runs stopped with "timestep too small" and two failed their start check (``signoff sim
signoff/anntrim.toml ramp --corner ss_cold``, twice, before and after the bridge fix
above, with the same result for these runs):

- Run a stopped at 2.066 us, with avdd absent and dvdd at 0.74 V on its way up.
- Run e stopped at 3.802 us, inside the falling clock edge that follows the fall of
  ready_n at 3.52 us.
- Run h stopped at 11.49 us, with dvdd at 0.68 V on its 15 us ramp.
- Runs fg and jik found no operating point with dvdd absent. Gmin and source stepping
  failed, and ngspice's transient fallback dropped the ``.ic`` on the latches, which
  came up in their power-up state. At tt the same operating point needed true gmin
  stepping.

We followed each stop in hand-edited copies of the bench's decks, run once and not
kept:

- Run a, with every node saved from 1.95 us: vvdd trails dvdd behind the thick-oxide
  header, 0.34 V at dvdd 0.70 V, and catches up only as dvdd nears the header's
  threshold. The gated domain then leaves its undefined state within about 100 ns while
  vvdd rises from 0.65 V to 0.73 V, and in the last 20 ns the nodes that moved most
  were inside the flops x67 to x77, with swings of 0.1 to 0.45 V. en_seq gives no hold
  here, because with en tied to dvdd the enable delay sees no edge.
- The last step of runs a, e and h names the detector's PNP (xqa), but in run a avdd is
  absent and the PNP's nodes sit within microvolts of 0 V, and in run e the detector
  had settled 0.3 us before the stop.
- Run e with a 1 ns print step and every node saved from 3.75 us ran through 3.9 us, so
  that stop moves with the solver's step sequence, as the old single deck's stops did.
- Run jik with the detector's PNP nodes (``stack``, ``stack_mid``) held at avdd in
  power-down by two minimum PMOS switches, which would give them a driver in place of
  junction leakage: the operating point still failed gmin stepping. Not kept.

The repeat of a stopped gate-level run at reltol 1e-4 got no run through at ss_cold
either, and a looser setting is no fix, so a stop now fails the bench at once. Not
fixed: ss_cold has no figure of ramp_changes. The two circuit causes left to remove are
the gated domain leaving reset while vvdd trails dvdd (a hold of en_seq until vvdd is
near dvdd would keep it in reset), and the unpowered dvdd domain with no defined
operating point at -40 C, which runs fg and jik need for their latched start.

Two parking switches broke an offset operating point
----------------------------------------------------

Seen: with the single servo gate, commit ee3f628 also parked two more power-down nodes of
the output stage: the servo tail source's drain (``tl_d``) at avdd through a minimum PMOS,
and the node between the source's series switch and the source device (``ss``) at vss
through a minimum NMOS. In the clean-clone CI run of commit 62c6eda the offset bench then
gave no value for mismatch sample 13 at tt: the operating point at code -1, after those
at codes 0 and -16, failed gmin stepping, source stepping and the transient fallback, so
offset_trimmed was not measured and CI failed. ``signoff sim signoff/anntrim.toml offset
--corner tt`` repeated it. Cause: that operating point is marginal. Each operating point
of that sample starts with a singular matrix at the internal source node of level_down's
sink and needs dynamic gmin stepping, and the outcome turns on small changes
of the netlist: in copies of the sample's deck run as the bench runs them, the circuit
with both parks failed, and the circuit with either one alone, with neither, or with the
output stage before the single gate, found all three operating points. Fix: both parks
are taken out. Copies of the fg and jik decks at tt (op only, not kept) still found
their operating point with every latch as coded, by dynamic gmin stepping, without them;
the single gate alone had removed the midpoints that stopped it. ``signoff sim ...
offset --corner tt`` then gave all 30 samples (0.198 mV worst trimmed), and ``signoff sim
... gain --corner ss_cold`` 94.5 dB worst.

Gate-level transients at ss and -40 C stop at events whatever the setting
------------------------------------------------------------------------

Seen: after the output stage's single servo gate (below) gave the ramp bench 0 changes in
every window at tt and ff_hot, ss_cold still had no figure. Runs a, e and h still stopped
with "timestep too small", and runs fg and jik still found no operating point with dvdd
absent. The supply bench's deck at ss and -40 C, which no row uses (supply_enabled is at
tt and supply_powerdown at 85 C), stopped as well: at 3.502 us with the output stage of
commit ee3f628 and at 7.502 us with the one before the single gate (``signoff sim signoff/anntrim.toml supply
--corner ss_cold``, and a hand-edited copy of its deck). At 3.50 us the clock's falling
edge met the moment at which ``sense`` in level_down, falling at about 6 mV/ns once
ready_bias had risen, crossed its buffer's threshold.

What was tried, each in a hand-edited copy of the bench's deck at ss_cold with the
circuit of commit ee3f628 unless named, run once and not kept (the stop time, or "through"):

============================================================ ========== ========== ==========
Change to the deck                                            run a      run e      run h
============================================================ ========== ========== ==========
none (sparse solver, reltol 1e-5, 200 ns step limit)          2.146 us   2.802 us   11.489 us
KLU                                                           2.066 us   not run    11.489 us
trapezoidal integration                                       1.975 us   not run    not run
reltol 1e-3 (a), 1e-4 (e)                                     1.926 us   2.098 us   not run
abstol 1e-10, and 1e-9                                        not run    3.508 us,  not run
                                                                         2.099 us
chgtol 1e-12                                                  not run    2.303 us   not run
step limit 5 ns (a), 2 ns (e, h)                              2.066 us   2.802 us   11.661 us
step limit 1 ns                                               through    not run    not run
Gear of first order (maxord 1)                                through    3.81 us,   14.2 us,
                                                                         ended      ended
clock from a plain pulse source, from 1.3 us                  not run    3.802 us   not run
input from a fixed 1.5 V source                               not run    3.302 us   not run
a 200 um LV PMOS header in place of the thick-oxide one       2.050 us   not run    9.899 us
============================================================ ========== ========== ==========

In the supply bench's deck, a Schmitt trigger in place of level_down's first buffer
moved its stop from 3.502 to 3.525 us.

Every stop lay at an event: an edge of the clock, the rise of en, or the fall of ready_n,
and the node named was ``clk`` or a PNP of the avdd detector. The stops move with each
setting, and none of the settings but the smallest step limit and first-order Gear got
run a through. With first-order Gear, runs e and h passed the stops of the default
setting but crawled: after 21 CPU minutes each they had reached 3.81 us (at a clock edge)
and 14.2 us, and were ended there, against a CI budget of 25 minutes a corner for all
eight runs. The LV header removes the lag of vvdd behind dvdd, and run a still
stopped at the same place, so that lag, which the note above named as a cause, is not
what stops it (the LV header would also leak 650 nA at ff and 85 C, against 1.8 nA).

For runs fg and jik, copies of their decks at ss_cold with only the start (a 20 ns
transient from the operating point) showed: gmin and source stepping fail with the
single servo gate too, and also with gminsteps 100, srcsteps 100, KLU, pivtol 1e-20,
``.ic`` at 0 V on each of the 956 nodes of the unpowered dvdd domain, and ``.ic`` on the
avdd detector's PNP stack and two internal nodes of the output stage (the servo mirror's
diode and the gate's stack node) as well. An
operating point with the latches as coded was found only with rshunt 1e12, a 1 Tohm
shunt on every node, which the ramp bench may not use. Starting fg and jik from zero
with ``uic`` and the latches' ``.ic``, with avdd at full from the start, ran through but
lost every latch that the code sets, with its set line at 0.361 V. A scan of the rshunt
operating point (each transistor taken as on above 0.25 V of gate drive) found no node of
the avdd domain without a driven path apart from the PNP stack, level_down's dvdd-side
nodes and those two nodes of the output stage.

Not fixed: ramp_changes has no figure at ss_cold, and stays in ``signoff/pending`` with
0 at tt and ff_hot as its best figures (clean-clone CI run of commit 095afd2, where run h
stopped at 11.505 us at ss_cold).

The CI run went over 30 minutes
-------------------------------

Seen: the clean-clone CI run of commit cd09b07 took 32 minutes on 8 cores. At ss_cold the
ramp bench's runs jik and fg went on for about 20 minutes on two cores after runs a, e and
h had stopped, when the bench could no longer give a figure. Fix: once a run fails, the
bench ends the runs still going and starts no more.

The servo output stage left the latched ramp runs without an operating point
-----------------------------------------------------------------------------

Seen: in the CI run of commit cd09b07, and again under ``signoff sim ... ramp --corner tt``
after the servo rest, the ramp bench's runs fg and jik failed their start check at tt,
with every latch in its power-up state. Their operating point with dvdd absent failed
gmin and source stepping, and ngspice's transient fallback dropped the ``.ic`` on the
latches. On the ramp bench's own branch, before the servo clamp and the power gate's
capacitors were merged, the same runs had started as coded at tt. Cause, found by
swapping blocks in hand-edited copies of the fg deck (op only, not kept): with the output
stage of before the servo the operating point was found by source stepping, and with the
power gate of before its capacitors it was not, so the servo output stage is the cause.
By reading its netlist, the midpoints of its series switches (``op1``, ``on1``, ``rf1``,
``rf4`` and ``ss``) have no path but leakage in power-down. In the CI run of commit 8f0f1a0
ramp_changes had no figure at tt.

Fix: one local gate, ``servo_n`` = not (en and clamp), now drives a single switch on each
side of both dividers, the servo's tail switch, its output switch and its three rests, so
the series pairs and their midpoints are gone. In copies of the fg and jik decks at tt
(op only, not kept) the
operating point was then found by dynamic gmin stepping with every latch as coded; with
the output stage before the change, every stepping method had failed in the same decks.
``signoff sim signoff/anntrim.toml ramp --corner tt`` (schematic, extracted input stage)
then counted 0 in all 13 windows. The same change moved the wake bench's worst clamp
excursion at tt from 0.128 V to 0.139 V (``signoff sim ... wake --corner tt``);
clamp_excursion was already pending.

Two fault builds raced on the kit's PCell loader
------------------------------------------------

Seen: in the clean-clone CI run of commit 52a65be the planted fault seg16_drawn_as_seg8
was not caught, because its build failed: KLayout stopped in the kit's PCell loader with
"No such file or directory: '/tmp/via_stack_code_pre.py'". The run before it had caught
the same fault. Cause: the loader writes each preprocessed PCell module to TMPDIR under a
fixed name and deletes it after loading, and the two configurations run side by side, so
the fault builds of both drew the layout at once and one deleted the other's file. Fix:
``make layout`` gives KLayout a temporary folder inside the build folder of its own copy.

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
rail is what tips the solver, and no oscillation or race was seen behind it. ramp_changes stays pending with
no figure at any corner. The 2 pF capacitor on vvdd is kept, because it also holds the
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
  through only at 1e-5. Fix: a gate-level run that stops is repeated once at the other
  tolerance, and the log of each attempt is kept.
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

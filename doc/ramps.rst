Slow supply ramps
=================

The ramp bench of ``signoff/anntrim.toml`` takes the gate-level sequencer through ramps
of 3 us and 15 us, because at the tolerance it needs the gate-level circuit costs about
14 CPU seconds a microsecond. The slowest ramp that the specification allows is 1 ms.
While dvdd is steady the RTL sequencer in d_cosim behaves as the gate-level one does, so
``make ramp-slow`` runs 1 ms avdd ramps on the whole circuit with the RTL sequencer
(``benches/ramp_slow.sp``, configuration ``benches/ramp_slow.toml``, outside CI).

The trim code is +21, so that the driven switches differ from their power-up state. A
switch counts as on above half of avdd once avdd is at least 1.0 V, and a change is any
step of that state inside a window.

====== ================ ======= ====================================================
Window Time             en      Case
====== ================ ======= ====================================================
a      0.01 to 1.01 ms  high    avdd up, ready late, so the trims wait 2048 cycles
b      3.2 to 4.2 ms    high    avdd down, trims driven
c      4.4 to 5.4 ms    low     avdd up
d      5.7 to 6.7 ms    low     avdd down, trims latched by a start at 5.5 ms
====== ================ ======= ====================================================

Results
-------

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

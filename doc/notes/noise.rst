Noise
=====

The input-referred noise of Anntrim at 10 kHz is set by the input pair and by stage 2. The
pair runs in weak inversion at about 10 uA a side with I/gm near 43 mV at 27 C. Stage 2 is
referred to the input through the first-stage gain (about 14 at tt), so its degenerated mirror
and tails still count. The rppd loads add little, because their thermal noise is divided by
gm R0 of the pair.

Run
---

One .noise analysis of the whole amplifier as a follower with the stated load, a 50 ohm source
and code 0, at tt (3.3 V, 27 C), from 10 Hz to 10 MHz at ten points a decade. The input stage is
the drawn core's extracted netlist and the other blocks are schematics. The deck is
``benches/plots/noise.sp``, run by ``make plots`` as::

    signoff sim -j 2 --out build/plots/noise benches/plots.toml plot_noise --corner tt

It uses the default sparse solver, since KLU breaks .noise. The analysis is given a
pts_per_summary, so ngspice keeps the output noise of every device in the noise1 plot, and the
deck writes that plot to ``noise.txt`` in its run folder with wrdata. ``python3 -m
anntrim.plots build/plots doc/plots noise`` reads it, prints the shares below and draws the
spectrum.

Grouping
--------

Magic renumbers the devices of the extracted core (``X0``, ``X1`` and so on), so we group the
devices by what they are and not by their names. ngspice names each device by its path, for
example ``n.xamp.xin.x0.nsg13_hv_pmos`` for the PSP device inside the kit's sg13_hv_pmos
subcircuit of instance ``X0`` of the input stage. The groups are:

- Input pair: an sg13_hv_pmos of the input stage whose gate is on ``inp`` or ``inn`` in the
  extracted netlist of the run (``cells.spice`` in its folder). These are the 64 fingers of
  the pair. The end dummies (gate on ``tail``) and the tail mirror are not.
- rppd loads and ladders: every rppd of the input stage, found by the r3_cmc device
  (``nr1``) that the kit's rppd holds. This takes in the base pieces, the ladder units and the
  dummy and spare units, 162 pieces in all.
- Ladder switches: every sg13_hv_nmos of the input stage.
- Stage 2: every device inside stage 2.
- Rest: every other device. That is the tail mirror and dummies of the input stage, the bias,
  the output stage, the level shifters, the 1e15 ohm resistors that the extraction ties to
  floating nets, and the bench's own 50 ohm source and 20 kohm load.

Device densities add in power, so a share is the group's power over the total power and the
shares add to 100 %. The script refuses a run in which the devices do not add up to the total
output noise within 1 % at every frequency.

Results
-------

From ``build/plots/noise``, tt, extracted core:

====================== =============== =======
Group                  nV/rtHz         Share
====================== =============== =======
Input pair             12.74           57.2 %
rppd loads and ladders 3.18            3.6 %
Ladder switches        0.24            0.0 %
Stage 2                10.49           38.8 %
Rest                   1.16            0.5 %
Total                  16.85           100 %
====================== =============== =======

The total is the noise_10k figure of the CI run at tt (16.85 nV/rtHz), against the 25 nV/rtHz
of the stretch row.

- The loads' figure is what two 60 kohm resistors give through the pair's gm of 10 uA over
  43 mV, sqrt(2 x 4kT/R0)/gm = 3.2 nV/rtHz, so rppd makes its thermal noise as a plain
  resistor would.
- In stage 2 the mirror NMOS lead with 4.2 nV/rtHz each, then the rppd between the pair
  sources (4.1) and the mirror degeneration (3.9 each). The stage-2 pair gives 2.3 each.
- Of the rest, 0.91 nV/rtHz is the bench's 50 ohm source.

.. image:: ../plots/noise.png
   :width: 600

The white floor is about 15 nV/rtHz from 30 to 100 kHz, and at 10 kHz the flicker noise of the
pair and of stage 2 still adds to it. Above about 300 kHz the rest takes over, mostly the NMOS and
rppd of the bias block, and it reaches 34 nV/rtHz at 1 MHz.

Only tt was run. The grouping was not repeated at ss_cold or ff_hot, where the CI run gives
15.11 and 17.79 nV/rtHz in all.

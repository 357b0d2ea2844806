Input stage
===========

The input stage is an sg13_hv_pmos pair in weak inversion with rppd loads. Each load is a fixed
part Rb in series with a six-segment binary ladder (1, 2, 4, 8, 16 and 32 units Ru), and each
segment is shorted by an sg13_hv_nmos switch whose gate swings between vss and avdd. The ladder
sits at the ground end of the load with the LSB segment and its widest switch next to vss. The
tail is a PMOS mirror that copies the 2.5 uA sunk from the ``bias`` diode by eight, so the stage
runs 20 uA, about 10 uA a side.

A code c leaves 31 - c units in the left ladder (on ``outn``, the drain of the ``inp`` device)
and 31 + c in the right one, so the sum of the loads does not move with the code. The offset
then follows ``2 (I/gm) atanh(c Ru / R0)``, with steps that grow by about 4 % from the centre to
the end codes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - avdd, vss
     - supply
     - 3.0 to 3.6 V analog supply and ground
   * - inp, inn
     - input
     - sensor input, common mode 1.3 to 1.7 V
   * - outp, outn
     - output
     - to stage 2. outp rises when v(inp) - v(inn) rises
   * - bias
     - input
     - PMOS diode node, 2.5 uA sunk by the bias block
   * - sl5 to sl0, sr5 to sr0
     - input
     - switch gates of the left and right ladders at avdd level, high shorts segment K (2^K units)

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Input pair
     - 4 x 160u/0.8u a side (512 um2)
     - I/gm 43 mV at 27 C. Split for the common-centroid core
   * - Tail mirror
     - diode 10u/2u, tail 80u/2u (ng=8)
     - 1:8, at least 0.59 V across the tail at 1.7 V input
   * - Ladder unit Ru
     - rppd 1.5u x 1.48u, 302 ohm
     - every segment is a string of this unit
   * - Rb
     - 8 x rppd 1.5u x 36.4u, 50.6 kohm
     - R0 = Rb + 31 Ru = 60.0 kohm
   * - Switches
     - 128u, 64u, 32u, 16u, 8u, 4u, all l=0.45u
     - LSB to MSB, widths inverse to the segment

Ru/R0 is 0.50 %. It was set on the whole circuit so that the largest step at 27 C and the
range at -40 C keep about the same margin to their limits at every corner. The trim bench
(``signoff sim signoff/anntrim.toml trim``, schematic) gives steps of 0.404 to 0.426 mV at tt,
0.400 to 0.422 mV at ss_cold and 0.408 to 0.431 mV at ff_hot (27 C, 3.0 and 3.6 V), 10 % under
the 0.48 mV limit, and a range of 10.19 mV at tt, 10.04 mV at ss_cold and 10.40 mV at ff_hot
(-40 C), 12 % over the 9 mV limit, with no reversal.

Because every switch width runs inversely with its segment, a shorted segment keeps the same
fraction of its value whichever it is. The residual then only scales the step and does not bend
the code. The worst residual is 4.4 % at ss_cold and 85 C (block bench).

The load is about 600 um2 of rppd a side. The drain capacitance (pair, ladder, 20u/2u PMOS gate
standing in for stage 2, wire estimate) is 0.41 to 0.44 pF, taken from the first-stage pole.

Results
-------

The block bench (``benches/blocks/input_stage.sp``) finds the balancing differential input at
every code from a DC sweep at 1.5 V common mode. It reports the offset as the negative of the
balancing input, so the offset rises with the code. At tt, 27 C, code +31 needs
v(inp) - v(inn) = -13.0 mV to balance the outputs and code -31 needs +13.0 mV.

The extracted netlist renumbers its devices, so the bench reads no device parameter. The tail
current comes from an ammeter in the core's vss lead, which carries both load currents. The
load resistance is twice the output level over that current, and it turns the first-stage
pole into ``cdrain_pf``. I/gm is the output level over A1, which reads about 2 % high because
the pair's output resistance lowers A1 (43.8 mV at tt against 43.0 mV from the device
probes on the schematic). The switch residual is no longer printed. No requirement judges it,
and its only effect, a scaling of every step, is in the steps themselves.

The bench was run on the extracted core with ``signoff sim -j 1 --out /tmp/xm/blk
signoff/anntrim.toml blk_input_stage --corner tt,ss_cold,ff_hot``, each corner at its own
temperature and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - I/gm (mV)
     - A1
     - Centre step (mV)
     - Steps min to max (mV)
     - Range +/- (mV)
     - Reversals
     - Pole (MHz)
     - Cdrain (pF)
   * - tt, 3.3 V
     - 27
     - 43.8
     - 14.3
     - 0.408
     - 0.408 to 0.425
     - 12.99
     - 0
     - 6.72
     - 0.394
   * - ss_cold, 3.0 V
     - -40
     - 35.1
     - 19.2
     - 0.328
     - 0.328 to 0.340
     - 10.40
     - 0
     - 6.33
     - 0.385
   * - ff_hot, 3.6 V
     - 85
     - 51.8
     - 11.1
     - 0.482
     - 0.482 to 0.504
     - 15.38
     - 0
     - 7.26
     - 0.400

The steps, the range and A1 agree with the earlier schematic runs of the bench at the same
corner and temperature to the last digit given, and the pole is 0.4 to 0.5 MHz higher (see
Layout). The lowest pole, 6.33 MHz, is 5.3 times the highest UGB of the amplifier at these
corners (1.20 MHz at ff_hot and -40 C, in the Layout table). The steps at 85 C reach
0.504 mV. trim_step holds only at 27 C, where the trim bench gives at most 0.431 mV.

Other figures from the same runs:

- The outputs rest at 0.578 V (ff_hot) to 0.675 V (ss_cold) with the constant 2.5 uA stand-in
  for the bias.
- The tail carries 20.6 to 21.1 uA. The excess over 20 uA comes partly from the stand-in sink
  and partly from the tail sitting at a larger source-drain voltage than the diode.
- With 1.7 V common mode the tail keeps 0.592 V source-drain at ss_cold (-40 C, 3.0 V), and
  its current drops by 0.17 %.

The earlier schematic runs also covered -40, 27 and 85 C at every corner
(``--at temp=-40,27,85``) and both supply ends (``--at vdd=3.0,3.6``), where the centre step
moved by less than 2 %. Those variations have not been run on the extracted core. Moving the
input common mode to 1.3 V or 1.7 V at ss_cold and ff_hot changed the steps, the range and A1
by less than 0.1 % (ngspice on copies of the generated schematic decks).

With the earlier 320 ohm unit we also ran the bench at tt with the kit's mismatch models on 12
fixed seeds (ngspice on a copy of the generated deck, outside signoff). The offset at code 0 was 0.39 mV rms, no seed reversed a
step, and the largest step on any seed was 0.479 mV. That last figure leaves little room against
the 0.48 mV limit, so segment mismatch must be watched once the core is drawn.

Layout
------

The core is drawn by ``layout/input_stage.py`` from the kit's SG13G2 PCells and measures
71.1 by 117.5 um (8360 um2). The script writes the GDS to ``build/layout`` (``make layout``)
and the picture below, so both are generated and never edited by hand.

.. image:: ../input_stage_layout.png
   :width: 400

The pair sits on the left in its own NWell, the tail mirror above it, and the two load
ladders with their switch rows on the right.

- Pair. Four rows, each one 18-finger pmosHV of 20u by 0.8u fingers. The 16 inner fingers
  form eight two-finger units that share a drain, and the end fingers are dummies with gate,
  source and drain on tail. The units run ABBAABBA, BAABBAAB, BAABBAAB and ABBAABBA by row
  (A on inp, B on inn), so both sides have one centroid in both directions. Each side has 16
  units, 640 um of gate, which LVS merges into the schematic's four 160u devices.
- Tail mirror. Ten 10u by 2u fingers, of which the two end ones are dummies held off, with the
  diode as a single finger beside them. Its error only scales the tail current, which leaves
  I/gm and the step nearly unchanged.
- Ladders. Eighteen rppd columns at a 2 um pitch, each with one 36.4u base piece above eight
  1.48u unit slots. Left and right columns alternate, so every left piece has its right twin
  beside it in the same orientation, and a dummy column on vss closes each end of the array.
  The 32-unit segment fills the four column pairs under the end of the base, the 16-unit
  segment the next two, the 8-unit segment one, and the 4, 2 and 1-unit segments share the
  pair beside the left dummies with one spare unit a side, shorted on vss.
- Switches. One row a side under the array, ordered like the segments, from the LSB (128u in
  16 fingers of 8u) to the MSB (4u). Neighbouring switches share the net between them.
- Ties. A 37 um ptap1 strip under each switch row keeps every N+ area within 5 um of a
  substrate tie, where LU.b asks 20 um. The pair's well is tied to tail by ntap1 strips
  at both sides, the mirror's well to avdd, and every ntap1 is 1 um wide for NBL.a.

Drains and ladder links run on Metal2, the input and output trunks and the tap drops on Metal3,
and the jogs under the array and over the pair on Metal4.

Sign-off of the core alone (``signoff run -j 2 --out /tmp/layout/core_final signoff/core.toml``,
after ``make -B layout``) gave:

- DRC: no violation of the kit's deck. Our own LU.b and wide-metal spacing check
  (``make rules``) is clean too.
- LVS: 164 devices and 19 ports match.
- Extraction: 732.5 fF of wiring capacitance, of which 266 fF sits on the rppd bodies
  (206 fF of it to vss). The nets that set the response carry outn 70.0 fF, outp 62.9 fF,
  inp 113 fF, inn 116 fF, tail 222 fF and bias 29 fF, against the 15 fF, 15 fF, 10 fF and
  10 fF estimated on outp, outn, tail and bias before.
- core_trim_step (the core fed by the bias block and loaded by stage 2, at 27 C): 0.400 to
  0.431 mV over the three corners, against 0.32 to 0.48 mV.
- Planted faults: both ``n2_tap_slot_low`` (a tap one slot low) and ``seg16_as_seg8`` (the
  schematic's slip) are caught by LVS.

Extraction gives each rppd body a net of its own, with no device on it, that carries the
body's capacitance. In .ac this made the stability bench read nonsense at tt and at ff_hot,
85 C (a loop gain that jumps by 30 dB between points above 3 kHz, and a "margin" of 313 and
-60 degrees). The same deck, rerun with ngspice on a copy of its netlist from which only the
body nets and their capacitors were taken out, gives a smooth response. Those two figures in
the table below come from that rerun. Where the deck was sane, the rerun agreed with it within
0.15 degree.

The extracted devices carry ``pre_layout=0``, which removes the kit's allowance for overlap and
fringe capacitance. The first-stage pole therefore rose from the schematic's, although the
wiring on outp and outn is four times the estimate. With ``pre_layout=1`` set in the extracted
netlist the pole at tt reads 5.43 MHz, which counts the wiring twice.

The whole circuit was then run on the extracted core, with the other blocks from their
schematics, by ``signoff sim -j 2 --out /tmp/layout/RUN signoff/anntrim.toml BENCH``. The
block bench probes devices by their schematic names, which the extracted netlist does not
keep, so its pole, steps and A1 come from a copy of it without those probes (run blk_core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Corner
     - Extracted
     - Schematic
     - Run
   * - trim_step at 27 C, 3.0 and 3.6 V (mV)
     - 0.32 to 0.48
     - tt / ss_cold / ff_hot
     - 0.404 to 0.426 / 0.400 to 0.422 / 0.408 to 0.431
     - 0.404 to 0.426 / 0.400 to 0.422 / 0.408 to 0.431
     - trim_tt, trim_corners
   * - trim_range at -40 C (mV)
     - at least 9
     - tt / ss_cold / ff_hot
     - 10.19 / 10.04 / 10.40
     - 10.19 / 10.04 / 10.40
     - trim_tt, trim_corners
   * - trim_monotonic at -40, 27 and 85 C
     - 0
     - all three
     - 0
     - 0
     - trim_tt, trim_corners
   * - First-stage pole (MHz), block bench
     - at least 2.5 x UGB
     - tt / ss_cold / ff_hot
     - 6.72 / 6.33 / 7.26
     - 6.3 / 5.9 / 6.8
     - blk_core
   * - UGB at -40 and 85 C (MHz)
     - none
     - tt / ss_cold / ff_hot
     - 0.91 and 0.76 / 0.70 and 0.60 / 1.20 and 1.00
     - 0.91 and 0.76 at tt
     - amp_tt, stab_corners
   * - dc_gain at -40 and 85 C, worst output level (dB)
     - at least 74
     - tt
     - 99.6 and 94.6
     - 99.6 and 94.6
     - amp_tt, gain_sch
   * - phase_margin at -40 and 85 C (deg)
     - at least 55
     - tt
     - 80.4, and 80.9 from the rerun
     - 80.2 and 80.7
     - amp_tt, stab_sch
   * - phase_margin at -40 and 85 C (deg)
     - at least 55
     - ss_cold / ff_hot
     - 80.9 and 81.5 / 79.2, and 79.8 from the rerun
     - not run
     - stab_corners
   * - noise_10k (nV/rtHz)
     - at most 25
     - tt
     - 16.85
     - 16.86
     - amp_tt, noise_sch
   * - offset_trimmed, 30 samples (mV)
     - -0.3 to 0.3
     - tt
     - -0.201 to +0.205
     - -0.198 to +0.195
     - offset
   * - offset_untrimmed, 30 samples (mV)
     - reported
     - tt
     - -0.790 to +0.891, sigma 0.40
     - -1.07 to +0.90, sigma 0.50
     - offset

All runs are in ``/tmp/layout``. Where the schematic column names no run of its own, it repeats
the schematic figures given earlier in this note and in the project's results table. With the pole at least six times the UGB at
every corner, the trim identical to three digits and the offset inside its limit, the wiring
needs no change. The untrimmed spread is narrower because the extracted pair is 32 devices a
side, each with its own mismatch draw, where the schematic has four. The rows were not run at
ss_cold or ff_hot for gain, noise and offset.

Design failures
---------------

- First pair (480u/0.6u a side, one instance). The same 12-seed mismatch run at tt gave 0.81 mV
  rms at code 0, twice the budget. The kit draws a 3 nm length error per instance that is not
  scaled by area, and at L = 0.6 um it moved the offset by 0.47 mV per device. We lengthened the
  pair to 0.8 um at the same W/L and split each side into four instances, which gave 0.39 mV rms.
- First unit (1.5u x 1.53u, 311 ohm). The tt run of the block bench gave a centre step of
  0.418 mV, below the 0.43 mV target, because the switch residual and the pair output resistance
  take about 3 % off the ideal step. The unit was lengthened to 1.583 um (320 ohm), which gave
  0.433 mV.
- Second unit (1.5u x 1.583u, 320 ohm, Ru/R0 = 0.53 %). The trim bench gave a largest step of
  0.458 mV at ff_hot and 3.6 V (4.6 % under the limit) while the range at ss_cold and -40 C was
  10.66 mV (18 % over). The unit was shortened to 1.48 um (302 ohm) and the base pieces
  lengthened to 36.4 um to keep R0, which left both margins near 10 %.

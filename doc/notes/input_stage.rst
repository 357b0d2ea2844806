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
every code from a DC sweep at 1.5 V common mode. It was run with
``signoff sim signoff/anntrim.toml blk_input_stage --corner tt,ss_cold,ff_hot --at temp=-40,27,85``
and once more with ``--at vdd=3.0,3.6``. The bench reports the offset as the negative of
the balancing input, so it rises with the code. At tt, 27 C, code +31 needs v(inp) - v(inn) =
-13.0 mV to balance the outputs and code -31 needs +13.0 mV.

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
   * - tt
     - -40
     - 33.9
     - 18.0
     - 0.330
     - 0.330 to 0.341
     - 10.41
     - 0
     - 6.3
   * - tt
     - 27
     - 43.0
     - 14.3
     - 0.408
     - 0.408 to 0.425
     - 12.99
     - 0
     - 6.3
   * - tt
     - 85
     - 51.6
     - 12.1
     - 0.477
     - 0.477 to 0.501
     - 15.32
     - 0
     - 6.2
   * - ss_cold
     - -40
     - 34.3
     - 19.2
     - 0.328
     - 0.328 to 0.340
     - 10.40
     - 0
     - 5.9
   * - ss_cold
     - 27
     - 43.5
     - 15.3
     - 0.405
     - 0.405 to 0.424
     - 12.96
     - 0
     - 5.9
   * - ss_cold
     - 85
     - 52.2
     - 13.0
     - 0.472
     - 0.472 to 0.500
     - 15.28
     - 0
     - 5.8
   * - ff_hot
     - -40
     - 33.5
     - 16.7
     - 0.331
     - 0.331 to 0.342
     - 10.46
     - 0
     - 6.7
   * - ff_hot
     - 27
     - 42.6
     - 13.2
     - 0.411
     - 0.411 to 0.427
     - 13.04
     - 0
     - 6.8
   * - ff_hot
     - 85
     - 51.1
     - 11.1
     - 0.482
     - 0.482 to 0.504
     - 15.38
     - 0
     - 6.8

With the supply at 3.0 V and 3.6 V (``--at vdd=3.0,3.6``, each corner at its own temperature)
the centre step moves by less than 2 %. The block bench feeds the pair from a fixed 2.5 uA
stand-in and loads it with one PMOS gate, so its steps read about 1 % below the trim bench's.

Other figures:

- The outputs rest at 0.56 V (ff_hot) to 0.69 V (ss_cold) with the constant 2.5 uA stand-in for
  the bias.
- The tail carries 20.6 to 21.2 uA. The excess over 20 uA comes partly from the stand-in sink
  and partly from the tail sitting at a larger source-drain voltage than the diode.
- With 1.7 V common mode the tail keeps 0.59 V source-drain at ss_cold, -40 C, 3.0 V and its
  current drops by 0.2 %.
- Moving the input common mode to 1.3 V or 1.7 V at ss_cold and ff_hot changed the steps, the
  range and A1 by less than 0.1 % (ngspice on copies of the generated decks).

With the earlier 320 ohm unit we also ran the bench at tt with the kit's mismatch models on 12
fixed seeds (ngspice on a copy of the generated deck, outside signoff). The offset at code 0 was 0.39 mV rms, no seed reversed a
step, and the largest step on any seed was 0.479 mV. That last figure leaves little room against
the 0.48 mV limit, so segment mismatch must be watched once the core is drawn.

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

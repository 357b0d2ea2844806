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
     - rppd 1.5u x 1.583u, 320 ohm
     - every segment is a string of this unit
   * - Rb
     - 8 x rppd 1.5u x 36.0u, 50.1 kohm
     - R0 = Rb + 31 Ru = 60.0 kohm
   * - Switches
     - 128u, 64u, 32u, 16u, 8u, 4u, all l=0.45u
     - LSB to MSB, widths inverse to the segment

Ru/R0 is 0.53 %. It was set from the simulated stage so that the centre step is 0.43 mV at 27 C
with the switches in place. This is a little above the simple estimate from the device I/gm,
because the shorted switches keep 3 to 4 % of their segments.

Because every switch width runs inversely with its segment, a shorted segment keeps the same
fraction of its value whichever it is. The residual then only scales the step and does not bend
the code. The worst residual is 4.2 % at ss, 85 C, 3.0 V.

The load is about 600 um2 of rppd a side. The drain capacitance (pair, ladder, 20u/2u PMOS gate
standing in for stage 2, wire estimate) is 0.41 to 0.44 pF, taken from the first-stage pole.

Results
-------

The block bench (``benches/blocks/input_stage.sp``) finds the balancing differential input at
every code from a DC sweep at 1.5 V common mode. It was run with
``signoff sim signoff/anntrim.toml blk_input_stage --corner tt,ss_cold,ff_hot --at temp=-40,27,85``
and once more at 27 C with ``--at vdd=3.0,3.6``. The bench reports the offset as the negative of
the balancing input, so it rises with the code. At tt, 27 C, code +31 needs v(inp) - v(inn) =
-13.8 mV to balance the outputs and code -31 needs +13.8 mV.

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
     - 0.349
     - 0.349 to 0.362
     - 11.05
     - 0
     - 6.2
   * - tt
     - 27
     - 43.1
     - 14.3
     - 0.433
     - 0.433 to 0.452
     - 13.79
     - 0
     - 6.3
   * - tt
     - 85
     - 51.6
     - 12.1
     - 0.507
     - 0.507 to 0.534
     - 16.28
     - 0
     - 6.2
   * - ss_cold
     - -40
     - 34.3
     - 19.2
     - 0.348
     - 0.348 to 0.362
     - 11.04
     - 0
     - 5.9
   * - ss_cold
     - 27
     - 43.5
     - 15.3
     - 0.430
     - 0.430 to 0.452
     - 13.77
     - 0
     - 5.9
   * - ss_cold
     - 85
     - 52.2
     - 13.0
     - 0.502
     - 0.502 to 0.533
     - 16.25
     - 0
     - 5.8
   * - ff_hot
     - -40
     - 33.5
     - 16.7
     - 0.351
     - 0.351 to 0.363
     - 11.08
     - 0
     - 6.7
   * - ff_hot
     - 27
     - 42.6
     - 13.2
     - 0.436
     - 0.436 to 0.454
     - 13.83
     - 0
     - 6.8
   * - ff_hot
     - 85
     - 51.1
     - 11.2
     - 0.511
     - 0.511 to 0.536
     - 16.33
     - 0
     - 6.7

At 27 C and both supply ends the centre step stays between 0.430 and 0.436 mV at every process
corner and the largest step is 0.454 mV.

Other figures:

- The outputs rest at 0.56 V (ff_hot) to 0.69 V (ss_cold) with the constant 2.5 uA stand-in for
  the bias.
- The tail carries 20.6 to 21.2 uA. The excess over 20 uA comes partly from the stand-in sink
  and partly from the tail sitting at a larger source-drain voltage than the diode.
- With 1.7 V common mode the tail keeps 0.59 V source-drain at ss_cold, -40 C, 3.0 V and its
  current drops by 0.2 %.
- Moving the input common mode to 1.3 V or 1.7 V at ss_cold and ff_hot changed the steps, the
  range and A1 by less than 0.1 % (ngspice on copies of the generated decks).

We also ran the bench at tt with the kit's mismatch models on 12 fixed seeds (ngspice on a copy of
the generated deck, outside signoff). The offset at code 0 was 0.39 mV rms, no seed reversed a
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

Level shifter
=============

The level shifter is a set/reset latch on avdd driven from dvdd logic. Two sg13_hv_nmos
pull-downs take set and reset straight from the kit standard cells and pull down one of the two
latch nodes (``sa`` for set, ``sb`` for reset). The latch is a pair of cross-coupled inverters,
long and narrow sg13_hv_pmos pull-ups with weak sg13_hv_nmos pull-downs, so it holds its state
with both inputs low and draws no current in either state. Each latch node drives an avdd
inverter, ``out`` from ``sa`` and ``out_n`` from ``sb``, which keeps the trim switch gate off the
latch nodes.

There are no LV input buffers, so the dvdd port carries no current. It is kept for the fixed
port list.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - dvdd
     - supply
     - logic supply, not connected inside
   * - avdd, vss
     - supply
     - analog supply and ground
   * - set
     - input
     - dvdd logic, high drives out to avdd and out_n to vss
   * - reset
     - input
     - dvdd logic, high drives out to vss and out_n to avdd
   * - out, out_n
     - output
     - avdd level, complementary. Both inputs low holds the state

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Input pull-downs
     - 16u/0.45u (ng=2)
     - must overpower the latch PMOS with 1.08 V on the gate at ss, -40 C
   * - Latch PMOS on sa, sb
     - 1u/4u, 0.5u/4u
     - weak, and stronger on sa for the power-up state
   * - Latch NMOS on sa, sb
     - 0.5u/2u, 1u/2u
     - weak, stronger on sb for the power-up state
   * - Power-up capacitors
     - cap_cmim 8u x 8u, sa to avdd and sb to vss
     - about 96 fF each, so that the latch also powers up low after a 1 us avdd dropout
   * - Output inverters
     - PMOS 6u/0.45u, NMOS 3u/0.45u
     - drive up to 128 um of switch gate

Power-up
--------

With both inputs low, ``sa`` must come up high so that ``out`` stays low. We bias the latch
that way twice. The capacitors couple ``sa`` to avdd and hold ``sb`` at vss during a fast ramp.
During a slow ramp the capacitors do nothing, and the sizing decides, because the PMOS on ``sa``
is twice as wide as the one on ``sb`` and the NMOS on ``sb`` twice as wide as the one on ``sa``.
dvdd plays no part, so the state is the same with dvdd absent.

Below about 0.4 V of avdd the latch has not resolved and ``out`` can follow avdd through the
output PMOS leakage. With the 14 fF capacitors ``out`` reached 0.35 V at ff_hot on the 1 ms ramp
before it was pulled back to vss; with 96 fF the peak is 0.02 V. After a 1 us dropout the high
latch node still holds about 0.3 V, and ``out`` rises to at most 0.29 V (ss_cold) before the
latch settles low.

Results
-------

The block bench (``benches/blocks/level_shifter.sp``) drives set and reset through sg13g2_buf_1
cells on dvdd, with 2 ns edges and 1 kohm source resistors, and loads ``out`` with a 128u/0.45u
sg13_hv_nmos gate (the LSB trim switch) and ``out_n`` with a 10 um gate. Four instances ramp avdd
from 0 to vdd in 10 us and in 1 ms, each with dvdd present and with dvdd at 0. A fifth is set,
then loses avdd for 1 us between 3 us ramps. Two more instances are swept in DC to find the input
level that flips the latch. The table is from ``signoff sim signoff/anntrim.toml
blk_level_shifter`` at its three corners, on the schematic with the 96 fF capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - delay_set_ns
     - 1.04
     - 1.69
     - 0.77
   * - delay_reset_ns
     - 13.0
     - 14.3
     - 12.1
   * - powerup_out_v (worst of four)
     - 0.000
     - 0.000
     - 0.000
   * - powerup_peak_v (during the ramps)
     - 0.012
     - 0.017
     - 0.020
   * - dropout_held_v (set, before the dropout)
     - 3.3
     - 3.0
     - 3.6
   * - dropout_out_v (after it)
     - 0.000
     - 0.000
     - 0.000
   * - dropout_peak_v (during the up-ramp)
     - 0.19
     - 0.29
     - 0.10
   * - static_na (out high, out low)
     - 0.003, 0.003
     - below 0.001
     - 0.55, 0.54
   * - set_trip_v
     - 0.67
     - 0.77
     - 0.57
   * - reset_trip_v
     - 0.63
     - 0.74
     - 0.52

The reset delay is longer than the set delay because ``sa`` is then pulled up by the weak latch
PMOS before ``out`` can fall. Both are far below the 1 us clock period of the sequencer.

The two runs below were made with the 14 fF capacitors and have not been repeated with 96 fF.
We also ran the bench at ss_cold and ff_hot with ``--at temp=-40,85 --at vdd=3.0,3.6``. Every
case powered up with ``out`` at vss. The worst static current was 0.55 nA (ff_hot, 85 C, 3.6 V),
the highest set trip level 0.79 V (ss_cold, -40 C, 3.6 V) and the longest reset delay 9.6 ns
(ss_cold, 85 C, 3.0 V). A separate power-up run of 40 instances on the kit's mismatch models at each ramp speed
(tt; ss at -40 and 85 C, 3.0 V; ff at 85 C, 3.6 V and at -40 C, 3.0 V; ngspice outside signoff)
left every ``out`` low.

Design failures
---------------

- First latch (PMOS 1u/1u and 0.5u/1u, pull-downs 8u). A DC sweep of set at ss, -40 C, 3.6 V
  showed that the latch flipped only above 0.94 V, 0.14 V below the lowest dvdd, because the
  short PMOS was too strong for a thick-oxide NMOS with about 1 V on its gate. The PMOS were made
  4 um long and the pull-downs 16 um wide, and the trip level fell to 0.79 V there.
- Latch back in its old state after a short dropout. The ramp bench of the whole circuit counted
  7 trim switches turning on as avdd came back 1 us after falling to zero. The high latch node
  still held about 0.3 V, which outweighed 14 fF of capacitive imbalance. The capacitors grew to
  96 fF, the block bench gained the dropout case, and the ramp bench then counted no change at
  tt and ff_hot (``doc/failures.rst``).

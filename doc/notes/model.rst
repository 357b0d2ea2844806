Model
=====

The model (``model/anntrim.va``) is the whole amplifier as one Verilog-A module with
static trim bits, compiled by OpenVAF for ngspice. It carries what sets the offset at
each code, so it can sweep every code over many mismatch seeds, and over temperature,
far faster than the transistors. Its parameters come from block simulations at the same
corner, made by the model bench itself, and the bench then holds the model against the
transistors at all 63 codes.

Equations
---------

A code c leaves 31 - c units in the left ladder (on ``outn``, the drain of the ``inp``
devices) and 31 + c in the right one, so 32 + c and 32 - c units are shorted. Every
closed switch leaves the fraction rho of its segment in the load, so with segment k of
2^k units with relative errors el_k (left) and er_k (right)::

    R_left  = Rb (1 - db/2) + sum over k of 2^k Ru (1 + el_k) (rho if bit k of 32 + c is set, else 1)
    R_right = Rb (1 + db/2) + sum over k of 2^k Ru (1 + er_k) (rho if bit k of 32 - c is set, else 1)

The pair balances its outputs when its currents stand in the inverse ratio of the
loads, which in weak inversion needs ``(I/gm) ln(R_right/R_left)`` at the input. Stage 2
needs ``vos2`` between its inputs, which the first stage supplies with ``vos2/A1`` at the
amplifier input. The offset, as seen at the output of a follower, is then::

    Vos = dVt + (I/gm)(T) ln(R_right/R_left) + vos2/A1
    (I/gm)(T) = (I/gm)(Tref) T/Tref

With matched loads and segments the middle term is ``2 (I/gm) atanh(c Ru (1 - rho)/R0)``,
where R0 is the load at code 0. The residual therefore only scales the step, as long as
every segment keeps the same fraction, which is why the switch widths are 128u/2^K.

The output is ``avdd/2 + x``, where x follows ``A0 (v(inp) - v(inn) + Vos)`` through a
single pole at fp. A follower built from the model therefore reads
``Vos - (out - avdd/2)/A0``, the same gain error that the transistors show.

Temperature enters as it does in the circuit. I/gm is n kT/q in weak inversion and
scales with absolute temperature, so the correction does too. The rppd ratio, the
threshold difference dVt and stage 2's input-referred offset are held constant. For
stage 2 this is the pessimistic choice, because the part of its offset that comes from
rppd mismatch is PTAT and would be trimmed out with the rest.

Parameters
----------

The bench builds one fixture deck with the bias block feeding the input stage, stage 2
and the output stage, each in its own fixture, all from ``$SIGNOFF_NETLIST`` (so the
input stage is the drawn core's extracted netlist).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - I/gm
     - Input stage at code 0 with both outputs held at their free level. gm is the change
       of the difference between the two holding currents over a 1 mV input step, and I
       is half the sum of those currents and the core's vss current
   * - Ru
     - A lone rppd unit (1.5u by 1.48u) carrying 10 uA
   * - Rb, db, rho
     - Input stage with the pair off (inputs at avdd) and the outputs held at the same
       level. The loads with every switch open give Rb + 63 Ru, with every switch closed
       Rb + 63 rho Ru. One segment closed at a time gives that segment's own residual,
       which is printed and not used
   * - A1 and dVt
     - Input stage at code 0 with free outputs, read at +/-0.5 mV. dVt is the balancing
       input less what the code-0 loads explain
   * - vos2, A0, fp
     - Stage 2 and the output stage into 20 kohm and 10 pF, with a servo that holds the
       output at mid-supply. vos2 is the servo's voltage between stage 2's inputs, whose
       common mode is the input stage's output level. A0 is A1 times the gain at 1 mHz,
       and fp is the gain-bandwidth product at 10 kHz over the DC gain
   * - 1/Gm2
     - The same fixture, from the shift of the servo voltage when 10 nA is pushed into
       stage 2's output. Only the mismatch spread uses it

The extraction writes ``parameters.spice`` (the model card) into the run folder, and the
bench compiles the Verilog-A there with OpenVAF on every run.

Mismatch
--------

Each seed is one model card whose mismatch terms are drawn from Python's generator with
the fixed seed 1, from the kit's figures and the cells' areas:

- dVt: 4.5 mV um over the square root of 512 um2 per side, times the square root of 2,
  so 0.281 mV.
- db: 1.5 % um over the square root of the 437 um2 of each base, times the square root
  of 2.
- Segment errors: 1.5 % um over the square root of 2.22 um2 per unit, each side alone.
- vos2: the stage-2 pair (4.5 mV um over 32 um2, both sides), and for the two tails and
  the two mirror devices a relative current error of their threshold error over their
  rppd drop (0.4 V and 0.15 V, from the stage-2 note), combined with the rppd's own
  error, times 4 uA over Gm2. This leaves out each device's own I/gm and comes to
  5.85 mV, about twice the 3.1 mV sigma of the stage-2 note's 30-seed run with the kit's
  models, so the model's untrimmed spread errs high.

Every seed is simulated at every code, the production trim (``anntrim/trim.py``) then
picks its code from those readings, and the seed passes when the trimmed offset lies
within 0.3 mV. Each trimmed seed is then swept from -40 to 85 C in 5 C steps at its
code, and its drift is the box figure, (largest - smallest offset)/125 C.

Bench
-----

``python3 -m anntrim.model`` is the bench ``model`` of ``signoff/anntrim.toml``. It
compiles the model, extracts the parameters, and runs the whole amplifier as a follower
at every code (the follower of the offset and trim benches, swept through the codes in
DC). It then runs the model as 63 followers at the same codes, 63,000 followers for the
seeds and 1,000 for the drift. It prints ``error_uv`` (model less transistors) once for
each code, ``yield_pct``, ``drift_uv_per_c`` on the worst seed and the parameters. It also
writes two files for the datasheet:

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - codes.csv
     - code, transistor_uv, model_uv
   * - seeds.csv
     - seed, untrimmed_uv, code, trimmed_uv, drift_uv_per_c (code and the last two left
       empty for a seed that the trim refuses)

The whole bench took 51 s of CPU on one core.

Results
-------

Run ``signoff sim -j 1 --out /tmp/model/final signoff/anntrim.toml model --corner tt``
(tt, 3.3 V, 27 C). The transistor side is the whole amplifier with the drawn core's
extracted netlist and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - I/gm
     - 42.93 mV
   * - Ru, Rb, R0
     - 301.16 ohm, 50448 ohm, 60133 ohm (Ru/R0 = 0.5008 %)
   * - rho (whole ladder)
     - 3.529 %
   * - rho by segment, 1 to 32 units
     - 3.503, 3.505, 3.509, 3.518, 3.537, 3.625 %
   * - A1, A0, fp
     - 13.88, 101.9 dB, 6.60 Hz
   * - vos2, Gm2
     - -0.442 mV (-31.8 uV at the input), 7.95 uS
   * - dVt
     - 0 (the extracted pair is symmetric)
   * - sigma of dVt and of vos2
     - 0.281 mV, 5.85 mV

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - error_uv over 63 codes
     - -60 to 60 uV
     - -8.0 to +9.9 uV
   * - yield_pct, 1000 seeds
     - none
     - 100 %
   * - drift_uv_per_c, worst seed
     - at most 15 uV/C (stretch)
     - 5.69 uV/C

At code 0 the transistors read -30.7 uV and the model -30.6 uV, most of it stage 2's
offset. At code +31 they read 12917 uV and 12927 uV. The error moves by about 8 uV at
each of the two steps next to code 0, where the 32-unit segment changes state on one
side and the five lower ones on the other. The 32-unit segment keeps 3.63 % of its value
against 3.53 % for the whole ladder (its switch has the only 4u finger and the least gate
drive), which accounts for about 7 uV of each of those steps. Elsewhere the model follows
the curvature of atanh and the residual to within 10 uV.

Over the 1000 seeds the untrimmed offset has a sigma of 0.51 mV (-1.62 to +1.30 mV). On
the transistors, the 30 kit seeds of the ``offset`` row span -0.554 to +0.725 mV (1.28 mV;
clean-clone CI run of commit 095afd2, extracted core), where 30 draws at a sigma of 0.51 mV
span 2.1 mV on average, so the model's spread errs high, as its stage-2 estimate does. The
trim picks codes from -3 to +4 and leaves -0.212 to +0.220 mV. The drift is 1.39 uV/C
on the mean seed and 5.69 uV/C on the worst one (seed 466, -1.62 mV untrimmed, code +4).

The model bench was run at tt alone, as its rows ask. It was not run with the kit's
mismatch models, and the stage-2 spread above is an estimate from the kit's figures.

Why the trimmed offset drifts
-----------------------------

The ladder corrects the offset through the pair's I/gm, which is PTAT. What it cancels is
mostly the pair's threshold difference and stage 2's offset, which are not. Write the
untrimmed offset as x + p, with x the constant part and p the part that scales with T.
The trim at T0 sets x + p(T0) near zero, so p(T0) is about -x, and the trimmed offset
moves as ``-x (T - T0)/T0``. The drift is therefore about ``abs(x)/T0``, which is 5.7 uV/C for
the 1.7 mV of constant offset on the worst seed. A bipolar pair has the same PTAT
correction, but its untrimmed offset is PTAT too, so there the two cancel.

Planted fault
-------------

``tests/faults/seg16_switch_as_seg32.patch`` draws the switch of the 16-unit segment with
the 4u width of the 32-unit segment's switch, in both ladders of ``layout/input_stage.py``.
The segment then keeps 6.92 % of its value where the others keep about 3.5 %, the whole
ladder reads 4.38 %, and the model's single fraction no longer fits. In a copy of the tree
with the patch applied and ``make layout`` rerun, the same command
(``--out /tmp/model/fault_final``) gave an error of -167.0 to +167.5 uV, with 32 codes
outside the 60 uV limit, so model_agreement fails at tt. The transistor steps in that run
range from 0.289 to 0.521 mV, so trim_step would fail too.

Bench pitfalls
--------------

- Reading the 63,000 follower outputs with ``print`` took about 2 minutes for the first
  4,000, and a ``.save`` line naming them all took 61 s on its own. The bench writes an
  ASCII raw file of the operating point instead and reads it in Python, about 2 s.
- OpenVAF makes every parameter a model parameter unless it is marked as an instance
  parameter. Only the code is one, so each seed is a model card of its own.

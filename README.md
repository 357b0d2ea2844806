# Anntrim

Anntrim is a precision preamplifier on IHP SG13G2 whose input offset is trimmed at wafer
test to within 0.3 mV, and which is usable 10 us after enable. It carries the offset
trim of the Zener-zap precision op amp (G. Erdi, "A Precision Trim Technique for
Monolithic Analog Circuits", section "Offset Voltage Adjustment") to this process. A
weak-inversion sg13_hv PMOS pair is loaded by rppd resistors, and a ladder of
binary-weighted rppd segments at the foot of each load corrects the load ratio. Each
segment is shorted by an sg13_hv NMOS switch, whose gate a level shifter drives to the
analog rail. The two ladders move in opposite directions about midscale, so a code c
from -31 to +31 leaves 31 - c units in the left ladder and 31 + c in the right, and
each step is about 0.43 mV at 27 C.

A second stage (degenerated PMOS pair, low-voltage cascode mirror, 20 pF Miller
capacitor) and a class-A output stage follow. A sequencer on the logic supply enables
the bias, drives the trim latches once the bias reports good supplies, and then
releases the output clamp.

```
 dvdd domain                               avdd domain
              +------------+  bias_en   +----+     +--------------------+
 en --------->|            |----------->| LS |---->| bias (constant gm, |--> bias currents
 clk -------->| sequencer  |  clamp     +----+     |  start-up, ready)  |
 trim_sign -->|            |----------->| LS |--+  +--------------------+
 trim[4:0] -->|  decoder   |  set/reset +----+  |            |
              |            |===========>| LS |x6|==> left ladder switches
              |            |===========>| LS |x6|==> right ladder switches
              |            |<--ready_n--[level_down]<-------+
              +------------+                  |
                                              v  clamp
 inp, inn --> [input stage: PMOS pair, ] --> [stage 2: degenerated PMOS pair, ] --> [output stage: NMOS CS, ] --> out
              [rppd loads, 6-bit ladders]    [LV cascode mirror, 20 pF Miller ]     [PMOS source, clamp     ]
```

## Results

Figures at the typical corner (tt, 3.3 V, 27 C, dvdd 1.2 V) on the schematic, with
estimated wire loads. Each comes from `signoff sim signoff/anntrim.toml BENCH --corner tt`
with the bench named in the table. The other corners run in CI; what is not met yet is
in `signoff/pending`.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| function_typical | -0.3 to 0.3 mV | -0.198 mV (+6 mV injected), +0.136 mV (-6 mV injected) | chip |
| offset_trimmed | -0.3 to 0.3 mV | -0.19 to -0.07 mV on 3 mismatch samples (4 run, see below) | offset, `--samples 4` |
| trim_step | 0.32 to 0.48 mV | 0.428 to 0.453 mV at 3.0, 3.3 and 3.6 V | trim |
| trim_monotonic | 0 reversals | 0 | trim |
| trim_range | at least 9 mV | 10.8 mV at -40 C, 13.7 mV at 27 C, 16.4 mV at 85 C | trim |
| dc_gain | at least 74 dB | 94.6 dB (85 C) to 105.2 dB (-40 C) | gain |
| phase_margin | at least 55 degrees | 79.9 (-40 C), 80.4 (85 C) | stability |
| output_swing | at least 1.0 V | 2.39 V (-40 C), 2.65 V (85 C) | swing |
| noise_10k (stretch) | at most 25 nV/rtHz | 16.9 nV/rtHz | noise |
| wake_time | at most 10 us | 5.64 us (input 1.3 V), 5.56 us (input 1.7 V) | wake |
| bias_startup | at most 10 us | 0 us after the slow avdd ramp, 1.35 us from en | startup |
| supply_enabled | at most 220 uA | 106.9 uA | supply |
| supply_powerdown | at most 0.5 uA | 0.034 uA at 27 C | supply |
| ramp_changes | 0 switches | see `signoff/pending` | ramp |

The fourth offset sample of that run stopped on an ngspice singular-matrix warning
that gmin stepping then cleared; the bench now accepts a warning that a completed
stepping follows.

## Use

```
make          # production trim of the whole circuit at typical: prints code and residual
make test     # pytest, then signoff run on each configuration, then signoff/pending
```

`make` builds the sequencer for d_cosim and as a gate-level netlist, then runs the chip
bench at tt. The production trim procedure (`anntrim/trim.py`) measures the offset at
code 0 and at a probe code, takes the slope, applies the nearest code and keeps the
best of it and its neighbours. It refuses an untrimmable part and a garbled reading.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog,
Yosys with read_slang, Python 3 with pytest, and `signoff`, the project's sign-off
tool. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed
off. Until the drawn core, the model, the logic bench and the flow are built, the run
ends SIGNOFF OPEN at best, with every open item in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; `anntrim.spice` wires them |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a row, and block benches under `blocks/` |
| anntrim/ | production trim, its ngspice back end, bench commands, netlist writer |
| tests/ | pytest suite, and planted faults under `faults/` |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | block notes, design failures and the design-review table |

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

Figures on the schematic, with estimated wire loads, from
`signoff sim signoff/anntrim.toml BENCH` with the bench named in the table, at every
corner that the row names (tt: 3.3 V, 27 C, dvdd 1.2 V; ss_cold: ss, 3.0 V, -40 C,
dvdd 1.08 V; ff_hot: ff, 3.6 V, 85 C, dvdd 1.32 V; some rows add temperatures or
supplies). The worst figure is given with where it fell. The whole `signoff run` of
`.ci/run` on a clean clone (29 minutes on 8 cores) gave the same worst figures, with
the level shifters of the last change. What is not met or not built yet is in
`signoff/pending`.

| Row | Limit | Worst figure (where) | Bench |
|---|---|---|---|
| function_typical | -0.3 to 0.3 mV | -0.198 mV with +6 mV injected (code -14), +0.136 mV with -6 mV (code +14), tt | chip |
| offset_trimmed | -0.3 to 0.3 mV | -0.198 to +0.195 mV over 30 mismatch samples, tt | offset |
| offset_untrimmed | reported | -1.07 to +0.90 mV, sigma 0.50 mV, 30 samples, tt | offset |
| trim_step | 0.32 to 0.48 mV | 0.400 (ss_cold) to 0.431 mV (ff_hot) at 27 C, 3.0 and 3.6 V | trim |
| trim_monotonic | 0 reversals | 0 at -40, 27 and 85 C, all corners | trim |
| trim_range | at least 9 mV | 10.04 mV (ss_cold, -40 C) | trim |
| dc_gain | at least 74 dB | 90.6 dB (ff_hot, 85 C; the worst of the three output levels) | gain |
| phase_margin | at least 55 degrees | 78.4 degrees (ff_hot, -40 C) | stability |
| output_swing | at least 1.0 V | 2.15 V (ss_cold, -40 C) | swing |
| noise_10k (stretch) | at most 25 nV/rtHz | 17.8 nV/rtHz (ff_hot) | noise |
| wake_time | at most 10 us | 6.35 us (ss_cold); 5.53 and 5.66 us at tt | wake |
| bias_startup | at most 10 us | 1.57 us from en (ss_cold); 0 us after a slow avdd ramp | startup |
| supply_enabled | at most 220 uA | 106.9 uA, tt (143.1 uA at ff_hot, 85 C, not a limit there) | supply |
| supply_powerdown | at most 0.5 uA | **missed**: 0.864 uA (ff_hot, 85 C), of which 0.832 uA is sequencer leakage; 0.147 uA (tt, 85 C), 0.035 uA (ss_cold, 85 C) | supply |
| ramp_changes | 0 switches | 0 in all eleven ramp windows at tt and ff_hot; no figure at ss_cold, where the transient stops (see `doc/failures.rst`) | ramp |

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

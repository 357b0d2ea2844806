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
releases the output clamp. Only a device biased from avdd can report ready, so with avdd
absent or the bias off the sequencer reads not ready at any dvdd. Its supply is switched off with en by a thick-oxide PMOS
header, and a few always-on cells hold the clamp and every trim line in power-down.

```
 dvdd domain                                                   avdd domain
               +-------------------+  clamp                +----+
 en ---------->| power gate:       |---------------------->| LS |--> output-stage clamp
               |  header to vvdd,  |  en                   +----+    +--------------------+
               |  clamp gate,      |---------------------->| LS |--->| bias (constant gm, |--> bias currents
               |  trim pull-downs  |                       +----+    |  start-up, ready)  |
               +-------------------+                                 +--------------------+
                  | vvdd   ^ clamp request   ^                                  |
                  v        |                 | ready_n (to both)                |
 clk -------->+-------------------+          +---------------------- [level_down] <--+
 trim_sign -->| sequencer on vvdd,|  set/reset +-------+
 trim[4:0] -->|  decoder          |===========>| LS x6 |==> left ladder switches
              |                   |===========>| LS x6 |==> right ladder switches
              +-------------------+            +-------+

 inp, inn --> [input stage: PMOS pair, ] --> [stage 2: degenerated PMOS pair, ] --> [output stage: NMOS CS, ] --> out
              [rppd loads, 6-bit ladders]    [LV cascode mirror, 20 pF Miller ]     [PMOS source, clamp     ]
```

## Results

Every figure below comes from a run with the drawn input stage's extracted netlist and the
other blocks from their schematics, unless the row says otherwise. "CI run" is the
`.ci/run` of commit 095afd2 on a clean clone (03:46 to 04:11 UTC on 2026-12-26), whose bench folders are under
`build/signoff/anntrim/spec/` of that clone. Corners are
tt (3.3 V, 27 C, dvdd 1.2 V), ss_cold (ss, 3.0 V, -40 C, dvdd 1.08 V) and ff_hot
(ff, 3.6 V, 85 C, dvdd 1.32 V), and some rows add temperatures or supplies. What is not
met or not built yet is in `signoff/pending`.

| Row | Limit | Worst figure (where) | Run | Netlist |
|---|---|---|---|---|
| function_typical | -0.3 to 0.3 mV | +0.157 mV with +6 mV injected (code -14), +0.198 mV with -6 mV (code +15), tt | CI run | extracted core |
| offset_trimmed | -0.3 to 0.3 mV | -0.181 to +0.198 mV over 30 mismatch samples, tt | CI run | extracted core |
| offset_untrimmed | reported | -0.55 to +0.72 mV over 30 samples, tt | CI run | extracted core |
| trim_step | 0.32 to 0.48 mV | 0.400 (ss_cold) to 0.431 mV (ff_hot) at 27 C, 3.0 and 3.6 V | CI run | extracted core |
| trim_monotonic | 0 reversals | 0 at -40, 27 and 85 C, every corner | CI run | extracted core |
| trim_range | at least 9 mV | 10.04 mV (ss_cold, -40 C) | CI run | extracted core |
| dc_gain | at least 74 dB | 90.1 dB (ff_hot, 85 C; the worst of the three output levels) | CI run | extracted core |
| phase_margin | at least 55 degrees | 78.6 degrees (ff_hot, -40 C) | CI run | extracted core |
| output_swing | at least 1.0 V | 2.13 V (ss_cold, -40 C) | CI run | extracted core |
| noise_10k (stretch) | at most 25 nV/rtHz | 17.8 nV/rtHz (ff_hot) | CI run | extracted core |
| wake_time | at most 10 us | 7.57 us (ss_cold); 7.47 us (tt), 7.32 us (ff_hot) | CI run | extracted core |
| clamp_excursion (project row) | at most 0.1 V | **unmet**: 0.152 V (ff_hot), 0.139 V (tt), 0.131 V (ss_cold), pending (`doc/failures.rst`) | CI run | extracted core |
| ready_failsafe (project row) | at most 0 us | 0 us at tt, ss_cold and ff_hot (dvdd ramps with avdd absent) | CI run | schematic (bias, level_down, power gate) |
| bias_startup | at most 10 us | 1.59 us from en (ss_cold); 0 us after a slow avdd ramp | CI run | no core |
| supply_enabled | at most 220 uA | 109.0 uA, tt | CI run | extracted core |
| supply_powerdown | at most 0.5 uA | 0.074 uA (ff_hot, 85 C); 0.035 uA (tt, 85 C), 0.026 uA (ss_cold, 85 C) | CI run | extracted core |
| ramp_changes | 0 switches | 0 in all 13 windows at tt and at ff_hot; **no figure** at ss_cold (run h stops at 11.51 us with "timestep too small"), so signoff reports the row not measured; pending (`doc/ramps.rst`) | CI run | extracted core |
| model_agreement | -60 to 60 uV | -8.0 to +9.9 uV over the 63 codes, tt | CI run | model against the extracted core |
| drift_trimmed (stretch) | at most 15 uV/C | 5.69 uV/C on the worst of 1000 model seeds, -40 to 85 C after a trim at 27 C (all 1000 seeds trim within 0.3 mV), tt | CI run | model |
| logic_bench | 0 checks | 0 failures in 586,007 checks (270,415 against the reference model with 1000 en phases and 26,220 line rises timed, 316,592 in the reset test) | CI run | RTL in Icarus |
| logic_reset | 0 outputs | 0 unknown outputs over 32 power-ups from random flop states, en low and en tied high | CI run | RTL in Icarus |
| flow_violations | 0 | 0 after the stock OpenROAD flow and its KLayout deck, less the die's density rules (`doc/notes/sequencer_flow.rst`) | CI run | routed sequencer |
| flow_setup_slack | at least 0 ns | 797.76 ns, 5 % derate | CI run | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.116 ns, 5 % derate | CI run | routed sequencer |

The drawn core alone (`signoff/core.toml`) passes DRC with no violation, matches its
schematic in LVS (164 devices, 19 ports), carries 732.5 fF of extracted wiring on
8360 um2, and steps by 0.400 to 0.431 mV between adjacent codes at 27 C (its own
`signoff run`). Runs outside CI are in `doc/crossings.rst`, `doc/mismatch.rst` and
`doc/ramps.rst`. The CI run took 25.5 minutes on 8 cores, the ramp bench at tt the
longest single bench (12 minutes with four runs at once), and ended SIGNOFF OPEN for the
whole circuit (ramp_changes and clamp_excursion open) and SIGNOFF PASS for the core. A
repeat on a clean clone of commit d199ad9, which after it changes only documents, the wake
plot and the reasons in `signoff/pending` (04:44 to 05:12 UTC), gave the same figures and
verdicts in 28.3 minutes. Each run planted five faults and caught each: a 16-unit segment drawn as an 8-unit one
(trim_monotonic), the 16-unit segment's switch drawn at the 32-unit one's width
(model_agreement), the clamp count off by one in the sequencer (logic_bench), and in the
core's own run the schematic twin of the segment slip and a ladder tap drawn one unit slot
low (LVS). The datasheet is
`doc/datasheet.rst`.

## Use

```
make             # production trim of the whole circuit at typical: prints code and residual
make test        # pytest, the layout rule check, signoff run on each configuration, signoff/pending
make layout      # draws the input stage into build/layout/input_stage.gds
make crossings   # benches at the crossings of the corners, outside CI
make mismatch    # level-shifter, bias and trim benches over fixed seeds, outside CI
make ramp-slow   # 1 ms avdd ramps with the RTL sequencer at tt and ss_cold, outside CI
make plots       # the datasheet's curves into doc/plots from runs under build/plots, outside CI
```

`make` builds the sequencer for d_cosim and as a gate-level netlist, then runs the chip
bench at tt. The production trim procedure (`anntrim/trim.py`) measures the offset at
code 0 and at a probe code, takes the slope, applies the nearest code and keeps the
best of it and its neighbours. It refuses an untrimmable part and a garbled reading.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF for the
Verilog-A model, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), KLayout with its Python
module, Python 3 with pytest (and matplotlib for `make plots`), and `signoff`, the project's
sign-off tool. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is
signed off. While a row stands in `signoff/pending`, the run ends SIGNOFF OPEN at best, with
every open item listed there.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; `anntrim.spice` wires them |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the Verilog-A model of the amplifier, with static trim bits |
| flow/ | the sequencer's set-up for the stock OpenROAD flow |
| layout/ | the klayout.db script that draws the input stage |
| benches/ | ngspice decks, one a row, block benches under `blocks/`, the sequencer's testbenches under `logic/`, the plot decks under `plots/`, and the configurations of the runs outside CI |
| anntrim/ | production trim, its ngspice back end, bench commands (offset, chip, model, logic, flow), netlist writer, plots |
| tests/ | pytest suite, and planted faults under `faults/` |
| signoff/ | configurations (the whole circuit, and the drawn core alone), locked limits and the pending list |
| doc/ | the datasheet with its plots, block notes, design failures, the design-review tables, crossings, mismatch and slow ramps |

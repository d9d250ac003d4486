# denbtl

denbtl is a bridge-tied class-D speaker driver for a microcontroller, in SKY130. It delivers 500 mW into 8 ohm from 5.0 V at about 64% modulation, and at power-up it trims its own output offset to within 10 mV. The signal path runs from 3.0 to 5.5 V on g5v0d10v5 devices, and the calibration and dead-time logic run at 1.8 V.

A fully differential preamplifier (gain 2) feeds two PWM comparators, one for each half-bridge, which compare its outputs with one shared 2.0 Vpp, 350 kHz triangle. Both half-bridges switch in phase at zero input, so the load sees three-level modulation. Each comparator has a rail-to-rail input, switchable hysteresis and a 7-bit current trim DAC of 1 mV steps. At reset release the controller shorts the inputs, holds the triangle at its mid level and finds each comparator's trim code by a successive-approximation search on the comparator's own sign. It then starts the bridge at 50% duty with the input still shorted, and releases the input.

```
 inp ─┬─ Rin ─┐                              ┌─ pwm_comparator A ─ deadtime_gen ─ level_shifter x2 ─ gate drivers ─ half_bridge A ─ outp
   in_short   ├─ preamp ─ outp_pre, outn_pre ┤   (trim_a, hyst_en)                                                     │ sense, hs_drain
 inn ─┴─ Rin ─┘    vcm ──┐                   └─ pwm_comparator B ─ deadtime_gen ─ level_shifter x2 ─ gate drivers ─ half_bridge B ─ outn
                         │                          ▲ tri                                                              │
 clk ─ level_shifter ─ triangle_gen ────────────────┘                          ocp_sense A, B ◄───────────────────────┘
 ibias, iocp ─ bias_gen ─ bias currents, vcm, iref_a, iref_b
 cal_ctrl (SystemVerilog, 1.8 V): trim_a, trim_b, hyst_en, tri_hold, in_short, bridge_en, cal_done, fault
```

## Results

Only `signoff run` ending in SIGNOFF PASS is signed off. The figures below come from one `signoff run signoff/denbtl.toml` at commit 871f4a7, which ended in SIGNOFF PASS with its three planted faults caught, except the channel bench's rows, which come from CI at commit 8fe4e8a, where that bench runs its trimmed pass alone. doc/datasheet.md gives the same table with every row, the curves and the model. In the From column, "extracted" means that pwm_comparator and deadtime_gen were simulated from their extracted layouts and every other block from its schematic, and "schematic" means that the bench holds no drawn block. signoff prints "met on the schematic" for these rows, because the other blocks are not drawn.

| Row | Limit | Value | Worst at | From | Bench |
|---|---|---|---|---|---|
| Efficiency at 2 V across 8 ohm | at least 75 % | 86.9 % | ss_hot | extracted | power |
| Dead time, every edge | 8 to 25 ns | 11.05 to 22.12 ns | ff_cold, ss_cold | extracted | deadtime |
| Offset after trim in Run, 3 mismatch samples | at most 10 mV | 3.50 mV | ss_hot sample 3 | extracted | channel |
| Calibration time | at most 100 us | 55.145 us | every corner | extracted | channel |
| Overcurrent trip level | 1.0 to 1.6 A | 1.313 to 1.326 A | ss_cold | extracted | ocp |
| Overcurrent response | at most 1000 ns | 91.5 ns | ss_hot | extracted | ocp |
| THD+N at 250 mW, 1 kHz | at most 3 % | 1.19 % | tt | model | model |
| Supply current, no signal | at most 9 mA | 4.69 mA | tt | extracted | power |
| Gain at typical | 4.0 to 5.0 V/V | 4.63 V/V | tt | extracted | power |
| Gain at every corner | 3.0 to 7.0 V/V | 3.58 to 5.83 V/V | ff_cold, ss_hot | extracted | power |
| Phase margins: preamp, CMFB, integrator, servo, sense amplifier | at least 45 deg | 91.4, 81.3, 90.4, 74.2, 65.7 deg | | extracted, ocp_loop schematic | preamp, triangle, ocp_loop |
| Model gain against transistors | at most 0.3 dB | 0.10 to 0.21 dB | ss_hot | model and extracted | model |
| Logic bench failures, Icarus and Verilator | none | 0 of 17,494 checks each | | RTL | logic |
| Unknown outputs after reset | none | 0 | | RTL | logic |
| Flow violations, setup and hold slack (5% derate) | none, at least 0 ns | 0, 6.78 ns, 0.142 ns | ss, ff | routed layout | flow |
| Offset after trim with 0.3 V at the pins through calibration | at most 10 mV | 2.19 mV | tt sample 1 | extracted | channel_signal |
| Longest step across a comparator edge, offset windows | at most 1 ns | 0.45 ns | ss_hot sample 1 | extracted | channel |
| Late-crossing trip | at most 950 ns | 82.9 ns | ss_hot | schematic | ocp_block |
| Efficiency at 500 mW (stretch) | at least 85 % | 87.6 % | tt | extracted | power |
| Offset before trim (printed), outside CI | none | 4.45 to 99.17 mV | 12 runs | extracted | channel, `make offset-untrimmed` at d3d737f |

The drawn blocks have configurations of their own, which CI runs as well. Both end in SIGNOFF PASS. `.ci/run` on a clean clone at commit 8fe4e8a gave the same figures for every other row and three SIGNOFF PASS verdicts in 3354 s of wall time and 352 CPU minutes on 8 cores, on a machine about twice as slow per thread as the one where CI at commit 0758a23 took 1628 s and 181 CPU minutes. That is over CI's aim of 30 minutes and 200 CPU minutes, and stands in signoff/pending.

| Configuration | Row | Limit | Value | Layout checks |
|---|---|---|---|---|
| signoff/deadtime_gen.toml | dead time, deadtime_gen extracted alone | 8 to 25 ns | 11.05 to 22.12 ns | Magic and KLayout DRC clean, LVS 36 devices, 1743 um2, 216 fF of wiring, planted layout fault caught by LVS |
| signoff/pwm_comparator.toml | trim DAC step at the comparator input | 0.75 to 1.25 mV | 0.815 to 1.164 mV | Magic and KLayout DRC clean, LVS 251 devices, 45740 um2, 3394 fF of wiring |

The rows hold with inp and inn driven through equal source impedances, a clock of 50% duty, and the offset read at the temperature where the trim ran. In Run each input pin carries the preamplifier's common-mode current, so any difference between the two source impedances adds an offset that the trim does not remove. The triangle's mid level follows the clock's duty. A reset (rst_n) runs the trim again.

The untrimmed offset gates nothing. CI runs the channel bench's trimmed pass alone, and `make offset-untrimmed` runs it with the untrimmed pass first (doc/recorded_runs.md). signoff/pending lists what is still open: the untrimmed offset outside CI, the known answer (below), one crossing, and the plan's run-time rate and CI's CPU budget, both missed on a slower machine.

## Offset measurement

The trimmed offset is a mean over 20 PWM periods, and 10 mV at the load is 5.7 ns of duty in a 2.86 us period. The offset benches (channel and channel_signal) therefore lay an edge grid over their windows: every comparator edge is copied one period later as a burst of XSPICE events, each of which puts a time point in the analog run, so every later edge is spanned by a step under 1 ns. Each bench prints the longest such step in every window, and the rows channel_edge_step and signal_edge_step hold it to 1 ns. The windows start 8 periods after the input short opens, in Run with the inputs connected. A known answer checks the whole chain outside CI (`make known-answer`, doc/recorded_runs.md). 2 mV at the pins must give the load voltage that the gain from 0 and 20 mV predicts, within 1 mV. One of its two mismatch samples misses by 1.02 mV, and the item stays in signoff/pending.

## Layout

pwm_comparator and deadtime_gen are drawn by layout/pwm_comparator.tcl and layout/deadtime_gen.tcl (`make layout`) from the kit's device generators, with straps drawn by the scripts. The comparator's NMOS and PMOS input pairs are ABBA arrays between dummies, and its trim DAC is an 11 by 17 array of W 0.5, L 16 units inside a ring of dummies, in which every binary group and the 42 reference units share one centroid. deadtime_gen's delay resistors share one guard ring with dummy segments, and its MIM capacitors sit between two dummies. Every bench simulates Magic's capacitance-only extraction of both cells, with exactly parallel transistors merged into one instance with m and mult (tools/merge_parallel.tcl), which keeps each group's mismatch spread because the kit scales it by 1/sqrt(mult). `make pictures` renders the pictures below.

![pwm_comparator](doc/pwm_comparator_layout.png)

![deadtime_gen](doc/deadtime_gen_layout.png)

## Model, logic and flow

The real-number SystemVerilog model of the channel (model/) runs with cal_ctrl's RTL in Icarus and in Verilator. Its bench (benches/model.tcl) takes every parameter from block runs at the same corner and compares the model's gain with the transistor channel's. The self-checking logic bench and the reset test are in verif/, and flow/run.tcl takes cal_ctrl through the stock OpenROAD flow and times it at the slow and fast corners. doc/datasheet.md describes all three.

## Tools

- `signoff`, the sign-off command on the design machine. It runs every bench at every corner, holds each figure to the locked limits and prints the verdict on its last line. Only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator 5, xschem, Tcl 8.6 and GNU make.
- Magic with the kit's sky130A tech for the layouts. signoff runs Magic's and KLayout's DRC, netgen's LVS and Magic's extraction on them.
- Yosys and OpenROAD with the stock flow in `$FLOW_HOME`, for cal_ctrl.
- gnuplot (Debian's gnuplot-nox) for `make plots` only. CI does not draw the plots.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.

## Use

```
make sim              # the whole channel at typical: power bench, figures printed
make test             # tests of the measurements
make model            # the channel model for Icarus and Verilator
make logic            # cal_ctrl's logic bench and reset test
make flow             # cal_ctrl through the OpenROAD flow
make plots            # the datasheet's curves, from the runs they plot
```

`make sim BENCH=channel CORNER=ss_hot` runs any bench at any corner. `make inrush`, `make vdd18-late`, `make reset-run`, `make offset-cm-low` (the trimmed offset at 1.0 V input common mode, every corner and sample) and `make known-answer` make the recorded runs outside CI, whose results are in doc/recorded_runs.md. `make input-arrangement` runs the power bench's first pass with both input arrangements (doc/failures.md), and `make crossings` runs the supply and passive crossings. `make efficiency-sweep` runs the power bench at five load levels. `make plots` also runs a whole `signoff run` of the channel when build/signoff/denbtl holds none. `.ci/run` builds everything, runs `signoff run` on each configuration in signoff/ and runs the tests.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| layout/ | Magic Tcl scripts of the drawn cells, and the configuration that extracts them |
| tools/ | merge of parallel transistors in an extracted netlist, layout pictures, the datasheet's plots and the procedures that the command benches share |
| spice/ | channel.spice, the channel above the leaves, and cal_ctrl_cosim.spice, cal_ctrl's co-simulation wrapper |
| rtl/ | cal_ctrl and its one-vector co-simulation top |
| model/ | the channel model, its run top and the plan's design values |
| verif/ | cal_ctrl's logic bench against the model, its reset test and their script |
| flow/ | the OpenROAD flow's configuration, constraints and script for cal_ctrl |
| benches/ | ngspice benches, the channel harness, the edge grid of the offset benches, the measurements they include, the model bench and its block decks |
| runs/ | recorded runs outside CI, with their own configuration |
| signoff/ | sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | measurement, parser and netlist-merge tests (tests/cases and tests/*.test.tcl), planted faults (tests/faults) and the runner |
| doc/ | datasheet, design review, failure notes, recorded runs, crossings, curves and layout pictures |

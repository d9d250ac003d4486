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

The figures below come from the schematic (no block is drawn yet), from `signoff run signoff/denbtl.toml` as run by `.ci/run` on a clean clone (25 minutes of wall time and 128 CPU minutes on 8 cores), with cal_ctrl co-simulated from its RTL in every whole-channel run. The worst value over the corners (and over three mismatch samples where the row has them) is given. Only SIGNOFF PASS is signed off, and the run ends SIGNOFF OPEN while signoff/pending holds rows.

| Row | Limit | Value | Corner | From | Bench |
|---|---|---|---|---|---|
| Efficiency at 2 V across 8 ohm | at least 75 % | 85.8 % (88.0 % at tt) | ss_hot | schematic | power |
| Dead time, every edge | 8 to 25 ns | 9.25 to 21.53 ns | ff_cold, ss_hot | schematic | deadtime |
| Offset after trim, 3 mismatch samples | at most 10 mV | 3.02 mV | ss_hot | schematic | channel |
| Calibration time | at most 100 us | 56.1 us | every corner | schematic | channel |
| Overcurrent trip level | 1.0 to 1.6 A | 1.312 to 1.326 A | ff_cold, ss_cold | schematic | ocp |
| Overcurrent response | at most 1000 ns | 87.5 ns | ss_hot | schematic | ocp |
| Supply current, no signal | at most 9 mA | 4.65 mA | tt | schematic | power |
| Gain at typical | 4.0 to 5.0 V/V | 4.49 V/V | tt | schematic | power |
| Gain at every corner | 3.0 to 7.0 V/V | 3.53 to 5.64 V/V | ff_cold, ss_hot | schematic | power |
| Preamplifier phase margin | at least 45 deg | 91.5 deg | ss_hot | schematic | preamp |
| Preamplifier CMFB phase margin | at least 45 deg | 89.3 deg | ss_hot | schematic | preamp |
| Integrator phase margin | at least 45 deg | 90.5 deg | ss_hot | schematic | triangle |
| Triangle servo phase margin | at least 45 deg | 74.2 deg | ss_hot | schematic | triangle |
| Sense-drain amplifier phase margin | at least 45 deg | 65.5 deg | ss_cold | schematic | ocp_loop |
| Offset after trim, 0.3 V at the pins through calibration | at most 10 mV | 0.00 mV | tt | schematic | channel_signal |
| Late-crossing trip, 5 to 200 ns before HS turn-off | at most 950 ns | 81 ns | ss_cold | schematic | ocp_block |
| False trip with HS off 400 ns early | none | none | every corner | schematic | ocp_block |
| Efficiency at 500 mW (stretch) | at least 85 % | 88.0 % | tt | schematic | power |
| Offset before trim (printed) | none | 12.5 to 86.6 mV | 12 runs | schematic | channel |
| THD+N at 250 mW, 1 kHz | at most 3 % | not built | tt | model | model |
| Model gain against transistors | at most 0.3 dB | not built | every corner | model | model |

The untrimmed offset is printed beside the trimmed one and gates nothing. Rows of the model, the logic and the flow are not built yet and stand in signoff/pending with the layouts, the datasheet and the planted faults.

## Tools

- `signoff`, the sign-off command on the design machine. It runs every bench at every corner, holds each figure to the locked limits and prints the verdict on its last line. Only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Tcl 8.6 and GNU make.
- Magic with the kit's sky130A tech for the layouts. signoff runs Magic's and KLayout's DRC, netgen's LVS and Magic's extraction on them.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.

## Use

```
make sim              # the whole channel at typical: power bench, figures printed
make test             # tests of the measurements
```

`make sim BENCH=channel CORNER=ss_hot` runs any bench at any corner. `make inrush`, `make vdd18-late` and `make reset-run` make the recorded runs outside CI, whose results are in doc/recorded_runs.md. `.ci/run` builds everything, runs `signoff run` on each configuration in signoff/ and runs the tests.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| layout/ | Magic Tcl scripts of the drawn cells, and the configuration that extracts them |
| tools/ | merge of parallel transistors in an extracted netlist |
| spice/ | channel.spice, the channel above the leaves, with cal_ctrl's co-simulation wrapper |
| rtl/ | cal_ctrl and its one-vector co-simulation top |
| benches/ | ngspice benches, the channel harness and the measurements they include |
| runs/ | recorded runs outside CI, with their own configuration |
| signoff/ | sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | measurement and netlist-merge tests (tests/cases), planted faults (tests/faults) and the runner |
| doc/ | design review, failure notes, recorded runs, crossings and layout pictures |

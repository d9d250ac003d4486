# denbtl: self-calibrating bridge-tied class-D speaker driver

denbtl is a mono class-D speaker driver for a microcontroller, in SKY130. It drives an 8 ohm speaker bridge-tied from one 3.0 to 5.5 V supply, delivers 500 mW at 5.0 V, and trims its own output offset to within 10 mV at power-up. The signal path runs on g5v0d10v5 devices from VDD5, and the controller runs from the 1.8 V logic supply next to the MCU.

Only `signoff run` ending in SIGNOFF PASS is signed off. Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. Every row is met, and what is still open is listed under Open items.

## Block diagram

```
 inp ─┬─ Rin ─┐                              ┌─ pwm_comparator A ─ deadtime_gen ─ level_shifter x2 ─ gate drivers ─ half_bridge A ─ outp
   in_short   ├─ preamp ─ outp_pre, outn_pre ┤   (trim_a, hyst_en)                                                     │ sense, hs_drain
 inn ─┴─ Rin ─┘    vcm ──┐                   └─ pwm_comparator B ─ deadtime_gen ─ level_shifter x2 ─ gate drivers ─ half_bridge B ─ outn
                         │                          ▲ tri                                                              │
 clk ─ level_shifter ─ triangle_gen ────────────────┘                          ocp_sense A, B ◄───────────────────────┘
 ibias, iocp ─ bias_gen ─ bias currents, vcm, iref_a, iref_b
 cal_ctrl (SystemVerilog, 1.8 V): trim_a, trim_b, hyst_en, tri_hold, in_short, bridge_en, cal_done, fault
```

A fully differential preamplifier with a gain of 2 feeds two PWM comparators, one for each half-bridge. Both compare against one triangle of 2.0 Vpp at 350 kHz centred on VDD5/2, so both half-bridges switch in phase at zero input and the load sees three-level modulation. The gain from the pins to the load is 2 × VDD5/Vpp less the drop in the switches and the coils, 4.6 V/V at typical.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd5 | supply | 3.0 to 5.5 V | signal path, bridge and bias |
| vdd18 | supply | 1.62 to 1.98 V | controller, dead-time logic, comparator outputs |
| vss | supply | 0 V | ground of both domains |
| inp, inn | input | 0.5 V to VDD5 − 1.7 V | differential audio input, 20 kohm into each pin |
| outp, outn | output | VDD5 | bridge outputs, to the speaker through the LC filter |
| clk | input | 1.8 V | 350 kHz clock, sets the PWM frequency |
| rst_n | input | 1.8 V | reset, active low; release starts the calibration |
| cal_en | input | 1.8 V | high: trim at power-up; low: codes stay at mid scale |
| ibias, iocp | input | VDD5 | 10 uA reference currents, into a diode each |
| cal_done | output | 1.8 V | high once both comparators are trimmed |
| fault | output | 1.8 V | overcurrent latch, cleared by rst_n only |

## Operating conditions

| Parameter | Value |
|---|---|
| VDD5 | 3.0 to 5.5 V, 5.0 V nominal |
| VDD18 | 1.62 to 1.98 V |
| Temperature | −40 to 125 °C |
| Clock | 350 kHz, 50% duty, 1.8 V levels |
| Load | 8 ohm bridge-tied, each side through 22 uH (0.1 ohm series, 1 kohm parallel) and 1 uF to ground |
| Input common mode | 0.5 V to VDD5 − 1.7 V |
| Source impedance at inp and inn | equal at both pins |

The binding rows hold at 5.0 V over four corners: tt (27 °C), ss_hot (125 °C), ss_cold (−40 °C) and ff_cold (−40 °C), with the logic supply at 1.80, 1.62, 1.62 and 1.98 V.

In Run each input pin carries the preamplifier's common-mode current, so any difference between the two source impedances adds an offset that the trim does not remove. The triangle's mid level follows the clock's duty, because the integrator's reference settles at the clock's mean level and the mid-level servo is proportional.

## Sequence

| State | in_short | tri_hold | hyst_en | bridge_en | Trims | Ends after |
|---|---|---|---|---|---|---|
| Reset (rst_n low) | 1 | 1 | 0 | 0 | 64 | rst_n rises, two-flop synchroniser |
| Settle | 1 | 1 | 0 | 0 | 64 | 4 clocks |
| Search A, then B | 1 | 1 | 0 | 0 | searched | 7 clocks each, then cal_done rises |
| Start | 1 | 0 | 1 | 0 | held | 4 clocks |
| Soft start | 1 | 0 | 1 | 1 | held | 16 clocks |
| Run | 0 | 0 | 1 | 1 | held | fault or reset |
| Fault | as before | as before | as before | 0 | held | rst_n only |

cal_done rises 20 clocks (57 us) after reset release, and the input connects 20 clocks later. With cal_en low the searches are skipped but the timing is the same, so the triangle is never released before VCM has settled.

## Calibration

While in_short is high, each input resistor is disconnected from its pin and the resistor ends are held at the pins' own common mode, so the preamplifier presents its own offset at zero differential. The triangle is held at its mid level. cal_ctrl then finds each comparator's 7-bit trim code by successive approximation on the comparator's own output: each clock sets a trial bit and the next clock reads the comparator, so every decision has one clock period (2.86 us) to settle. Code 64 is zero, and a step is about 1 mV at the comparator input, so the trim covers about 64 mV either way. A signal at the pins during calibration does not reach the preamplifier.

The trimmed offset holds at the temperature where the trim ran. The trim step follows temperature, while most of the offset that the trim cancels does not. A reset (rst_n) runs the trim again.

## Protection

A sense FET beside each high-side switch carries a fixed fraction of its current, with its drain held to the switch's drain by an amplifier. A current comparator sets the fault latch when the switch current passes the trip level (1.3 A nominal). The latch clears bridge_en through gates with no clock in the path, and turns all four switches off. The comparator ignores the first 200 ns after each turn-on, and it holds a decision made late in an on-time across the turn-off. A trip that is already present when reset is released sets the latch at the first clock.

## Figures
Every row below is from one `signoff run signoff/denbtl.toml` at commit 871f4a7, which ended in SIGNOFF PASS with its three planted faults caught, except the channel bench's rows, which come from CI on a clean clone at commit 8fe4e8a, where that bench runs its trimmed pass alone. That CI gave the same figures for every other row, in 3354 s and 352 CPU minutes on 8 cores. "Extracted" means that pwm_comparator and deadtime_gen were simulated from their extracted layouts and every other block from its schematic. "Schematic" means that the bench holds no drawn block. The model rows come from the model with its parameters taken from extracted and schematic block runs at the same corner. Value gives the worst case over the four corners, and the mismatch samples where the row has them.

### Binding rows (specification)

| Row | Limit | Value | Worst at | From | Bench |
|---|---|---|---|---|---|
| Efficiency, DC input giving 2 V across 8 ohm | at least 75 % | 86.9 % | ss_hot | extracted | power |
| Dead time, every edge | 8 to 25 ns | 11.05 to 22.12 ns | ff_cold, ss_cold | extracted | deadtime |
| Output offset after trim, 20 periods, 3 mismatch samples | at most 10 mV | 3.50 mV | ss_hot sample 3 | extracted | channel |
| Calibration time after reset release | at most 100 us | 55.145 us | every corner | extracted | channel |
| Overcurrent trip level | 1.0 to 1.6 A | 1.313 to 1.326 A | ss_cold | extracted | ocp |
| Overcurrent response, load terminal shorted through 50 mohm | at most 1000 ns | 91.5 ns | ss_hot | extracted | ocp |
| THD+N at 250 mW, 1 kHz | at most 3 % | 1.19 % | tt | model | model |
| Supply current, no signal | at most 9 mA | 4.69 mA | tt | extracted | power |

### Main function, stability and model

| Row | Limit | Value | Worst at | From | Bench |
|---|---|---|---|---|---|
| Gain at typical, two DC inputs | 4.0 to 5.0 V/V | 4.63 V/V | tt | extracted | power |
| Gain at every corner | 3.0 to 7.0 V/V | 3.58 to 5.83 V/V | ff_cold, ss_hot | extracted | power |
| Preamplifier differential loop phase margin | at least 45° | 91.4° | ss_hot | extracted | preamp |
| Preamplifier common-mode loop phase margin | at least 45° | 81.3° | ff_cold | extracted | preamp |
| Triangle integrator phase margin | at least 45° | 90.4° | ss_hot | extracted | triangle |
| Triangle servo phase margin | at least 45° | 74.2° | ss_hot | extracted | triangle |
| Sense-drain amplifier phase margin | at least 45° | 65.7° | ss_cold | schematic | ocp_loop |
| Model gain against the transistors | at most 0.3 dB | 0.10 to 0.21 dB | ss_hot | model and extracted | model |

### Controller

| Row | Limit | Value | From | Bench |
|---|---|---|---|---|
| Failed checks, Icarus and Verilator | none | 0 | RTL against the model | logic |
| Checks in each simulator | at least 1 | 17,494 | RTL against the model | logic |
| Unknown outputs after reset | none | 0 | RTL in Icarus | logic |
| Routing, DRC, antenna and electrical violations | none | 0 | routed layout | flow |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 6.78 ns | routed layout, ss 100 °C 1.60 V | flow |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.142 ns | routed layout, ff −40 °C 1.95 V | flow |

### Project rows

| Row | Limit | Value | Worst at | From | Bench |
|---|---|---|---|---|---|
| Offset after trim with 0.3 V at the pins through calibration | at most 10 mV | 2.19 mV | tt sample 1 | extracted | channel_signal |
| Trim code change from that signal | none | none | tt, 2 samples | extracted | channel_signal |
| Longest step across a comparator edge, offset windows | at most 1 ns | 0.45 ns | ss_hot sample 1 | extracted | channel |
| Longest step across a comparator edge, signal windows | at most 1 ns | 0.35 ns | tt sample 1 | extracted | channel_signal |
| Late-crossing trip, 5 to 200 ns before HS turn-off | at most 950 ns | 82.9 ns | ss_hot | schematic | ocp_block |
| False trip with HS off 400 ns early | none | none | every corner | schematic | ocp_block |
| Efficiency at 500 mW (stretch) | at least 85 % | 87.6 % | tt | extracted | power |
| Preamplifier step when the input short opens (stretch) | within 0.2 mV | −0.050 to +0.048 mV | 12 runs | extracted | preamp |
| Offset before trim (printed), outside CI | none | 4.45 to 99.17 mV | 12 runs | extracted | channel, `make offset-untrimmed` at d3d737f |

The drawn blocks are signed off on their own as well, in signoff/pwm_comparator.toml (trim step 0.815 to 1.164 mV against 0.75 to 1.25 mV, DRC clean, LVS match) and signoff/deadtime_gen.toml (dead time of the extracted cell alone, 11.05 to 22.12 ns). Both end in SIGNOFF PASS in CI.

## Curves

Each curve is drawn by `make plots` from the runs named under it. No waveform is committed.

![Efficiency against output power](efficiency.png)

Efficiency against output power at tt, DC input, from the power bench run at five load levels (`make efficiency-sweep`, extracted). It is 55.7 % at 31 mW, 78.5 % at 115 mW, 85.3 % at 263 mW, 87.6 % at 471 mW and 89.5 % at 738 mW. The fixed loss is mostly the coils' 1 kohm parallel resistors and the ripple current.

![THD+N against output power](thd_n.png)

THD+N against output power at 1 kHz and tt, from the model with the parameters of the model bench's tt run (`make plot-runs`). The noise part is an estimate from .noise runs of the preamplifier and of the comparator inputs over 20 Hz to 20 kHz, because ngspice's devices are silent in a transient. It is 1.18 % at 250 mW and 0.87 % at 740 mW. Below 25 mW the coil current reverses in every period, the dead time then acts like a small resistance, and THD+N stays near 0.1 %. It peaks at 4.5 % near 30 mW, where the peak load current first passes the ripple's ±80 mA, and each dead time costs a fixed step near the current's peaks. The specification holds THD+N at 250 mW alone. The model leaves out the switch node's capacitance, which softens that step in the transistors, and the peak was not simulated on the transistors.

![Offset before and after trim](offset.png)

Output offset magnitude before and after trim, four corners with three mismatch samples each, from the channel bench with its untrimmed pass (`make offset-untrimmed` at commit d3d737f, drawn by `make offset-plot`, extracted).

![Dead time over corners](dead_time.png)

Dead time of every edge at each corner, from the deadtime bench of the signoff run above (extracted deadtime_gen).

![Triangle and PWM outputs](pwm_period.png)

One period in Run at tt with 0.3 V differential at the pins, from the PWM period deck (`make plot-runs`, extracted). Each comparator's output is high while the triangle is below its preamplifier output.

![pwm_comparator layout](pwm_comparator_layout.png)

![deadtime_gen layout](deadtime_gen_layout.png)

## Channel model

model/denbtl_model.sv is a real-number SystemVerilog model of the channel from the input pins to the bench load. It runs in Icarus and in Verilator from the same source, with cal_ctrl's own RTL beside it (model/model_run.sv), so the whole power-up sequence and a long audio record take seconds.

| Part | Model |
|---|---|
| Preamplifier | gain and output offset, inputs open while in_short is high |
| Triangle | vertices at mid level ± Vpp/2 on each clock edge, half-strength first ramp after hold |
| Comparators | threshold at code 64, trim step, hysteresis while hyst_en is high |
| Dead time | both switches off for the dead time after each comparator edge |
| Bridge | switch resistance, body diodes while both switches are off |
| Load | 22 uH with 0.1 ohm series and 1 kohm parallel, 1 uF, 8 ohm, integrated every 5 ns |

Comparator edges and the ends of each dead time are placed inside the integration step by interpolation, and the switch node is averaged over the step, so the duty does not snap to the step. The model bench (benches/model.tcl) takes every parameter from block runs at the same corner: preamp gain and offsets, triangle amplitude and mid level (triangle_gen loaded by both comparators), thresholds, trim steps and hysteresis (pwm_comparator, extracted), dead times (one bridge side with the extracted deadtime_gen), and switch resistance and diode drop (half_bridge). It then runs the transistor channel's DC gain between −0.3 and +0.3 V at the pins, with a fixed Run sequence in the controller's place, and the model in both simulators.

| Corner | Transistor gain | Model gain | Error | THD+N at 250 mW |
|---|---|---|---|---|
| tt | 4.418 V/V | 4.322 V/V | 0.19 dB | 1.19 % |
| ss_hot | 5.655 V/V | 5.519 V/V | 0.21 dB | 1.60 % |
| ss_cold | 5.282 V/V | 5.179 V/V | 0.17 dB | 1.69 % |
| ff_cold | 3.368 V/V | 3.330 V/V | 0.10 dB | 0.87 % |

Icarus and Verilator agree within 1e-6 in gain and within 0.001 % in THD+N. THD+N is judged at tt alone. The other corners are printed. The model reads 1.1 to 2.4 % below the transistors. About 0.7 % of it at tt comes from the triangle, whose slope in the middle of its swing gives 1.987 Vpp against 2.001 Vpp peak to peak. The rest was not separated. A likely part is the switch node's capacitance, which the model leaves out, because the soft edge at each turn-off returns part of the dead time's loss. The transistor gain run itself reads 0.28 % low at tt, because its windows start 35 us after each input ramp (checked against a 70 us wait).

The dead time sets most of the distortion. At 250 mW the load current does not reverse within a period for most of the sine, and each dead time then costs VDD5 × t_dead / T at one edge of each half-bridge. In a sweep of the model with the design values (model/design.params), THD+N rose by about 0.07 % for each ns of dead time.

## Controller sign-off

- **Logic bench** (verif/cal_ctrl_bench.sv, `make logic`): cal_ctrl against the model in Icarus and Verilator, 51 cases. It covers comparator thresholds across the whole trim range and beyond it on each comparator, cal_en low, reset in every state, an overcurrent trip in every state (one made by the model's own load short in Run), and ±0.3 V at the pins through calibration. Every output is checked after every clock edge against the sequence table, and each search result against the largest code whose comparator output is low, computed from the model's equations.
- **Reset test** (verif/cal_ctrl_reset.sv): every register starts unknown, and all 20 output bits are checked for X or Z during reset and at eight points after release.
- **Flow** (flow/run.tcl, `make flow`): the stock OpenROAD flow in $FLOW_HOME on sky130hd, 193 cells in 2,397 um². It is timed at ss 100 °C 1.60 V and ff −40 °C 1.95 V with a 5 % derate. The overcurrent path from ocp_a and ocp_b to bridge_en is bounded at 10 ns, against the 1 us response.

## Open items

These stand in signoff/pending, which CI prints. The untrimmed offset is a stretch row, which gates nothing, and none of the others is a row of this configuration, so signoff ends in SIGNOFF PASS with them open.

- **Untrimmed offset.** CI runs the channel bench's trimmed pass alone, so the printed row offset_untrimmed is not measured there. `make offset-untrimmed` runs both passes at every corner and sample: 4.45 to 99.17 mV at commit d3d737f (doc/recorded_runs.md).

- **Known answer.** Outside CI (`make known-answer`), 2 mV at the pins must give the load voltage that the gain from 0 and 20 mV predicts, within 1 mV. One of two mismatch samples misses by 1.02 to 1.25 mV in two of three recorded runs. Its gain within a few mV of zero output is 4.12 to 4.23 V/V against 4.63 V/V, and the check cannot yet tell the simulator's error from the channel's own small-signal behaviour near zero, where the coil current reverses in every period and the dead time acts like a resistance.
- **Crossings.** `make crossings` met every row but the trim step of pwm_comparator at ff with 125 °C and 3.0 V: 1.327 mV against 0.75 to 1.25 mV, first attempt. The DAC's unit current follows a fixed bias while the input pair's transconductance falls when hot.
- **Run time.** The budget of 1.5 CPU s per simulated us for the whole channel is not reliably met. The channel bench ran at 1.11 to 1.21 at tt in CI at commit 7684984 and at 1.30 to 1.52 in CI at commit 0758a23, and CI fitted its 30 minutes and 200 CPU minutes in both. On a machine about twice as slow per thread, CI at commit 8fe4e8a, with the channel bench's trimmed pass alone, passed in 3354 s and 352 CPU minutes, and the channel bench ran at 3.3 to 3.7 at tt.

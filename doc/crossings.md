# Crossings

The binding rows hold at 5.0 V over the four CI corners (tt, ss_hot, ss_cold, ff_cold). The specification also lets VDD5 run from 3.0 to 5.5 V, lets the transistors be fast while hot, and lets the passives sit at the other end of their spread from the transistors. We run each block's shortest bench once at these crossings outside CI, and the whole channel once at 3.0 V with the input common mode at the bottom of its range. A block that stops working or misses a row there is mended and its case stays a row of runs/crossings.toml.

The figures below come from `make crossings` run on 23 December 2026 at commit ca647c0, on the schematic (no block is drawn yet), one ngspice thread per run and two runs at a time. The run took 47 minutes of wall time and 86 CPU minutes, and every row below was met. Before that run, ocp_block lost late crossings at three of the 3.0 V corners, and a change to ocp_sense mended them (Late crossings lost at 3.0 V, below). Logs, decks and the tables that signoff writes are under build/crossings/.

## Corners

Every CI corner runs again at 3.0 V and 5.5 V. One more corner is fast and hot at 3.0 V, and three sit at 5.0 V with the resistors and capacitors against the transistors. vdd_logic stays at the process's own value, as in the CI corners.

| Corner | Process | VDD5 | Temp | res, cap | vdd_logic |
|---|---|---|---|---|---|
| tt_3v0, tt_5v5 | tt | 3.0, 5.5 V | 27 °C | typ | 1.80 V |
| ss_hot_3v0, ss_hot_5v5 | ss | 3.0, 5.5 V | 125 °C | high | 1.62 V |
| ss_cold_3v0, ss_cold_5v5 | ss | 3.0, 5.5 V | -40 °C | high | 1.62 V |
| ff_cold_3v0, ff_cold_5v5 | ff | 3.0, 5.5 V | -40 °C | low | 1.98 V |
| ff_hot_3v0 | ff | 3.0 V | 125 °C | low | 1.98 V |
| ss_hot_rc_low | ss | 5.0 V | 125 °C | low | 1.62 V |
| ss_cold_rc_low | ss | 5.0 V | -40 °C | low | 1.62 V |
| ff_cold_rc_high | ff | 5.0 V | -40 °C | high | 1.98 V |

## Benches

| Block | Bench | At the crossings |
|---|---|---|
| preamp | preamp | Input common mode at VDD5/2, or at VDD5 − 1.7 V where that is lower (1.3 V at 3.0 V). The 3.0 V corners run again at 0.5 V. |
| triangle_gen | triangle | As in CI. The amplitude scales with VDD5 and with 1/RC. |
| pwm_comparator | comparator | As in CI, input common mode at VDD5/2. |
| level_shifter | level_shifter | As in CI, VDD5 ramped without VDD18. |
| deadtime_gen, drivers, half_bridge | deadtime | As in CI. |
| ocp_sense | ocp_loop, ocp_block | ocp_loop scales its loads with VDD5. ocp_block holds the coil's far end 0.36 V below VDD5 and stretches its ramps by (5 V / VDD5)² below 5 V. |
| channel | channel | tt_3v0 only, input common mode 0.5 V, two mismatch samples. |

ocp_loop is the shortest bench of ocp_sense, but it does not show the trip level or the held decision, so ocp_block runs at every crossing as well. At 5.0 V every bench gives the same figures as before these changes.

Besides the rows of the locked limits, runs/crossings.toml judges the blocks' own budgets and targets as rows: preamp current (600 µA), triangle current (400 µA) and start error (5%), comparator delay at 10 mV overdrive (50 ns), hysteresis (10 to 20 mV) and current (200 µA), level shifter delay (8 ns), gate edges (10 ns), and ocp_block's trip level (1.0 to 1.6 A), late-crossing trip (950 ns) and false trip (none).

## Results

Every row was met at every crossing. The worst value of each row is given here, beside the worst value of the last CI run at 5.0 V where that run has the row.

| Row | Limit | Worst at the crossings | Corner | CI at 5.0 V |
|---|---|---|---|---|
| Dead time, every edge | 8 to 25 ns | 9.18 to 23.09 ns | ff_cold_5v5, ss_hot_3v0 | 9.25 to 21.53 ns |
| Preamplifier phase margin | at least 45 deg | 88.5 deg | ff_hot_3v0 at 0.5 V | 91.5 deg |
| Preamplifier CMFB phase margin | at least 45 deg | 83.5 deg | ff_hot_3v0 at 0.5 V | 89.3 deg |
| Integrator phase margin | at least 45 deg | 87.1 deg | ff_hot_3v0 | 90.5 deg |
| Servo phase margin | at least 45 deg | 73.4 deg | ss_cold_3v0 | 74.2 deg |
| Sense-drain amplifier phase margin | at least 45 deg | 65.9 deg | ss_cold_5v5 | 65.5 deg |
| Preamplifier current | at most 600 µA | 299 µA | ss_hot_5v5 | |
| Triangle current | at most 400 µA | 191 µA | ss_hot_5v5 | |
| Triangle start error | at most 5% | 2.34% | ss_cold_rc_low | |
| Comparator delay | at most 50 ns | 14.7 ns | ss_hot_5v5 | |
| Comparator hysteresis | 10 to 20 mV | 10.7 to 17.6 mV | ss_cold_5v5, ff_hot_3v0 | |
| Comparator current | at most 200 µA | 156 µA | ff_cold_5v5 | |
| Level shifter delay, rise and fall | at most 8 ns | 3.19 ns | ss_hot_3v0 | |
| Power gate edges | at most 10 ns | 6.62 ns | ss_hot_3v0 | |
| ocp_block trip level | 1.0 to 1.6 A | 1.227 to 1.337 A | ff_cold_3v0, ss_cold_5v5 | 1.312 to 1.326 A (ocp) |
| Late-crossing trip | at most 950 ns | 87.4 ns | ss_hot_3v0 | 81 ns |
| False trip | none | none | every crossing | none |
| Channel offset after trim | at most 10 mV | 1.04 mV | tt_3v0, sample 2 | 3.02 mV |
| Calibration time | at most 100 µs | 56.1 µs | tt_3v0 | 56.1 µs |

### Preamplifier

| Corner | GBW (MHz) | PM (deg) | CMFB PM (deg) | Gain (V/V) | Output CM error (mV) | Current (µA) |
|---|---|---|---|---|---|---|
| tt_3v0 | 12.0 | 91.5 | 88.7 | 1.97 | −4.1 | 268 |
| ss_hot_3v0 | 8.95 | 91.0 | 88.4 | 1.97 | −3.8 | 272 |
| ss_cold_3v0 | 12.4 | 93.9 | 93.1 | 1.98 | −5.2 | 264 |
| ff_cold_3v0 | 15.7 | 91.6 | 88.3 | 1.98 | −4.6 | 266 |
| ff_hot_3v0 | 11.5 | 89.1 | 84.3 | 1.97 | −6.3 | 274 |
| tt_5v5 | 13.8 | 92.2 | 90.0 | 1.99 | 0.6 | 297 |
| ss_hot_5v5 | 10.3 | 91.6 | 89.6 | 1.99 | 0.6 | 299 |
| ss_cold_5v5 | 14.6 | 94.9 | 95.2 | 1.99 | 3.2 | 293 |
| ff_cold_5v5 | 18.2 | 92.4 | 89.8 | 1.99 | 0.3 | 296 |
| ss_hot_rc_low | 12.3 | 89.1 | 84.2 | 1.98 | 0.7 | 292 |
| ss_cold_rc_low | 17.0 | 91.7 | 88.7 | 1.99 | 3.3 | 286 |
| ff_cold_rc_high | 15.0 | 95.5 | 96.0 | 1.99 | 0.3 | 288 |

At 3.0 V the inputs sit at 1.3 V, the top of the specified range, which is the case of design review finding 12. The pair works there at every corner. An operating point of the same deck at ss_cold_3v0 shows the input tail (M2) with 0.27 V across it against a saturation voltage of 0.16 V, and the CMFB tail (M11), whose pair sits at VCM whatever the input does, with only 0.17 V. At 0.5 V input common mode the figures move little (GBW 9.27 to 16.4 MHz, PM 88.5 to 93.7 deg, CMFB PM 83.5 to 92.7 deg) and the output common mode sits 15 to 17 mV low. At the 3.0 V corners with 1.3 V inputs, the operating point of each ac run needed true gmin stepping after dynamic gmin stepping failed. It converged every time, and the transient figures agree with it.

GBW stays above the 5 MHz target and the phase margin above 60 deg everywhere, although both targets are set at typical only.

### Triangle generator

| Corner | Amplitude (Vpp) | Mid error (mV) | Start error (%) | Integrator PM (deg) | Servo PM (deg) | Current (µA) |
|---|---|---|---|---|---|---|
| tt_3v0 | 1.20 | −8.2 | 1.51 | 90.5 | 73.8 | 170 |
| ss_hot_3v0 | 0.93 | −25.1 | 1.26 | 89.9 | 73.8 | 172 |
| ss_cold_3v0 | 1.00 | −13.0 | 1.67 | 94.1 | 73.4 | 166 |
| ff_cold_3v0 | 1.57 | −4.4 | 2.10 | 90.7 | 73.9 | 168 |
| ff_hot_3v0 | 1.45 | −8.7 | 1.54 | 87.1 | 73.9 | 174 |
| tt_5v5 | 2.21 | −12.4 | 1.79 | 91.5 | 74.2 | 190 |
| ss_hot_5v5 | 1.72 | −42.9 | 2.05 | 90.7 | 74.2 | 191 |
| ss_cold_5v5 | 1.86 | −22.9 | 1.94 | 95.5 | 74.2 | 188 |
| ff_cold_5v5 | 2.90 | −6.8 | 2.22 | 91.8 | 74.2 | 190 |
| ss_hot_rc_low | 2.59 | −9.3 | 1.90 | 87.1 | 74.1 | 187 |
| ss_cold_rc_low | 2.82 | −2.3 | 2.34 | 91.0 | 74.1 | 184 |
| ff_cold_rc_high | 1.59 | −33.0 | 2.16 | 96.2 | 74.2 | 184 |

The amplitude follows VDD5/RC as planned (1.20 V at tt_3v0 against 1.2 V expected). The largest triangle, 2.90 Vpp at ff_cold_5v5, spans 1.30 to 4.19 V. The mid-level error in the bench's window reaches −43 mV at ss_hot_5v5. Both comparators see the same triangle, so that error is common to both sides. The integrator and servo amplifiers have PMOS pairs at VCM, and an operating point at ss_cold_3v0 shows their tail sources (MA1, MB1) with 0.17 V against a saturation voltage of 0.16 V. Like the preamplifier's CMFB tail, they would leave saturation a little below 3.0 V at that corner.

### PWM comparator

| Corner | Delay (ns) | Hysteresis (mV) | Trim step (mV) | Trim range (mV) | Current (µA) |
|---|---|---|---|---|---|
| tt_3v0 | 11.2 | 15.0 | 1.11 | −79 to +81 | 124 |
| ss_hot_3v0 | 13.5 | 17.0 | 1.39 | −92 to +93 | 123 |
| ss_cold_3v0 | 11.2 | 13.1 | 1.03 | −70 to +68 | 118 |
| ff_cold_3v0 | 9.8 | 13.3 | 0.90 | −71 to +74 | 126 |
| ff_hot_3v0 | 11.8 | 17.6 | 1.31 | −96 to +102 | 130 |
| tt_5v5 | 12.1 | 12.3 | 1.05 | −70 to +79 | 152 |
| ss_hot_5v5 | 14.7 | 13.4 | 1.30 | −83 to +91 | 151 |
| ss_cold_5v5 | 11.7 | 10.7 | 0.93 | −58 to +64 | 149 |
| ff_cold_5v5 | 10.8 | 11.3 | 0.84 | −61 to +73 | 156 |
| ss_hot_rc_low | 14.3 | 13.9 | 1.30 | −84 to +90 | 144 |
| ss_cold_rc_low | 11.5 | 10.8 | 0.93 | −59 to +63 | 143 |
| ff_cold_rc_high | 10.8 | 11.4 | 0.84 | −62 to +72 | 150 |

The trim step at ss_hot_3v0 (1.39 mV) exceeds the 1.3 mV that the offset budget allows for one step over the corners. At the load one step is 1.39 mV × VDD5/Vpp (3.2 there) = 4.5 mV, well inside the 10 mV row. The hysteresis at ss_cold_5v5 and ss_cold_rc_low is within 0.8 mV of its 10 mV floor.

### Level shifter

| Corner | Rise delay (ns) | Fall delay (ns) | Output during the VDD5 ramp without VDD18 (V) |
|---|---|---|---|
| tt_3v0 | 2.39 | 0.73 | 0.132 |
| ss_hot_3v0 | 3.19 | 0.87 | 0.110 |
| ss_cold_3v0 | 2.59 | 1.11 | 0.179 |
| ff_cold_3v0 | 1.78 | 0.59 | 0.144 |
| ff_hot_3v0 | 2.35 | 0.53 | 0.074 |
| tt_5v5 | 1.52 | 0.71 | 0.141 |
| ss_hot_5v5 | 2.01 | 0.86 | 0.121 |
| ss_cold_5v5 | 1.71 | 1.11 | 0.186 |
| ff_cold_5v5 | 1.15 | 0.57 | 0.152 |
| ss_hot_rc_low | 2.12 | 0.85 | 0.121 |
| ss_cold_rc_low | 1.78 | 1.10 | 0.187 |
| ff_cold_rc_high | 1.20 | 0.57 | 0.149 |

### Dead time

| Corner | Dead time (ns) | Slowest gate edge (ns) |
|---|---|---|
| tt_3v0 | 14.52 to 15.78 | 5.51 |
| ss_hot_3v0 | 21.60 to 23.09 | 6.62 |
| ss_cold_3v0 | 20.00 to 21.12 | 5.06 |
| ff_cold_3v0 | 9.99 to 11.02 | 4.65 |
| ff_hot_3v0 | 12.08 to 13.48 | 6.11 |
| tt_5v5 | 13.48 to 14.45 | 4.05 |
| ss_hot_5v5 | 20.20 to 21.37 | 4.96 |
| ss_cold_5v5 | 19.00 to 19.87 | 3.63 |
| ff_cold_5v5 | 9.18 to 9.99 | 3.55 |
| ss_hot_rc_low | 12.42 to 13.63 | 5.11 |
| ss_cold_rc_low | 11.94 to 12.83 | 3.70 |
| ff_cold_rc_high | 15.51 to 16.35 | 3.61 |

The shortest dead time, 9.18 ns at ff_cold_5v5, is below the 9.25 ns of ff_cold at 5.0 V, so 5.5 V takes 0.07 ns more off the margin at the floor. The longest, 23.09 ns at ss_hot_3v0, leaves 1.9 ns under the ceiling, where ss_hot at 5.0 V leaves 3.5 ns. The passive corners fall inside the CI spread, because the RC delay and the gate delays then pull against each other.

### Overcurrent sense

| Corner | HS current in ocp_loop (A) | Hold error (mV) | Loop PM (deg) | trip_a (A) | Late-crossing trip (ns) | False trip |
|---|---|---|---|---|---|---|
| tt_3v0 | 1.19 | 6.1 | 67.3 | 1.242 | 71.4 | none |
| ss_hot_3v0 | 1.14 | 9.5 | 67.8 | 1.259 | 87.4 | none |
| ss_cold_3v0 | 1.22 | 4.3 | 68.2 | 1.248 | 70.2 | none |
| ff_cold_3v0 | 1.24 | 4.1 | 66.9 | 1.227 | 64.0 | none |
| ff_hot_3v0 | 1.16 | 9.3 | 67.5 | 1.245 | 73.6 | none |
| tt_5v5 | 1.34 | 3.6 | 67.0 | 1.328 | 73.6 | none |
| ss_hot_5v5 | 1.32 | 5.7 | 67.2 | 1.333 | 82.9 | none |
| ss_cold_5v5 | 1.35 | 2.5 | 65.9 | 1.337 | 71.7 | none |
| ff_cold_5v5 | 1.35 | 2.5 | 66.9 | 1.322 | 67.8 | none |
| ss_hot_rc_low | 1.30 | 6.0 | 67.1 | 1.313 | 79.0 | none |
| ss_cold_rc_low | 1.34 | 2.7 | 65.9 | 1.315 | 69.4 | none |
| ff_cold_rc_high | 1.34 | 2.6 | 66.5 | 1.292 | 69.1 | none |

The trip level falls to 1.23 to 1.26 A at 3.0 V, 0.05 to 0.07 A below ocp_block's values at 5.0 V, and stays well inside the 1.0 to 1.6 A row. At 3.0 V the HS carries 1.14 to 1.24 A into ocp_loop's scaled load, because its on-resistance rises with the lower gate drive.

## Late crossings lost at 3.0 V

With the old cell, ocp_block lost a late crossing at three of the five 3.0 V corners. With the current crossing trip_a 50 ns before HS turn-off, trip never rose at tt_3v0, ss_cold_3v0 and ff_cold_3v0, and the bench stopped there. ss_hot_3v0 (103 ns worst) and ff_hot_3v0 (87 ns) passed. The trip level itself was the same as it is now to within 0.1 mA.

The cause is the moment the hold switch opens. hs_on comes from a ratioed inverter on gp, and MH is open only once gp has reached about 1.1 V at ss_cold_3v0. With only 3.0 V of gate drive, HS has lost about 60% of its overdrive by then, against about a third at 5.0 V. Its drain voltage collapses faster than the holding amplifier can follow, so the sense FET's drain lags hs_drain and its current falls. md follows the current at once, and mg follows md through MH until MH opens. In the ss_cold_3v0 case mg fell by 7.6 mV, which moved the held comparison from 4.5 mV above the reference to 11.5 mV below it. That is about 3.5% of the trip current, more than the 2% bias toward trip that ocp_sense adds while HS is off. At 5.0 V the step on mg is 2 to 3 mV, which the bias covers.

The fix is a 5 pF MIM (CMD, 50 × 50 µm) from md to vss. With the 5 mS of the sense diode at trip it gives md a time constant of about 1 ns, long against the 2 to 3 ns before MH opens, so the fall barely reaches mg. We measured the step on a deck of our own (not kept) that turns HS off at a constant current near trip, at the CI corners and at eight of the crossings. It is now 0.2 to 2.5 mV (2.0 to 9.4 mV before), and the held decision leans toward trip everywhere. Opening MH earlier was also tried. A stronger inverter only moved the threshold toward the NMOS threshold voltage, and a longer MH injected more charge at 5.0 V. A larger bias toward trip (5%) would have left only about 1% between the held trip level and the current of the false-trip case at 3.0 V.

At the four CI corners the mend moves the figures as follows (schematic, the same benches before and after).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ocp trip_a (A) | 1.31763 → 1.31768 | 1.32446 → 1.32453 (voided) | 1.32639 → 1.32644 | 1.31243 → 1.31246 |
| ocp response_ns | 77.49 → 79.69 | 87.47 → 91.73 (voided) | 76.39 → 77.13 | 70.08 → 72.81 |
| ocp_block trip_a (A) | 1.30165 → 1.30171 | 1.30848 → 1.30857 | 1.31187 → 1.31194 | 1.29565 → 1.29568 |
| ocp_block late_trip_ns | 72.36 → 72.56 | 78.91 → 82.16 | 81.37 → 70.88 | 68.44 → 66.75 |
| ocp_block false_trip | none → none | none → none | none → none | none → none |
| ocp_loop phase_margin_deg | 66.48 → 66.78 | 66.66 → 66.86 | 65.48 → 65.68 | 66.40 → 66.80 |

With the mend, the power, channel (three samples) and channel_signal benches also ran to their end at the four CI corners: efficiency 85.5 to 88.9%, gain 3.48 to 5.64 V/V (4.51 at tt), idle current 4.61 mA at tt, trimmed offset at most 2.96 mV and calibration 56.1 µs.

The ocp bench's run at ss_hot with the mend printed every figure, but it also printed "time reversal in Icarus Shim VPI" at a trip event, and signoff voids a run with an ngspice error. That message comes from the d_cosim bridge to cal_ctrl whenever ngspice rejects a step after Icarus has advanced by more than one tick (1 ps under `timescale 1ns / 1ps`). Changes that do nothing to the circuit bring it on as well. Adding 1 fF to the wire load of md in the old cell gave the same message at ss_hot, and 1 fF on another net did not. In a copy of the tree with cal_ctrl and its wrapper at `timescale 1ns / 1ns`, the run with the mend and the run with the 1 fF change both passed at ss_hot (91.2 and 87.1 ns). We have not made that change here, because it moves the figures of every co-simulated bench by up to 1 ns.

## Channel at 3.0 V

The channel bench ran at tt_3v0 with its inputs at 0.5 V common mode, with two mismatch samples. Both samples calibrated and started the bridge in both passes, and no fault was latched.

| Figure | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| offset_untrimmed_mv | 42.3 | 26.4 | printed |
| offset_trimmed_mv | 0.03 | 1.04 | at most 10 |
| calibration_time_us | 56.08 | 56.08 | at most 100 |
| trim codes A, B | 64, 45 | 61, 71 | |
| tri_mid_error_trimmed_mv | −34.6 | −50.3 | |
| cm_ring_trimmed_ma | 21.7 | 15.7 | |

Each run took 265 to 267 s of transient time for 275.8 µs.

## Not run

- The ocp bench (the whole output stage with cal_ctrl) and the power bench (efficiency, gain, supply current) were not run at any crossing, so ocp_trip, ocp_response, efficiency and gain are known at 5.0 V only.
- The channel ran at tt_3v0 alone, with two samples.
- No block bench ran with mismatch, and none on an extracted layout. pwm_comparator and deadtime_gen were drawn after this run, and the crossings have not run on their extracted netlists.

# Crossings

The binding rows hold at 5.0 V over the four CI corners (tt, ss_hot, ss_cold, ff_cold). The specification also lets VDD5 run from 3.0 to 5.5 V, lets the transistors be fast while hot, and lets the passives sit at the other end of their spread from the transistors. We run each block's shortest bench once at these crossings outside CI, the output stage (ocp) and the whole channel's power bench at the five 3.0 V crossings, and the channel bench once at 3.0 V with the input common mode at the bottom of its range. A block that stops working or misses a row there is mended and its case stays a row of runs/crossings.toml.

The figures below come from one `make crossings` run on 23 December 2026 at commit 2c3733b, one ngspice thread per run and two runs at a time. pwm_comparator and deadtime_gen were simulated from their extracted layouts (Magic, capacitance only, exactly parallel devices merged), the same netlists as in CI. Every other block was simulated from its schematic with estimated wire loads. The run took 54.1 minutes of wall time and 106.8 CPU minutes. Every row was met except trim_step at ff_hot_3v0 (Trim step at ff_hot_3v0, below), so the target failed. Logs, decks and the tables that signoff writes are under build/crossings/. The previous record of this target ran at commit ca647c0 on the schematic, before pwm_comparator and deadtime_gen were drawn, and without the ocp and power benches.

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
| pwm_comparator (extracted) | comparator | As in CI, input common mode at VDD5/2. |
| level_shifter | level_shifter | As in CI, VDD5 ramped without VDD18. |
| deadtime_gen (extracted), drivers, half_bridge | deadtime | As in CI. |
| ocp_sense | ocp_loop, ocp_block | ocp_loop scales its loads with VDD5. ocp_block holds the coil's far end 0.36 V below VDD5 and stretches its ramps by (5 V / VDD5)² below 5 V. |
| output stage with cal_ctrl | ocp | 3.0 V crossings only. Schedule stretched by (5 V / VDD5)², lift of the short and the 50% cases' delta moved with VDD5. |
| channel | power (as power_low_supply) | 3.0 V crossings only. Input common mode, the 0.4 V step and the 2 V point scaled by VDD5 / 5 V. |
| channel | channel | tt_3v0 only, input common mode 0.5 V, two mismatch samples. |

ocp_loop is the shortest bench of ocp_sense, but it does not show the trip level or the held decision, so ocp_block runs at every crossing as well. At 5.0 V every bench gives exactly the same figures as before these changes (Output stage at 3.0 V, below).

Besides the rows of the locked limits, runs/crossings.toml judges the blocks' own budgets and targets as rows: preamp current (600 µA), triangle current (400 µA) and start error (5%), comparator delay at 10 mV overdrive (50 ns), hysteresis (10 to 20 mV), trim step (0.75 to 1.25 mV, the row of pwm_comparator's own configuration) and current (200 µA), level shifter delay (8 ns), gate edges (10 ns), ocp_block's trip level (1.0 to 1.6 A), late-crossing trip (950 ns) and false trip (none), and the channel's longest step across a comparator edge (1 ns). The power bench runs under the name power_low_supply, because `signoff sim --corner` judges every row of a bench at each corner named, and two locked rows of the power bench (gain_typical, supply_current) hold at the typical corner alone. Its rows efficiency_low_supply and gain_low_supply carry the locked limits of efficiency (75%) and gain (3 to 7 V/V). The ocp bench keeps its name, since both of its locked rows hold at every corner.

## Results

The worst value of each row at the crossings is given here. Every row was met except the trim step at ff_hot_3v0.

| Row | Limit | Worst at the crossings | Corner | Status |
|---|---|---|---|---|
| Dead time, every edge | 8 to 25 ns | 10.92 to 23.35 ns | ff_cold_5v5, ss_hot_3v0 | met |
| Preamplifier phase margin | at least 45 deg | 88.5 deg | ff_hot_3v0 at 0.5 V | met |
| Preamplifier CMFB phase margin | at least 45 deg | 76.5 deg | ff_hot_3v0 at 0.5 V | met |
| Integrator phase margin | at least 45 deg | 86.9 deg | ff_hot_3v0 | met |
| Servo phase margin | at least 45 deg | 73.4 deg | ss_cold_3v0 | met |
| Sense-drain amplifier phase margin | at least 45 deg | 65.9 deg | ss_cold_5v5 | met |
| Preamplifier current | at most 600 µA | 299 µA | ss_hot_5v5 | met |
| Triangle current | at most 400 µA | 191 µA | ss_hot_5v5 | met |
| Triangle start error | at most 5% | 2.34% | ss_cold_rc_low | met |
| Comparator delay | at most 50 ns | 24.2 ns | ss_hot_5v5 | met |
| Comparator hysteresis | 10 to 20 mV | 11.6 to 17.7 mV | ss_cold_5v5, ff_hot_3v0 | met |
| Comparator trim step | 0.75 to 1.25 mV | 0.815 to 1.327 mV | ss_cold_rc_low, ff_hot_3v0 | **missed** at ff_hot_3v0 |
| Comparator current | at most 200 µA | 154 µA | ff_cold_5v5 | met |
| Level shifter delay, rise and fall | at most 8 ns | 3.19 ns (rise), 1.11 ns (fall) | ss_hot_3v0, ss_cold_3v0 | met |
| Power gate edges | at most 10 ns | 6.62 ns | ss_hot_3v0 | met |
| ocp_block trip level | 1.0 to 1.6 A | 1.227 to 1.337 A | ff_cold_3v0, ss_cold_5v5 | met |
| Late-crossing trip | at most 950 ns | 87.7 ns | ss_hot_3v0 | met |
| False trip | none | none | every crossing | met |
| Overcurrent trip level (ocp_trip) | 1.0 to 1.6 A | 1.229 to 1.262 A | ff_cold_3v0, ss_hot_3v0 | met |
| Overcurrent response (ocp_response) | at most 1000 ns | 96.5 ns | ss_hot_3v0 | met |
| Efficiency at the scaled 2 V point | at least 75% | 84.5% | ss_hot_3v0 | met |
| Channel gain | 3 to 7 V/V | 3.53 to 5.76 V/V | ff_cold_3v0, ss_hot_3v0 | met |
| Channel offset after trim | at most 10 mV | 1.10 mV | tt_3v0, sample 1 | met |
| Calibration time | at most 100 µs | 55.1 µs | tt_3v0 | met |
| Channel edge step | at most 1 ns | 0.48 ns | tt_3v0, sample 2 | met |

The CMFB phase margin is lower than in the previous record (83.5 deg) because the preamp bench now reads the whole common-mode loop by double injection.

### Preamplifier

| Corner | GBW (MHz) | PM (deg) | CMFB PM (deg) | Gain (V/V) | Output CM error (mV) | Current (µA) |
|---|---|---|---|---|---|---|
| tt_3v0 | 12.0 | 91.4 | 81.6 | 1.97 | −4.1 | 268 |
| ss_hot_3v0 | 8.95 | 90.9 | 82.0 | 1.97 | −3.8 | 272 |
| ss_cold_3v0 | 12.4 | 93.9 | 86.3 | 1.98 | −5.2 | 264 |
| ff_cold_3v0 | 15.8 | 91.6 | 80.7 | 1.98 | −4.6 | 266 |
| ff_hot_3v0 | 11.5 | 89.1 | 77.1 | 1.97 | −6.3 | 274 |
| tt_5v5 | 13.8 | 92.1 | 82.4 | 1.99 | 0.6 | 297 |
| ss_hot_5v5 | 10.3 | 91.6 | 82.6 | 1.99 | 0.6 | 299 |
| ss_cold_5v5 | 14.6 | 94.9 | 87.7 | 1.99 | 3.2 | 293 |
| ff_cold_5v5 | 18.2 | 92.4 | 81.4 | 1.99 | 0.3 | 296 |
| ss_hot_rc_low | 12.3 | 89.0 | 76.8 | 1.98 | 0.7 | 292 |
| ss_cold_rc_low | 17.0 | 91.7 | 80.8 | 1.99 | 3.3 | 286 |
| ff_cold_rc_high | 15.0 | 95.5 | 88.1 | 1.99 | 0.3 | 288 |

At 3.0 V the inputs sit at 1.3 V, the top of the specified range, which is the case of design review finding 12. The pair works there at every corner. At 0.5 V input common mode the figures move little (GBW 9.27 to 16.4 MHz, PM 88.5 to 93.7 deg, CMFB PM 76.5 to 86.0 deg), and the output common mode sits 15.4 to 17.5 mV low, in Run and with the input short alike. GBW stays above the 5 MHz target and the phase margin above 60 deg everywhere, although both targets are set at typical only.

### Triangle generator

| Corner | Amplitude (Vpp) | Mid error (mV) | Start error (%) | Integrator PM (deg) | Servo PM (deg) | Current (µA) |
|---|---|---|---|---|---|---|
| tt_3v0 | 1.20 | −8.1 | 1.51 | 90.4 | 73.8 | 170 |
| ss_hot_3v0 | 0.93 | −25.1 | 1.07 | 89.7 | 73.8 | 172 |
| ss_cold_3v0 | 1.01 | −12.8 | 1.69 | 94.0 | 73.4 | 166 |
| ff_cold_3v0 | 1.57 | −4.3 | 2.11 | 90.6 | 73.9 | 168 |
| ff_hot_3v0 | 1.45 | −8.5 | 1.52 | 86.9 | 73.9 | 174 |
| tt_5v5 | 2.22 | −12.8 | 1.80 | 91.4 | 74.2 | 190 |
| ss_hot_5v5 | 1.72 | −42.9 | 1.98 | 90.6 | 74.2 | 191 |
| ss_cold_5v5 | 1.86 | −22.8 | 1.95 | 95.4 | 74.2 | 188 |
| ff_cold_5v5 | 2.90 | −6.5 | 2.23 | 91.6 | 74.2 | 190 |
| ss_hot_rc_low | 2.59 | −9.8 | 1.83 | 87.0 | 74.1 | 187 |
| ss_cold_rc_low | 2.82 | −2.0 | 2.34 | 90.8 | 74.1 | 184 |
| ff_cold_rc_high | 1.59 | −33.2 | 2.16 | 96.1 | 74.2 | 184 |

The amplitude follows VDD5/RC as planned (1.20 V at tt_3v0). The largest triangle, 2.90 Vpp at ff_cold_5v5, spans 1.30 to 4.19 V. The mid-level error in the bench's window reaches −43 mV at ss_hot_5v5. Both comparators see the same triangle, so that error is common to both sides.

### PWM comparator, extracted

| Corner | Delay (ns) | Hysteresis (mV) | Trim step (mV) | Trim range (mV) | Current (µA) |
|---|---|---|---|---|---|
| tt_3v0 | 19.1 | 15.0 | 1.072 | −73.9 to +75.3 | 121 |
| ss_hot_3v0 | 23.2 | 17.6 | 1.231 | −85.5 to +87.0 | 120 |
| ss_cold_3v0 | 19.1 | 13.1 | 0.900 | −64.6 to +63.9 | 116 |
| ff_cold_3v0 | 15.9 | 13.1 | 0.945 | −66.2 to +67.7 | 124 |
| ff_hot_3v0 | 19.7 | 17.7 | **1.327** | −89.9 to +93.7 | 128 |
| tt_5v5 | 20.0 | 13.7 | 0.975 | −65.9 to +73.5 | 149 |
| ss_hot_5v5 | 24.2 | 15.7 | 1.183 | −77.7 to +84.9 | 147 |
| ss_cold_5v5 | 19.5 | 11.6 | 0.818 | −54.8 to +60.6 | 146 |
| ff_cold_5v5 | 17.0 | 12.1 | 0.861 | −57.7 to +66.6 | 154 |
| ss_hot_rc_low | 23.8 | 16.0 | 1.164 | −78.3 to +84.2 | 141 |
| ss_cold_rc_low | 19.2 | 11.7 | 0.815 | −55.2 to +60.0 | 141 |
| ff_cold_rc_high | 17.1 | 12.2 | 0.866 | −58.5 to +65.6 | 148 |

The extracted layout is slower than the schematic of the previous record (19 to 24 ns against 10 to 15 ns) because of its wiring capacitance, and the delay row keeps more than half of its margin. The hysteresis at ss_cold_5v5 and ss_cold_rc_low is within 1.7 mV of its 10 mV floor.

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

### Dead time, deadtime_gen extracted

| Corner | Dead time (ns) | Slowest gate edge (ns) |
|---|---|---|
| tt_3v0 | 16.24 to 16.84 | 5.50 |
| ss_hot_3v0 | 22.70 to 23.35 | 6.62 |
| ss_cold_3v0 | 22.33 to 23.10 | 5.06 |
| ff_cold_3v0 | 11.76 to 12.26 | 4.65 |
| ff_hot_3v0 | 13.51 to 14.40 | 6.06 |
| tt_5v5 | 15.21 to 15.63 | 3.42 |
| ss_hot_5v5 | 21.23 to 21.80 | 4.06 |
| ss_cold_5v5 | 21.29 to 21.96 | 3.09 |
| ff_cold_5v5 | 10.92 to 11.28 | 2.96 |
| ss_hot_rc_low | 13.93 to 14.52 | 4.31 |
| ss_cold_rc_low | 14.05 to 14.42 | 3.27 |
| ff_cold_rc_high | 17.16 to 17.70 | 3.12 |

The extracted deadtime_gen has its delay resistors set on the layout, and its dead time sits higher than the schematic's. The longest, 23.35 ns at ss_hot_3v0, leaves 1.65 ns under the ceiling, and the shortest, 10.92 ns at ff_cold_5v5, leaves 2.92 ns above the floor.

### Overcurrent sense

| Corner | HS current in ocp_loop (A) | Hold error (mV) | Loop PM (deg) | trip_a (A) | Late-crossing trip (ns) | False trip |
|---|---|---|---|---|---|---|
| tt_3v0 | 1.19 | 6.1 | 67.3 | 1.242 | 71.1 | none |
| ss_hot_3v0 | 1.14 | 9.5 | 67.8 | 1.259 | 87.7 | none |
| ss_cold_3v0 | 1.22 | 4.3 | 68.2 | 1.248 | 70.6 | none |
| ff_cold_3v0 | 1.24 | 4.1 | 67.0 | 1.227 | 64.5 | none |
| ff_hot_3v0 | 1.16 | 9.3 | 67.6 | 1.245 | 73.5 | none |
| tt_5v5 | 1.34 | 3.6 | 67.0 | 1.328 | 73.6 | none |
| ss_hot_5v5 | 1.32 | 5.7 | 67.2 | 1.333 | 82.9 | none |
| ss_cold_5v5 | 1.35 | 2.5 | 65.9 | 1.337 | 71.3 | none |
| ff_cold_5v5 | 1.35 | 2.5 | 66.9 | 1.322 | 67.7 | none |
| ss_hot_rc_low | 1.30 | 6.0 | 67.1 | 1.313 | 78.0 | none |
| ss_cold_rc_low | 1.34 | 2.7 | 65.9 | 1.315 | 68.5 | none |
| ff_cold_rc_high | 1.34 | 2.6 | 66.5 | 1.292 | 69.6 | none |

ocp_sense and the half-bridge are schematics, and these figures are those of the previous record to within 1 ns. The trip level falls to 1.23 to 1.26 A at 3.0 V and stays well inside the 1.0 to 1.6 A row.

## Output stage at 3.0 V

Both benches were written for 5 V, and now follow the corner's supply below 5 V. The changes are made in each deck's control section, by `alter` of the sources, and only when VDD5 is below 5 V. A scaled time or level written into the netlist (`{4.502u*stretch}`) is rounded by numparam to a value that differs in the last bit from the literal, and that alone moved the ocp bench's response at tt from 80.018 to 79.977 ns.

The ocp bench stretches every time of its schedule by (5 V / VDD5)², 2.78 at 3.0 V, as ocp_block does, because the coil into the short sees less voltage and every ramp is slower. The lift of the short's ground end in phase 1 comes 0.025 A lower for each volt below 5 V (1.20 A at 3.0 V). In a run of the unchanged deck at tt_3v0, with the lift at 1.25 A, the trip came on the fast ramp at 1.251 A and the responses were 9 to 19 ns, which is the fault of the response that left out the comparator (doc/failures.md). In the 50% cases delta shrinks by the ramp that a 1.43 µs on-time loses, (5 V − VDD5) / 22 µH, from 0.22 to 0.09 A at 3.0 V, so these crossings still come after 1.14 to 1.66 µs of on-time. The 20% cases keep 0.05 A, their clearance from the held decision's lean. At 3.0 V a 20% on-time regains little more than a 20% off-time loses, so their crossings come after 0.96 to 1.54 µs of on-time, about twice the 0.55 to 0.74 µs at 5 V.

The power bench scales its input common mode (1.5 V at 5 V, 0.9 V at 3.0 V), its 0.4 V step and its 2 V point by VDD5 / 5 V. The common mode then sits in the middle of the input range at 3.0 V (0.5 to 1.3 V), where 1.5 V would be above it.

The 5.0 V figures were checked with `signoff sim signoff/denbtl.toml ocp --corner tt` and `... power --corner tt` on the same build before and after the change (pwm_comparator and deadtime_gen extracted, the rest schematic). Every printed figure of both runs, and signoff's values.csv, are the same.

| Figure at tt | Before | After |
|---|---|---|
| ocp trip_a | 1.31767 A | 1.31767 A |
| ocp response_ns (worst of 8 phases) | 80.0182 ns | 80.0182 ns |
| power efficiency_pct | 87.5577% | 87.5577% |
| power gain_vv | 4.62793 V/V | 4.62793 V/V |
| power supply_current_ma | 4.68591 mA | 4.68591 mA |
| power load_v | 1.94062 V | 1.94062 V |

### Overcurrent at 3.0 V

| Corner | trip_a (A) | Worst response (ns) | On-time at 20% (ns) | On-time at 50% (ns) | Transient time (s) |
|---|---|---|---|---|---|
| tt_3v0 | 1.245 | 80.3 | 1099 to 1296 | 1254 to 1451 | 235 |
| ss_hot_3v0 | 1.262 | 96.5 | 1352 to 1542 | 1465 to 1657 | 206 |
| ss_cold_3v0 | 1.250 | 77.4 | 1036 to 1232 | 1207 to 1406 | 206 |
| ff_cold_3v0 | 1.229 | 67.1 | 958 to 1156 | 1138 to 1334 | 241 |
| ff_hot_3v0 | 1.249 | 80.9 | 1228 to 1421 | 1352 to 1546 | 222 |

Every phase crossed trip_a and the bridge stayed off after 35 to 96 ns, with leads of 5 to 200 ns. The trip level lies 0.002 to 0.004 A above ocp_block's at the same corner.

### Efficiency and gain at 3.0 V

| Corner | Load voltage (V) | Efficiency (%) | Gain (V/V) | Idle supply current (mA) | Triangle mid error at bridge start (mV) | Transient time (s) |
|---|---|---|---|---|---|---|
| tt_3v0 | 1.148 | 86.1 | 4.59 | 3.37 | −24.0 | 128 |
| ss_hot_3v0 | 1.189 | 84.5 | 5.76 | 3.52 | −17.8 | 166 |
| ss_cold_3v0 | 1.172 | 87.5 | 5.47 | 3.36 | −16.4 | 156 |
| ff_cold_3v0 | 1.209 | 87.3 | 3.53 | 2.93 | −31.6 | 209 |
| ff_hot_3v0 | 1.143 | 85.5 | 3.84 | 3.43 | −31.7 | 193 |

The bench aims at 1.2 V from the gain between zero and 0.24 V, and lands within 5% of it, as it lands at 1.94 V for 2 V at tt. The gain holds its 3 to 7 V/V row at every corner. Only tt_3v0 lies inside the 4 to 5 V/V of gain_typical, a row that the specification holds at the typical corner alone.

We hold efficiency at 3.0 V to the specification's 75% at the same modulation as its 2 V point at 5 V, and not at 2 V itself. The specification gives the output power (500 mW into 8 ohm at about 64% modulation) at 5.0 V only, and at a fixed modulation the power falls with VDD5², to 180 mW at 3.0 V. The gain times half the triangle amplitude of this run, an estimate that assumes the gain holds to full scale, puts full modulation at about 2.7 to 2.8 V across the load at the 3.0 V corners. 2 V DC would need 72 to 74% modulation, against 43% at 5 V, and the 2.83 V peak of a 500 mW sine would need 102 to 105%, which the bridge cannot reach. The idle supply current was 2.93 to 3.52 mA.

## Trim step at ff_hot_3v0

The comparator bench on the extracted pwm_comparator gave a trim step of 1.327 mV at ff_hot_3v0, against the 0.75 to 1.25 mV row of the drawn block, as in the earlier run of this target on the extracted blocks. Every other crossing gave 0.815 to 1.231 mV.

- The DAC units mirror a fixed share of the comparator's 10 µA bias (XMBD into 42 reference units), so the step at the input is the unit current over the input pair's transconductance. The pair's transconductance falls at 125 °C, and the step rises with temperature (0.945 mV at ff_cold_3v0, 1.327 mV at ff_hot_3v0). At 3.0 V the step is also 4 to 10% larger than at 5.5 V at the same process and temperature. ff_hot_3v0 is the only corner with both, and CI has no fast and hot corner.
- At the load one step is 1.327 mV × VDD5/Vpp (2.08 there) = 2.8 mV, so the offset row is not at risk.
- Not fixed here, because it needs a change of the drawn cell. The spread over the crossings (0.815 to 1.327 mV, a ratio of 1.63) fits inside the row's ratio of 1.67 only if the step is centred. Scaling it by 0.92 to 0.94, for example 45 reference units in place of 42, would give about 0.76 to 1.24 mV, but leaves little margin at either end. A unit current that tracks the pair's transconductance would remove the temperature term.

## Channel at 3.0 V

The channel bench ran at tt_3v0 with its inputs at 0.5 V common mode, with two mismatch samples. Both samples calibrated and started the bridge in both passes, and no fault was latched.

| Figure | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| offset_untrimmed_mv (signed) | −80.4 | +28.4 | printed |
| offset_trimmed_mv | 1.10 | 0.17 | at most 10 |
| before_release_trimmed_mv | 0.85 | 0.25 | |
| calibration_time_us | 55.13 | 55.13 | at most 100 |
| edge_step_ns (untrimmed Run, trimmed before release, trimmed Run) | 0.47, 0.37, 0.34 | 0.48, 0.41, 0.44 | at most 1 |
| trim codes A, B | 113, 77 | 95, 108 | |
| tri_mid_error_trimmed_mv | +28.1 | −9.4 | |
| cm_ring_trimmed_ma | 8.4 | 7.0 | |

Each run took 521 to 553 s of transient time for 392 µs (37,600 to 38,500 points, about 4.9 Newton iterations a point). The edge steps, which reached 31 to 50 ns at this corner in the earlier run of this target on the older edge grid, are now 0.34 to 0.48 ns in every window.

The trim codes sit far from mid code (64) in both samples. We split each pair into a difference, which the load sees, and a common part, which it does not.

- The difference (36 codes in sample 1, 13 in sample 2) times the 1.072 mV step and VDD5/Vpp (2.5) gives 96 and 35 mV at the load, against the untrimmed 80.4 and 28.4 mV. It is the comparators' and preamplifier's mismatch.
- The common part is +31 codes in sample 1 and +37.5 in sample 2, about 33 to 40 mV at each comparator input.
- The trim range does not scale with VDD5. The DAC current is set by the 10 µA bias, and the comparator bench gives −73.9 to +75.3 mV at tt_3v0 against −65.9 to +73.5 mV at tt_5v5, so a given error needs slightly fewer codes at 3.0 V.
- Two nominal terms of this run shift both comparators alike. While the input short is on, the preamplifier's outputs sit 15.2 mV below VCM at tt_3v0 with 0.5 V inputs (preamp bench, short_cm_error_mv), and the comparator's own threshold at code 64 is −4.8 mV (comparator bench, hysteresis off). Together they ask for about +10 codes. The same two terms at 5.5 V (a threshold of −13.1 mV and an output common mode 0.6 mV above VCM at tt_5v5) predict about −13 codes, close to the codes 52 and 52 that channel_signal gave at tt at 5.0 V.
- The remaining 21 to 27 codes of common shift appear in both samples and in no nominal bench. They point to something that the mismatch draw moves for both comparators of a sample alike, such as the triangle's held level (the integrator amplifier's offset) or the preamplifier's output common mode (the CMFB amplifier's offset). The channel bench does not print either, so this run does not separate them.

Sample 1's code 113 leaves 14 codes, about 15 mV, toward the end of the range. A sample with a larger mismatch at this corner could run out of trim range, which the channel bench would show as an offset over the row.

## Late crossings lost at 3.0 V

This mend was made before the previous record, and the figures of this section come from the schematic runs of that time.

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

The ocp bench's run at ss_hot with the mend printed every figure, but it also printed "time reversal in Icarus Shim VPI" at a trip event, and signoff voids a run with an ngspice error. That message comes from the d_cosim bridge to cal_ctrl whenever ngspice rejects a step after Icarus has advanced by more than one tick (1 ps under `timescale 1ns / 1ps`). Changes that do nothing to the circuit bring it on as well. Adding 1 fF to the wire load of md in the old cell gave the same message at ss_hot, and 1 fF on another net did not. In a copy of the tree with cal_ctrl and its wrapper at `timescale 1ns / 1ns`, the run with the mend and the run with the 1 fF change both passed at ss_hot (91.2 and 87.1 ns). That change was not made, because it moves the figures of every co-simulated bench by up to 1 ns. The time reversal was later cured in the co-simulation wrapper (doc/failures.md, Co-simulation time reversal in the ocp bench).

## Not run

- The ocp and power benches ran at the five 3.0 V crossings only, not at 5.5 V or at the passive crossings.
- The channel ran at tt_3v0 alone, with two samples.
- No block bench ran with mismatch. ocp_sense, the half-bridge, the drivers, the level shifters, preamp, triangle_gen and bias_gen are schematics with estimated wire loads.
- The supply current and gain_typical rows were not judged at 3.0 V, because the specification holds both at the typical corner alone.

# Recorded runs

The channel starts from a cold load, can be reset while it plays, and may see VDD5 before VDD18. Each of these cases takes the whole channel through a start-up or a mode change that is too long for CI, so it is run as a make target and its result is written down here, failures too.

Every run simulates spice/channel.spice above the xschem leaves of cells/, with cal_ctrl (rtl/cal_ctrl.sv) co-simulated in Icarus through d_cosim. The shared channel harness supplies VDD5 and VDD18, the 350 kHz clock, the 100 ohm source impedance at each input and the bench load. No block is drawn yet, so every figure below comes from the schematic, at tt (tt models, 5.0 V, 27 °C, 1.80 V logic), one ngspice thread, with `set xtrtol=7` from the run configuration.

| Target | Deck | Simulated | CPU time | Criterion | Result |
|---|---|---|---|---|---|
| `make inrush` | runs/inrush.sp | 150 µs | 227 s | Peak coil current under 1.0 A, Run reached, no trip | Pass |
| `make reset-run` | runs/reset_run.sp | 262 µs | 239 s | Run reached again with no fault, both calibrations within one code, triangle within 1 mV of VCM at the first decision | Pass |
| `make vdd18-late` | runs/vdd18_late.sp | 40 µs | 18 s | Every switch off (\|Vgs\| under 0.7 V) while VDD18 is absent | Pass (failed with the first-cut level_shifter) |

Each target runs `signoff sim runs/recorded.toml BENCH --corner tt` into build/runs/NAME, where the log, the deck as run and a raw file of the saved nodes are kept. A deck exits with status 1 when one of its measures cannot be made or its criterion is missed, after printing what it measured. CPU time is ngspice's transient analysis time. The figures are from the circuit as it stands now, after the level_shifter default, the 0.5 µm fingers of the 1.8 V NMOS and the split driver devices (doc/failures.md). The long runs take 6.7 to 7.8 Newton iterations per accepted point.

With reset released at 2 µs, cal_done rises at 57.1 µs, bridge_en at 68.6 µs and the input short opens at 114.3 µs. That is the 40th rising clock edge after release (2 for the reset synchroniser, 4 in Settle, 7 in each search, 4 in Start and 16 in Soft start).

## Inrush from 0 V

The load capacitors start at 0 V, where every CI bench starts them at VDD5/2. Full-scale input (0.63 V differential, held as DC on a 1.5 V common mode) is at the pins from the start, and reset is released at 2 µs with cal_en high. The run lasts 36 µs beyond Run.

| Figure | Value |
|---|---|
| peak_coil_a | 0.718 A (coil B, 122.6 µs) |
| run_at_us | 114.3 |
| bridge_at_us | 68.6 |
| fault_max_v | 0.000 V |
| trim_code_a, trim_code_b | 53, 53 |
| load_cm_peak_v (Soft start) | 4.75 V |
| load_diff_end_v (140 to 150 µs) | 2.83 V |

The run passes its criterion with 0.28 A of margin to the lowest trip level, and the fault latch never moves. What the waveforms show:

- The calibration is not disturbed by the input. Both searches end at code 53, as they do with no input in the reset run.
- In Soft start both coils carry the same current, up to 0.59 A at 75 µs, as the 50% duty step charges the load capacitors. The common mode then rings at 34 kHz with little damping. It overshoots to 4.75 V at 83.8 µs, swings back to 0.53 V at 97.4 µs, and is at its next crest (4.05 V) when the short opens. Soft start charges the load, but it does not settle it.
- After Run the load differential settles at 2.83 V (4.5 V/V from the pins). The peak coil current is the sum of the differential step (0.40 A in each coil) and the common-mode ring that Soft start left behind (0.31 A at that moment). The load capacitor nodes swing from −0.41 V to 5.20 V while the ring lasts.
- The ring's frequency is set by the bench load alone (22 µH and 1 µF), and Soft start lasts a fixed 16 clocks, so the share that the ring adds to the peak depends on its phase and decay when the short opens. Other corners were not run. At ss_hot the differential step grows with the gain (5.7 against 4.45 V/V), so that corner should be run before the margin is taken as known.

## Reset during Run

Reset is released at 2 µs with cal_en high and no input, and the load starts at VDD5/2 as in CI. After the first calibration, the bridge start and 11 µs of Run, reset is asserted at 125.714 µs for 1 µs. That instant is a rising clock edge, where the triangle sits at its low peak, 1.0 V below VCM. The second calibration, bridge start and Run then follow, and the run lasts 22 µs beyond the second Run.

| Figure | Value |
|---|---|
| trim_code_a_first, trim_code_b_first | 53, 53 |
| trim_code_a_second, trim_code_b_second | 53, 53 |
| tri_hold_error_mv (second calibration) | 0.11 mV |
| tri_hold_error_first_mv | 0.64 mV |
| tri_at_hold_mv | −1000 mV |
| hold_delay_ns (reset to tri_hold) | 5.3 |
| gate_off_max_v (reset to second bridge start) | 0.4 mV |
| run_first_us, run_second_us | 114.3, 240.0 |
| peak_coil_a | 0.095 A |
| fault_max_v | 0.000 V |

The run passes. Both calibrations give the same codes, the channel reaches Run again at 240.0 µs, and no fault is latched. What the waveforms show:

- tri_hold rises 5.3 ns after reset is asserted and bridge_en falls with it. Both high-side switches were on at that instant, and their gates are off (under 0.7 V) 8 ns later. The coil currents were only 6 mA at the triangle's low peak and die away within the hold.
- Shorting the integrating capacitor pulls the triangle from −1000 mV to within 5 mV of VCM in 140 ns and within 0.3 mV in 170 ns. It then stays within 0.2 mV of VCM through the hold and both searches.
- Both searches take the same path (64, 32, 48, 56, 52, 54, 53), first for A and then for B. Both comparators ending at the same code shows that these 11 codes are an offset common to both sides (this run has no mismatch), so they cancel at the load.
- The first search runs while VCM is still rising from 0 V (2.41 V at the first decision, 2.49 V at the end of search A). The held triangle follows it within 0.64 mV, and the codes match those of the second search, made with VCM at 2.500 V.
- After each release of the hold the triangle's mid level sits 35 to 40 mV below VCM for the first periods (32 mV at bridge start, under 2% of its 2.0 Vpp). The servo pulls it to 3 mV below VCM within about 30 µs.

## VDD18 rising after VDD5

VDD5 ramps from 0 to 5.0 V in 5 µs. VDD18 is absent until 20 µs and ramps to 1.80 V by 21 µs. Reset is held until 25 µs with cal_en low, so bridge_en stays low through the 40 µs run. The clock keeps running at the pins throughout, and the load capacitors start at 0 V.

| Figure | First cut | Now |
|---|---|---|
| hs_a_max_v, hs_b_max_v (VDD18 absent) | 1.62 V | 0.239 V |
| ls_a_max_v, ls_b_max_v (VDD18 absent) | 1.62 V | 0.009 V |
| gate_later_max_v (20 to 40 µs) | 0.000 V | 0.000 V |
| supply_peak_ma | 953 mA | 1.00 mA |
| supply_absent_ma (15 to 20 µs) | 0.93 mA | 0.91 mA |

The run passes now. With the first cut it failed. Between 1.12 µs and 1.62 µs, while VDD5 passed from 1.12 V to 1.62 V, every high-side gate was pulled to 0 V and every low-side gate to VDD5, so both half-bridges conducted straight across the supply (953 mA peak, 0.25 µC). The VDD18-absent default came from nov18, which two series PMOS (W 0.42 µm, L 20 µm, gates at VSS) pulled up to VDD5 so that the NMOS on nov18 held n2 low. In weak inversion that pull-up was far slower than the supply ramp. nov18 was still at 0.06 V when VDD5 reached 1.12 V, while the latch and the output inverters already switched, and the latch came up with n2 at VDD5. Slower ramps only narrowed the window (50 µs: 0.96 to 1.19 V and 180 mA, 500 µs: 0.82 to 0.99 V and 19 mA).

level_shifter now takes nov18 from a 2.1 Mohm res_high_po to VDD5, which has no threshold, and an 8 × 8 µm MIM from VDD5 lifts it during fast ramps. A minimum NMOS on out, gated by nov18, holds the output low until the latch can resolve. Copies of the deck with other ramps and corners gave these results.

| Ramp, corner | Largest HS \|Vgs\| | Largest LS \|Vgs\| | Peak VDD5 current |
|---|---|---|---|
| 5 µs, tt (the recorded run) | 0.239 V | 0.009 V | 1.00 mA |
| 50 µs, tt | 0.209 V | 0.009 V | 1.00 mA |
| 500 µs, tt | 0.176 V | 0.007 V | 0.99 mA |
| 5 µs, ss_hot | 0.195 V | 0.012 V | 0.97 mA |
| 5 µs, ss_cold | 0.260 V | 0.008 V | 1.00 mA |
| 5 µs, ff_cold | 0.253 V | 0.007 V | 1.05 mA |

The remaining high-side gate drive comes from gate_driver_hs, whose gate node lags VDD5 through the driver's own capacitances while the shifter output is already low. It stays well under the 0.7 V off threshold. The level_shifter bench now ramps VDD5 in 1 µs with VDD18 at 0 V and prints the largest output (out_ramp_max_v, 0.12 to 0.19 V over the corners).

## Trimmed offset at 1.0 V input common mode

The offset row is judged in CI at 1.5 V input common mode. `make offset-cm-low` runs the same channel bench with the inputs at 1.0 V, at the four CI corners with the row's three mismatch samples. The trim runs at that common mode too, so the common-mode current in Rin and Rf (about 25 µA a pair at 1.0 V, 17 µA at 1.5 V) is present when the comparators are trimmed. pwm_comparator and deadtime_gen are simulated from their extracted layouts, every other block from its schematic, and the offset windows carry the edge grid.

The figures below come from the run at commit 5ddad8f (12 runs, four at a time, 132 CPU minutes of transient analysis). Offsets are in mV, trimmed ones signed, over 20 periods from 8 periods after the input short opens. The value before the release is the mean over the 4 periods before it.

| Corner | Sample | Untrimmed | Trimmed | Before the release | Codes A, B | Longest edge step (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 75.86 | 0.72 | 0.28 | 100, 66 | 0.44 |
| tt | 2 | 28.40 | -0.14 | 0.03 | 84, 97 | 0.43 |
| tt | 3 | 9.70 | 1.17 | 0.87 | 63, 58 | 0.43 |
| ss_hot | 1 | 97.55 | -1.91 | -2.40 | 92, 64 | 0.46 |
| ss_hot | 2 | 35.56 | 1.27 | 1.57 | 80, 90 | 0.45 |
| ss_hot | 3 | 13.46 | -0.51 | -0.26 | 62, 58 | 0.38 |
| ss_cold | 1 | 89.82 | 0.98 | 0.56 | 107, 66 | 0.45 |
| ss_cold | 2 | 33.61 | -0.94 | -0.70 | 87, 103 | 0.51 |
| ss_cold | 3 | 11.63 | 0.06 | 0.43 | 62, 57 | 0.41 |
| ff_cold | 1 | 57.33 | 0.77 | 0.52 | 107, 68 | 0.57 |
| ff_cold | 2 | 22.55 | -0.37 | -0.35 | 88, 103 | 0.42 |
| ff_cold | 3 | 6.94 | 0.12 | 0.55 | 64, 59 | 0.44 |

Every run meets the 10 mV limit, at 1.91 mV at worst (ss_hot sample 1), and calibration ends 55.1 µs after reset release. Both codes of a sample sit up to 3 codes away from the same sample trimmed at 1.5 V (tt sample 1: 97 and 63 at 1.5 V), because the trim now follows the common-mode current.

## Untrimmed offset

The channel bench in CI runs the trimmed pass alone. `make offset-untrimmed` runs the same deck with untrimmed_pass = 1: reset released at 2 µs with cal_en low, so both trims stay at code 64, then the trimmed pass 69 periods later, with reset low from 196.3 µs and cal_en high, over 392 µs. It covers the four CI corners with the offset row's three mismatch samples, through runs/recorded.toml, whose channel bench may run for 60 minutes. pwm_comparator and deadtime_gen are simulated from their extracted layouts, every other block from its schematic, and all three offset windows carry the edge grid.

The figures below come from the run at commit d3d737f (12 runs, eight at a time, 44 minutes of wall time, 1052 to 1694 s of transient analysis a run, 275 CPU minutes in all). Offsets are in mV at the load, over 20 periods from 8 periods after the input short opens, the untrimmed one as a magnitude and the trimmed ones signed. The value before the release is the trimmed pass's mean over the 4 periods before it. The edge steps are those of the untrimmed window, the trimmed pass's window before the release and its window in Run.

| Corner | Sample | Untrimmed | Trimmed | Before the release | Codes A, B | Longest edge steps (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 77.76 | -2.09 | -3.81 | 97, 63 | 0.42, 0.29, 0.43 |
| tt | 2 | 29.10 | 0.05 | 0.09 | 81, 94 | 0.39, 0.33, 0.42 |
| tt | 3 | 6.00 | -0.45 | -0.79 | 60, 57 | 0.36, 0.37, 0.25 |
| ss_hot | 1 | 99.17 | -1.44 | -1.85 | 90, 61 | 0.43, 0.31, 0.43 |
| ss_hot | 2 | 36.29 | -1.33 | -1.04 | 77, 88 | 0.47, 0.29, 0.35 |
| ss_hot | 3 | 10.14 | -0.03 | 0.35 | 60, 57 | 0.36, 0.34, 0.23 |
| ss_cold | 1 | 92.02 | -2.10 | -2.40 | 104, 63 | 0.45, 0.41, 0.34 |
| ss_cold | 2 | 35.24 | -2.10 | -1.49 | 84, 101 | 0.53, 0.19, 0.28 |
| ss_cold | 3 | 6.93 | -1.66 | -1.48 | 58, 55 | 0.45, 0.23, 0.29 |
| ff_cold | 1 | 59.97 | 1.01 | 0.97 | 104, 64 | 0.67, 0.20, 0.29 |
| ff_cold | 2 | 23.04 | -0.82 | -0.31 | 85, 101 | 0.50, 0.26, 0.44 |
| ff_cold | 3 | 4.45 | -0.38 | -0.79 | 60, 57 | 0.36, 0.33, 0.37 |

Every run calibrated in 55.13 to 55.14 µs and started the bridge in both passes, and no fault was latched. The row offset_untrimmed printed 4.45 to 99.17 mV and offset_trimmed 2.10 mV at worst (ss_cold samples 1 and 2), within its 10 mV. At tt the trimmed pass finds the same codes as the one-pass bench, whose trim runs from the cold start (doc/failures.md, Channel bench past its time-out on a slower machine). `make offset-plot` draws doc/offset.png from these runs.

## Known answer

The signal bench can run on in Run after its offset window, with 2 mV at the pins from 257.5 µs and 20 mV from 340.5 µs, each reached over 2 µs. Each window lasts 20 periods and starts at least 8 periods after its step. The gain from the 0 and 20 mV windows predicts the load voltage in the 2 mV window, and the row known_answer of runs/recorded.toml holds the difference to 1 mV. `make known-answer` runs it at tt with the two mismatch samples of the signal case. CI runs the signal case alone, because the two windows more than double the bench's run time.

The figures below come from the run at commit 9ee0077 (2 runs, 18.7 CPU minutes), with pwm_comparator and deadtime_gen extracted and the channel solved with KLU.

| Sample | Load at 0 mV | Gain 0 to 20 mV | Gain 0 to 2 mV | Measured less predicted | Longest edge step |
|---|---|---|---|---|---|
| 1 | -2.19 mV | 4.676 V/V | 4.63 V/V | -0.09 mV | 0.35 ns |
| 2 | 0.005 mV | 4.627 V/V | 4.12 V/V | -1.02 mV | 0.45 ns |

Sample 2 misses the 1 mV limit. Its gain over the first 2 mV is 11% below the gain to 20 mV, while sample 1, whose zero window sits 2.2 mV from zero output, shows none. The failure notes (Known answer off by more than 1 mV) give the earlier runs and what is known of the cause, and the item stays in signoff/pending.


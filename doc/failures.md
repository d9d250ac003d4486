# Design failures

Each entry is a failure met while building the channel, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Whole-channel run time

The first channel could not finish a power or channel run inside the 10-minute run time-out, so every whole-channel row stood pending.

- Cause, first part: the d_cosim bridges are XSPICE A devices, and ngspice cuts trtol from 7 to 1 for the whole circuit when it sees one. `set xtrtol=7` in the configuration's `[spice] init` keeps the usual step control. With it, 60 us of the power bench's start took 113 s at tt, still 2.8 CPU s per simulated us once the bridge switched.
- Check of `set xtrtol=7` on a short bench with the co-simulated controller: the ocp bench at tt gave a trip of 1.31763 A and a worst response of 77.49 ns with it (78,907 iterations, 116 s), and 1.31764 A and 77.32 ns without it (trtol cut to 1, 191,166 iterations, 273 s).
- Cause, second part: gear integration (order 2) took three times the points of the trapezoidal rule around each bridge edge. On the same 45 us start at tt, gear needed 6,138 points and 81 s, and trap 2,701 points and 36 s.
- Fix: `.options method=trap` in the channel harness. We checked it against gear on two decks. The output stage alone, both sides at 52% and 48% duty into the bench load for 60 us at tt, gave 181.63 mV across the load with gear and 181.75 mV with trap. The whole channel with 0.1 V differential input, 170 us from reset at tt, gave 455.97 mV with gear (404 s) and 455.24 mV with trap (193 s).
- Rate after the fix, at tt with one thread per run, measured on the start of the power bench with four runs sharing the machine: 0.5 CPU s per simulated us while the bridge is off and 1.0 while it switches at zero input, with 4.9 to 5.4 Newton iterations per accepted point.
- Rate in the CI run of the whole channel at typical, at tt, with eight runs on eight cores: the channel bench took 342 to 385 s for 275.8 us (1.2 to 1.4 s per simulated us, 6.9 to 7.1 iterations per point), and the power bench 500 s for 258.6 us (1.9 s per simulated us, 9.0 iterations per point). The power bench misses the plan's budget of 1.5 s per us. Its windows at 0.4 V and 2 V switch every edge hard, with the coil current into a body diode, and the power switches' body networks at 1000 um an instance (see the stall below) cost Newton iterations there. Trap, `set xtrtol=7`, the 0.5 um fingers of the 1.8 V NMOS and the split driver devices are what was tried and kept.
- Edge-resolved windows, at tt sample 1 with SPARSE and four runs sharing the machine: the bridge-off stretches ran at 0.7 CPU s per simulated us, soft start at 2.4, Run without the edge grid at 2.0 (70 points a us) and Run with it at 4.0 to 4.7 (216 points a us). Marks every 2 ns with one breakpoint each instead of two, or a fine region of 12 ns instead of 16, took the same points within 8%. The extra points follow each resolved comparator edge through the dead-time generator and drivers to the bridge, so the cost is that of resolving the edge and not of the marks.
- Linear solver. The first 170 us of the channel bench at tt sample 1 took 232 s with `.options klu` against 469 s with SPARSE, at 5.8 Newton iterations a point in both (95,193 against 98,741 iterations). The channel bench at four corners with three samples took 110 CPU minutes for its 12 runs (516 to 611 s each, about ten runs sharing the 8 cores, 200,000 to 244,000 iterations), and every run finished. The power bench at tt took 286 s and gave a gain of 4.628 V/V, an efficiency of 87.56% and 4.686 mA, against 4.679 V/V, 87.72% and 4.693 mA with SPARSE. The earlier failures with KLU came before the drivers were split, so the channel harness now selects it. The ocp bench, which integrates with gear, ran slower with KLU than with SPARSE (unfinished after 4.5 minutes against 2.4), and the deadtime bench gained 12%, so neither was changed.

## Triangle released before VCM settled

With cal_en low the controller released the triangle 6 clocks (17 us) after reset release, while VCM (a 1.1 Mohm divider into 10 pF, time constant near 5.7 us, from 0 V) was still about 100 mV low. The triangle's mid level then sat 230 to 330 mV below VDD5/2 when the bridge started, and the load's common mode rang at 34 kHz through every window.

- Fix: with cal_en low the controller now passes through the same 14 search clocks with both codes held at mid scale, so the triangle is released 20 clocks (57 us) after reset release whatever cal_en is. VCM is within 0.3 mV of VDD5/2 at release, and the triangle's mid level at bridge start is 38 mV low at tt.
- The common mode still rings by 10 to 30 mA of coil current, because a mid-level error of a few tens of mV moves the common-mode duty by a few percent. The benches print this amplitude and no longer read supply power from a plain mean (next entry).

## Idle current read during the common-mode ring

The first cut printed 1.03 mA of idle current, less than the 2.5 mA that the coils' 1 kohm resistors alone draw. A plain mean of the VDD5 current over a window is wrong by tens of mA while the load's common mode rings, because the coils and capacitors trade energy with the supply.

- Fix: the power bench takes the energy that the coils and load capacitors gained in each window out of the VDD5 energy (benches/measure/energy_window.inc, with its tests). At tt the idle current is 4.74 mA by energy balance and 4.40 mA by a plain mean over the same 10 periods.

## Gain taken near zero input

With a 0.1 V differential step the gain read 4.79 V/V in one run and 4.51 V/V in another that differed only in its integration method and so in the phase of the common-mode ring. At small signal each coil's current reverses within every period, so whether an edge is soft or hard switched in dead time depends on a few tens of mA of common-mode current, and the gain around zero moves with it.

- Fix: the second DC point is 0.4 V differential, close to the 2 V efficiency point, where each coil current keeps its sign through the period. The gain between 0 and 0.4 V is 4.56 V/V at tt, and the input that it predicts gives 1.998 V across the load.

## Power bench stopped after the input step

With gear integration, the power bench stopped with "timestep too small" 8 us after the ideal step (an `alter` of a DC source) that sets 2 V across the load.

- Fix: the step now reaches the inputs through a 2 us RC from the source, the first step is a 10 us ramp, and the harness integrates with trap. The run has not stopped since.

## Newton iterations at ff_cold

At ff_cold the power bench took 13 to more than 22 minutes where tt took 6, because each accepted point needed 9 to 10 Newton iterations against 5 at tt. Cutting the output stage apart on its own deck at ff_cold located it. The half-bridge with ideal gate drive needed 3.2 iterations per point, the gate drivers alone 3.0, and deadtime_gen alone 12.4. Tolerances, itl4 and the trapezoidal damping factor changed nothing.

- Cause: the kit's nfet_01v8 model converges badly at ff and -40 C in fingers of 1 um and of 1.5 um and wider. A two-inverter chain needs 3.7 to 5.3 iterations per point with such fingers and 2.4 to 2.9 with fingers of 0.42 to 0.84 um, while tt needs 2.5 to 2.8 with any of them. The 1.8 V PMOS showed no such effect.
- Fix: every 1.8 V NMOS of our own is drawn in fingers of 0.5 um (W 1 as nf 2, W 1.5 as nf 3), in deadtime_gen, pwm_comparator, level_shifter and ocp_sense. deadtime_gen alone then needs 4.6 iterations per point at ff_cold, and the dead time moved by less than 0.02 ns at every corner. The first 150 us of the power bench at ff_cold took 114 s, against 412 s before.

## Late overcurrent crossing lost

ocp_sense missed a crossing 50 ns before HS turn-off, and the ocp bench never reached its response phases.

- Cause, circuit: the sense current collapses as gp starts to rise, before the hold switch opens, so the held sample read 0.7 to 1.3% low and the comparator never completed its decision on it. The comparator's tail also shared a bias diode with the trip reference, and each comparator edge moved the reference by up to 25% for about 100 ns.
- Fix, circuit: the comparator has its own bias diode, and while HS is off a 0.5 uA current (2% of the 25 uA reference) is steered into the sense load, so a held value at the trip level decides toward trip. A first version switched that current on and off, and its drain swing pulled the reference 1.8% the wrong way. A series resistor before the hold switch only halved the error and was dropped.
- Cause, bench: phase 1 at 20% duty settled toward about 2 A with a 45 us time constant and never tripped, and the later phases assumed bridge_en 10 clocks after reset.
- Fix, bench: phase 1 holds HS on from zero until the trip, and each later phase ends its on-time a set lead after the current crosses trip_a. d_cosim does not survive a second `tran` or a `reset`, so the ocp bench is one run. Trap made the bench's own 1 ns state nodes ring and moved leads by up to 13 ns, so the ocp bench keeps gear.
- ocp_block crosses a trip level found on a ten times slower ramp, 5 to 200 ns before turn-off, and every case trips within 53 to 79 ns at every corner.

## Overcurrent response that left out the comparator

The ocp bench gave a worst response of 7.9 ns in CI, less than the comparator alone needs.

- Cause, bench: trip_a was read where the trip output rose on the fast ramp into the short (about 0.2 A/us), so it held the comparator's level plus the current gained during its delay. Every response phase ramps just as fast, so the comparator had already decided when its current crossed trip_a, and the row counted only the logic and drivers.
- Fix, bench: above 1.25 A in phase 1 the shorted terminal's ground end is lifted by a held bench voltage, so the coil sees about 0.44 V and the current ramps ten times slower to the trip. In the next CI run trip_a moved from 1.326 to 1.340 A over the corners to 1.312 to 1.326 A, and the worst response from 5.9 to 7.9 ns to 70 to 87 ns (schematic), with the delay of the comparator and of the held decision in it.

## Switches on while VDD5 rose without VDD18

The recorded VDD18-late run found all four switches on while VDD5 passed 1.1 to 1.6 V, with 953 mA through both half-bridges.

- Cause: the VDD18-absent default of level_shifter came from two series PMOS of W 0.42 um and L 20 um, which in weak inversion could not follow the ramp. The latch resolved first and came up on.
- Fix: a 2.1 Mohm res_high_po (no threshold) and an 8 x 8 um MIM carry the default node with VDD5, and a minimum NMOS holds the output low until the latch resolves. A MIM alone kept the latch on with VDD5 held at 0.45 to 0.6 V, and a resistor body at VSS diluted the MIM's coupling. The largest switch drive while VDD18 is absent is now 0.26 V at every corner.

## Recorded decks that could not fail

- inrush.sp drove its inputs from VCVS controlled by a zero voltage, so no input was ever applied. The inputs are DC sources now.
- runs/recorded.toml had no `set xtrtol=7`, so a recorded run would have crawled with trtol at 1.
- None of the recorded decks exited non-zero on a missed criterion. Each now does, after printing its figures.
- In the ngspice control language a `>` inside `let` is taken as output redirection. Comparisons use `gt`.

## Simulator stalled in the dead time with reverse coil current

The recorded inrush run ran in 144 s once and stalled past 15 minutes on a second run of the same deck, at 119.76 us with steps of 1e-17 s. A streamed copy of the run showed side B in the dead time after LS turn-off, with 0.7 A flowing from the coil into outn. outn had risen to 6.86 V through the HS drain junction and gp had been pulled to 5.94 V, above VDD5. The same stall came back on a deck of one half-bridge with both gate drivers and a coil started at -0.7 A, with trap and with gear, with KLU, and with tighter tolerances. With either driver replaced by a 2 ohm source it did not.

- Cause: the kit's g5v0d10v5 model puts a fixed 50 ohm body network in every instance, whatever its width. The HS driver's last PMOS was one instance of 600 um, so all its drain junction current went through one body network when gp was driven above VDD5, and its internal body node swung by 90 mV while Newton failed step after step. The same model gives the 1.8 V drop across the power switch's drain junction at 0.7 A (24 instances of 1000 um).
- Fix: no driver device is wider than 100 um in one instance. The HS driver's last PMOS is six instances of 100 um and the LS driver's last NMOS two. The half-bridge deck then runs 3 us in 784 points, the inrush run finishes in 227 s, and the dead time moved by less than 0.03 ns at every corner.
- The power switches stay at 1000 um an instance, because splitting them tenfold would multiply the channel's run time. Their body diodes conduct with a drop about 1 V higher than a real switch's, so losses in the dead time are overstated.

## Gear crawling in ocp_block at ss_hot

In the first CI run ocp_block took about 20 minutes at ss_hot against 26 s at tt, which set CI's wall time. Each duty case there took 22,000 points, where the others took 2,000 to 3,000. A streamed copy of one case showed steps near 1e-14 s from the first nanosecond after the operating point, with every node moving by a few uV from point to point and nothing switching. Gear's error estimate was reading Newton noise at the tolerance as signal. Tighter vntol and abstol did not help, and trap ran the same case in 3,091 points, so ocp_block integrates with trap. The late-crossing figures moved by 0.2 ns at tt and ss_hot and by up to 9 ns at ss_cold, against a limit of 950 ns. At ss_hot ocp_block still takes several minutes, so this state is not fully cured.

With trap the 50% duty case at ss_hot still took 685,060 Newton iterations for 18,253 points (140 s), against about 6,800 iterations for the other cases. All but 3,000 of its points fell in the first 4 ns, in steps of 0.3 ps, while the gate sources' currents swung by 90 uA from point to point and nothing switched.

- Cause: the bench drove both gates through 0.2 ohm, so the HS gate's time constant was about 20 ps, and trap rang on it at the first step. The real HS driver's last stage is six 100 um PMOS, several ohms.
- Fix: the gates are driven through 2 ohm. The same case took 6,794 iterations and 1.9 s. The whole bench took 33 s at ss_hot (11 minutes in the last CI run) and 23 s at tt (201 s). The worst late-crossing response moved from 81.4 to 80.1 ns at ss_hot and from 70.1 to 72.8 ns at tt.

## Input arrangement and iterations

The first channel ran 60 us in 200 to 240 s with its inputs driven directly, and took more than 14 minutes with them driven the power bench's way, through a 0 V source and VCVS of gain 0.5 and -0.5. That case came from before the fixes above (0.5 um fingers at ff_cold, drivers of at most 100 um an instance).

- Check: runs/input_vcvs.sp and runs/input_direct.sp (`make input-arrangement`) run the power bench's first pass, 201.43 us with zero input and then 0.4 V, once with the power bench's sources and once with each pin driven from its own source. At tt, alone on the machine: 91,594 iterations for 11,262 points (8.13 a point, 241 s) against 94,780 for 11,601 (8.17 a point, 220 s), within 3.5% of each other. Both reached Run with no trip and gave 4.65 and 4.63 mA of idle current and a gain of 4.49 and 4.45 V/V.
- A copy of the direct deck that saved every node for 130 us had 35 steps under 10 ps in 6,346 points. The most active nodes from point to point were the controller's clock buffer output and the gate drivers' inner stages, each at bridge edges. Trap damping (`.options xmu=0.45`) gave 41,938 iterations against 42,115, so it was not adopted. The 6.6 to 8.2 iterations per point are spent at the bridge and clock edges, not in a state of tiny steps.

## CI time

The first full CI run on this 8-core machine took 1966 s of wall time and 144 CPU minutes for all benches at all corners, three mismatch samples of the channel at each corner and the tests. About 20 minutes of the wall time was ocp_block at ss_hot under gear. With ocp_block on trap the next run took 1686 s and 151 CPU minutes, with ocp_block at ss_hot the last run to finish at about 13 minutes. The limit is 200 CPU minutes, so a 2-core machine would need about 75 minutes. After the ocp bench gained its slow ramp, CI took 1496 s and 128 CPU minutes, with the power bench at tt running at 1.7 s per simulated us (8.97 iterations per point), the channel bench at 1.1 to 1.2 (7.0 to 7.1), and ocp_block at ss_hot the last run, at 11 minutes. With pwm_comparator and deadtime_gen extracted, their own configurations run after the channel's, and ocp_block's 2 ohm gate drive, CI took 1919 s and 166 CPU minutes. The power bench ran at 2.6 s per simulated us at tt (8.8 iterations per point) and the channel bench at 2.1 (6.9), eight runs on eight cores. With the drawn cells' configurations run beside the channel's, the next CI run took 1534 s and 142 CPU minutes, with the channel bench at 1.6 s per simulated us at tt.

With the edge grid, the offset windows in Run and the signal case with its known answer, CI at commit ad1dbd0 took 4197 s of wall time and 262 CPU minutes, over the limit of 200, with the channel's runs four at a time. A channel run took 590 to 930 s for 392 us, power 500 to 540 s and channel_signal 780 to 840 s. The machine slowed during that run: the same channel runs had taken 550 to 620 s earlier in the day, and a fixed 25 us channel deck took 13.7 s alone then and 17.2 s near the end. The run_time item in signoff/pending stood open.

Three changes then cut the CPU time. The channel harness solves with KLU (whole-channel run time, above), the known answer runs outside CI (`make known-answer`), which shortens channel_signal from 426 to 258 us, and the deadtime bench sets a maximum step of 0.25 ns, where it had used its 0.1 ns print step (128 s at tt, now 55 s, every dead time within 0.1 ns). CI at commit aad9856, with seven channel runs at a time and two runs of the crossings on the machine, took 1968 s of wall time and 182 CPU minutes. A channel run took 620 to 809 s, power 390 to 424 s, channel_signal 237 to 268 s, ocp 178 to 201 s and deadtime 80 to 100 s. At tt the channel bench ran at 1.9 to 1.95 CPU s per simulated us (5.3 to 5.5 Newton iterations a point), and 1.3 to 1.4 in a `signoff sim` of all 12 channel runs with fewer runs beside them. The plan's 1.5 s per us is therefore met only on a quieter machine. With eight channel runs at a time and the machine otherwise idle, CI at commit 9205ab7 took 1514 s of wall time and 178 CPU minutes, with the same figures, and the channel bench at tt ran at 1.72 to 1.91 CPU s per simulated us.

The model bench (four corners, about 3.5 CPU minutes each, of which the transistor gain run is 141 to 179 s), the logic bench, the flow and two more planted faults then came into CI. The fault on the triangle's capacitor reruns the power bench at tt, about 6 CPU minutes. CI at commit 411b217 took 1779 s of wall time and 192 CPU minutes, with the channel bench at tt at 1.50 to 1.66 CPU s per simulated us. Both limits were met, with 21 s and 8 CPU minutes left.

The drawn cells' configurations had run beside the channel's from the start, ten runs on eight cores for their first five minutes, while the channel's planted faults ran alone at the end on one or two cores for about five minutes. `.ci/run` now starts the drawn cells' configurations once the channel's spec line is printed, each on half the cores that nproc reports (four runs on eight cores), and runs the channel on all of them. CI at commit 7684984 then took 1450 s of wall time and 160 CPU minutes with the same figures, and the channel bench ran at 1.11 to 1.21 CPU s per simulated us at tt and 0.96 to 1.20 at the other corners, inside the plan's 1.5. CI at commit 0758a23, with only the command benches' shared procedures changed, took 1628 s and 181 CPU minutes with the same figures, and the channel bench ran at 1.30 to 1.52 at tt. The plan's rate therefore moves with the machine, and the run_time item stays open.

## Channel run stopped in the trimmed window

In the CI run at commit ad1dbd0 the channel bench at tt sample 2 stopped at 350.7 us, inside the trimmed Run window, with "timestep too small" at the body node of HS switch finger xmhs24 of side B. A `signoff sim` of the same commit stopped at the same instant (350.744 us), so the stall was deterministic.

- What was seen, in a copy of that run that saved every node from 350.3 us: both coil currents were -90 mA, LS had turned off, and the current lifted both outputs through the HS drain junctions to 5.98 V with the HS gate pulled to 5.37 V. This is the soft edge of every period at zero input. A 63 ps step was followed by steps of 0.93 ps and 0.23 ps up to a breakpoint, and Newton then failed at every smaller step.
- Cause, as far as it was traced: the same body-network stiffness as in the driver stall above, now in the power switches, whose 24 instances of 1000 um each carry about 4 mA of junction current here, met by a sub-ps step in the middle of the commutation. Splitting the power switches further, as was done for the drivers, was not tried, because every instance adds a body network to every Newton iteration of every channel run.
- Change: with KLU (whole-channel run time, above) all 12 runs of the channel bench finished, tt sample 2 with 0.17 mV after trim. This changes the solver and not the cause, so the stall may come back at another time point. The channel bench prints every row of a run or none, and a stopped run fails its rows in signoff.

## Known answer off by more than 1 mV

The known answer checks the load voltage at 2 mV differential input against the gain from the windows at 0 and 20 mV, at tt with two mismatch samples.

| Run | Sample 1 | Sample 2 | Longest edge step |
|---|---|---|---|
| signoff sim while designing, grid raised 5 periods ahead, SPARSE | 0.002 and 0.55 mV, magnitudes, the order of the samples not recorded | | |
| CI at commit ad1dbd0, grid raised 3 periods ahead, SPARSE | -0.10 mV | -1.25 mV | 0.50 ns |
| signoff sim at commit fccb9f7, as CI, KLU, and `make known-answer` at 9ee0077 | -0.09 mV | -1.02 mV | 0.45 ns |
| a copy of sample 2's deck from `make known-answer` at 9ee0077 with the fine marks every 1 ns and 0.5 ns ramps | | -0.81 mV | 0.35 ns |

- In `make known-answer` at 9ee0077 sample 2's load voltage rose by 8.19 mV for 1.99 mV at the pins (4.12 V/V), against 4.63 V/V from 0 to 20 mV. Sample 1 gave 4.63 V/V over both spans. Its trimmed offset is -2.19 mV, so its small window starts 2 mV from zero output, while sample 2 starts at 0.005 mV.
- In the two runs with signed figures sample 2 reads -1.25 and -1.02 mV with different time points and solvers, and every edge spanned by at most 0.50 ns. The spread between runs, up to 0.7 mV, is as large as the miss itself. With the fine marks twice as dense, sample 2 still read -0.81 mV and a gain of 4.23 V/V over the first 2 mV against 4.64 V/V to 20 mV (282,000 iterations, 725 s). What we read is a lower gain within a few mV of zero output. There each coil current reverses in every period, and whether an edge is switched soft or hard depends on tens of mA of common-mode current (gain taken near zero input, above), which is the likely cause. It was not traced edge by edge. The common-mode ring of the bench load was 1.4 to 24 mA in the trimmed windows of the channel runs.
- Not fixed. The check now runs outside CI in `make known-answer` (recorded runs), and its item stays in signoff/pending with the figures above. A known answer that isolates the simulator's error from the channel's own small-signal behaviour would need the channel's transfer through zero, which was not run.

## Trim step over the limit at ss_hot

Once pwm_comparator was redrawn for layout, its trim step was 1.30 mV at ss_hot against 1.25 mV (comparator bench, schematic), and the first layout gave 1.24 mV extracted.

- Cause: each DAC sink was one kit instance with nf equal to its number of units. The kit models a W 64 nf 64 device as one wide device, with 1.3 to 1.7 times the current of 64 single W 1 units (ss, -40 C, VGS 0.9 to 1.2 V). The bits were neither binary nor what is drawn.
- Fix: one W 1, L 8 instance for every unit, as drawn, and 42 reference units in place of 40. The step is 0.816 to 1.175 mV extracted (0.819 to 1.188 mV on the schematic) over the four corners.
- The separate units made a power run at tt take 13.6 minutes against 8.5. The netlist that the benches simulate now merges exactly parallel transistors of the extraction into one instance with m and mult (tools/merge_parallel.tcl, with its tests). The kit scales each instance's mismatch by 1/sqrt(mult), so a merged group keeps the spread of its units' sum. The comparator bench at tt gave a step of 0.978 mV, 13.97 mV of hysteresis and a delay of 19.58 ns with the merged netlist, the same as with Magic's.

## Comparator delay after the first extraction

The first pwm_comparator layout gave a delay of 49.8 ns at tt and 61.1 ns at ss_hot (comparator bench, extracted), against 50 ns.

- Cause: one trunk column carried every core net, which put 44 to 55 fF on a, b and o5.
- Fix: each core trunk stands among its own net's pins and the rows were reordered, which gives 17 to 23 fF on those nets and 19.6 ns at tt and 23.7 ns at ss_hot.

## Layout checks of pwm_comparator

- KLayout's hvi.2a: the tap cells at the ends of the tap strips sat 0.38 um from the strips' thick-oxide marker. They were dropped and the strips tied at both ends.
- LVS found a floating gate: the kit's generator alternates the gate contacts of short multi-finger 1.8 V devices, which left one gate of MO2N open. MO2N is drawn as two devices.

## Dead time close to its floor at ff_cold

The dead time ran from 9.25 ns at ff_cold to 21.53 ns at ss_hot (deadtime bench, schematic), 1.25 ns above the floor of 8 ns.

- Cause: the sense inverters at the RC ramps were minimum length, and their trip point moved from 0.475 of VDD18 at ff_cold to 0.554 at ss_hot, which stretched the ss_hot end by about 3.8 ns on top of the RC spread.
- Fix: long-channel sense inverters (PMOS W 2 L 1, NMOS W 1 nf 2 L 1) hold the trip at 0.45 to 0.52 of VDD18, and the HS delay resistor is 8 um shorter than the LS one, because the HS switch turns on later through its driver. The corner spread fell from 2.33 to 2.0.
- Removing the estimated wire loads moved ff_cold from 11.15 to 9.27 ns, because each slow sense output had carried 10 fF. The resistors were then set on the extracted layout to 116 and 108 um. The extracted deadtime_gen gives 10.99 ns at ff_cold and 22.05 ns at ss_cold, with about 3 ns of margin at each end. A configuration with four mismatch samples a corner gave 10.97 and 22.29 ns.

## Layout checks of deadtime_gen

- The first `signoff run signoff/deadtime_gen.toml` failed the dead_time row because the level shifters, drivers and half-bridges of the bench were listed cells with no layout. The configuration lists deadtime_gen alone, and the bench includes the other netlists, which signoff replaces with its own copies where a configuration lists them.
- A resistor snake segment off the 10 nm grid extracted 0.6% long (116.69 um for 116). The script rounds every segment to 10 nm.

## Trimmed offset with the extracted comparator

Once pwm_comparator and deadtime_gen were simulated from their layouts, the trimmed offset missed its limit in CI: 11.79 mV at ss_cold sample 1 and 10.56 mV at ss_hot sample 3, against 3.02 mV at worst on the schematic, whose DAC bits were nf devices that the kit models with up to 1.7 times the current of the drawn units.

- Seen: with three mismatch samples of the comparator bench at ss_cold, the step across the major carry (codes 62 to 66) was 0.63 to 0.87 mV against 0.82 mV without mismatch, a DNL of up to 0.9 LSB. The comparator's fall-minus-rise delay at 10 mV overdrive moved by 1.2 ns between codes 64 and 34, about 2 mV at the load.
- Attempt: DAC units of W 0.5, L 16 in place of W 1, L 8, the same area at twice the overdrive. The carry step with mismatch became 0.71 to 0.73 mV. The worst runs gave 8.0 and 11.49 mV at first, and 2.99 and 10.63 mV in CI once the ocp_sense filter had been added. A device added anywhere moves every later mismatch draw, so a sample's figure changes with an unrelated edit of the netlist.
- Cause, found later: the figure was numerical. Both the offset windows and the trim codes were right, but the channel runs resolved a comparator edge only to the 12 to 50 ns time step, so the mean load voltage over the window was set by where the steps fell (Offset read between coarse steps, below).

## Offset read between coarse steps

A 10 mV offset at the load is 5.7 ns of duty in a 2.86 us period, but the channel runs resolved a comparator edge only to the time step. At ss_hot the step across a comparator edge had a median of 36 ns, and both comparators usually flipped in the same step, so a symmetrical case read exactly zero. The same ss_hot sample read -40.4 mV in Run with CI's settings, +0.26 mV with a smaller chgtol, -12.6 mV with a 5 ns maximum step and -14.8 mV with XSPICE's own trtol of 1.

- Cause: a comparator output holds a few fF. Under the truncation-error control a 50 ns step across its edge is accepted, and the control only refines an edge once a time point already lies inside it. A step that large can also carry the hysteresis latch over early: at ss_hot sample 1 the rising edges of both comparators came at about 2150 ns into the period whenever a 50 ns step ended there, and at 2208 ns whenever the edge was resolved.
- Tried: a copy of each comparator output onto 100 pF through a VCVS, for the step control to see. It changed nothing (50 ns steps across the edges), since the tolerance scales with the copy's own charge. A breakpoint grid of fixed width over the windows would have needed about 150 ns a cluster for the untrimmed edges at every corner, nearly doubling the run, and a pwl grid altered during a stopped run is not honoured after `resume`.
- Fix: the edge grid of the channel benches (benches/harness/edge_grid.inc). XSPICE buffers copy every comparator edge one period later as a burst of digital events, at -40 to -16 ns every 8 ns and at -12 to +4 ns every 2 ns, and a dac_bridge puts a time point at each. The next edge of the same sense falls inside its burst and is spanned by a step of 0.3 to 0.7 ns. An edge that comes earlier is seen at the burst's first point, so the grid locks within two periods. It is raised 3 periods ahead of each window and is off elsewhere. Tolerances and the 50 ns maximum step are unchanged.
- Cost: at tt the channel bench took 43,400 to 44,800 points and about 230,000 Newton iterations for 392 us (5.2 a point), against 23,100 points and 170,000 iterations without the grid, and 550 to 620 s of CPU time with four to seven runs on the machine.
- Check: each channel bench prints the longest step across a comparator edge in each window, and the rows channel_edge_step and signal_edge_step hold it to 1 ns (0.32 to 0.53 ns and 0.43 to 0.50 ns in CI at commit ad1dbd0). The known answer at 2 mV is missed by one of its two samples (Known answer off by more than 1 mV, below).

## Offset window across the input release

The offset window began 4 periods after bridge start, but the input short opens 16 periods after it, so 12 of the 20 periods were read with the inputs disconnected and the rest across the release.

- Fix: both passes read the offset over 20 periods from 8 periods after the input short opens, with the inputs connected at zero differential (benches/measure/run_offset.inc). The trimmed pass also prints the mean over the 4 periods before the release. A short that never opens, or that closes again inside the window, fails the run. The channel bench now runs 392 us, with the second reset 69 periods after the first, so every event of the trimmed pass lies 69 periods after its counterpart in the untrimmed one.

## Offset budget after trim

The trim leaves three terms at the load, each scaled by VDD5 over the triangle's amplitude (2.5 at tt, 3.3 at ss_hot).

- Search residual: the search leaves each comparator within one DAC step, so the two sides differ by up to one step. The step is 0.815 to 1.164 mV (pwm_comparator extracted, its own configuration), which is up to 2.9 mV at tt and 3.8 mV at ss_hot.
- Common-mode term: the change of the preamplifier's differential output when the input short opens, which the trim cannot see. It was 0.91 to 2.19 mV at the preamplifier output before the calibration short held the Rin ends at the pins' common mode (up to 7.2 mV at the load at ss_hot), and is now -0.050 to +0.048 mV (0.17 mV at the load at most), preamp bench with 3 samples at 4 corners.
- Timing mismatch of the two sides: comparator delay, hysteresis, dead time and driver mismatch act only with the bridge running, so the search cannot see them. No run of its own has separated this term yet. The trimmed pass prints the offset over the 4 periods before the release beside the one in Run, and in the 11 finished CI runs the two differed by -0.4 to +4.2 mV (ss_cold sample 2: -6.38 mV before the release, -2.14 mV in Run).
- Seen in CI at commit ad1dbd0 (both blocks extracted, 4 corners and 3 samples, 1.5 V input common mode): 0.25 to 2.14 mV after trim in 11 runs, with 4.7 to 98.4 mV before it, and the twelfth run stopped (Channel run stopped in the trimmed window, below). At 1.0 V input common mode `make offset-cm-low` gave 0.06 to 1.91 mV (doc/recorded_runs.md). The largest sits below the search residual's bound, and the three terms together stay under 5 mV at ss_hot.

## Co-simulation time reversal in the ocp bench

In one CI run the ocp bench at ss_hot printed "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI" at 60.04 us, so signoff voided the run and both overcurrent rows had no value at that corner. The bench at commit db8ce45 fails the same way at 60.035 us.

- Cause: the asynchronous fault latch. The trip output crossed inside a 5.5 ns step ending at 60.0352 us, so ocp_a reached the controller at 60.0362 us. The next step was accepted beyond 60.0372 us, and only then did d_cosim run Icarus over it and find fault and bridge_en changed at 60.0362 us, more than its 1 ns output delay before the step's end. d_cosim then cut the accepted step back to a third of the delay after the output. ngspice rejected the shorter first-order step on truncation error and accepted 60.0354 us, behind Icarus, which cannot step back. Any controller output found more than 1 ns after its input edge can do this, at any corner. `irreversible=1` is d_cosim's default and cannot help, because the cut-back is d_cosim's own request.
- Fix: in the co-simulation wrapper, XSPICE buffers copy clk, rst_n, ocp_a and ocp_b 0.5 ns late into a dac_bridge that drives nothing. A dac_bridge sets a time point at each input event, so the first point after every edge that can change an output is at most 0.5 ns later, and no step is ever cut back. cal_en, cmp_a and cmp_b are sampled only on clk. The controller's outputs still follow their input edge by exactly 1 ns.
- Test: tests/cases/cosim_fault_edge.sp places a charge that is exactly quadratic at the ocp_a edge. With the old wrapper ngspice fell behind Icarus for every slope from 300 to 1e5. In the ocp bench at ss_hot the largest gap from any of the 639 marked edges to the next point is 0.5 ns.

| Corner | trip_a (A), before and after | response_ns before | response_ns after | Newton iterations before / after |
|---|---|---|---|---|
| tt | 1.3177 | 79.57 | 80.02 | 79,260 / 87,946 |
| ss_hot | 1.3245 | 91.36 | 91.46 | 76,945 / 82,902 |
| ss_cold | 1.3264 | 76.99 | 77.60 | 80,041 / 86,702 |
| ff_cold | 1.3125 | 73.40 | 73.20 | 84,716 / 100,230 |

response_ns moves by up to 0.6 ns because the trip edge is read at the accepted points. In channel_signal at tt the controller gave the same 18 output changes within 44 ps, with codes 52 and 52, and the run took 3% more points. These figures come from `signoff sim` runs of the schematic channel with both blocks extracted, before the preamplifier change below.

## Calibration short blind to the input common-mode current

While in_short was high the Rin ends were shorted together but left floating, so Rin and Rf carried no common-mode current during the trim and the input pair sat at VCM. In Run, at 1.5 V input common mode and 5 V, about 17 uA flows in each Rin/Rf pair, and the pairs' ratio mismatch turns it into an offset the trim never saw.

- Seen: the preamp bench's short_to_run_mv (Run minus Short, 1.5 V common mode, zero differential) read 0.91 to 2.19 mV at the preamplifier output in 3 mismatch samples at tt, ss_hot, ss_cold and ff_cold. At the load that is up to 7 mV at ss_hot.
- Fix: while in_short is high the Rin ends are also switched (M42 to M45, about 100 ohm) to mid, the midpoint of a 1.1 kohm res_high_po pair (R14, R15) switched across the pins (M38 to M41, about 240 ohm). The pair is switched in only while in_short is high, because a pair stiff enough to hold mid would load the pins about 20 times harder than Rin in Run. mid sits 24 mV above the pins' common mode at tt, so the Rin current in the trim is within about 2.5% of Run's. 0.3 V at the pins through 100 ohm a side draws 87 uA and moves the output by at most 0.0012 mV (short_signal_mv).
- After: short_to_run_mv is -0.050 to +0.048 mV at the same corners and samples (-0.072 to +0.036 mV on the draws of the devices that were there before, since the redraw wrote the devices in another order, which moves every draw). What is left is the preamplifier's own offset times the resistance between each Rin and its source in Run: -0.109 to +0.004 mV at 2.5 V input common mode, where no common-mode current flows, and in one sample -0.091 mV falling to -0.031 mV with a 0 ohm source.

## Input-short figure read on a latched operating point

The preamp bench's S1 residual came from an operating point with both outputs at VDD5 at ss_hot (nominal and every sample) and in two of three samples at tt. With the Rin ends floating, the sum nodes followed the outputs, so outputs at VDD5 turned the PMOS pair off and nothing pulled them down again. The residual read 2e-8 mV because both outputs sat at the rail.

- Fix: with the Rin ends held at the pins' common mode the sum nodes sit at (2 x pin CM + output)/3 as in Run. No short-mode operating point latched at any CI corner, sample or crossing, and the output common mode stayed within 5.2 mV of vcm (17 mV at 3.0 V with 0.5 V input). The bench prints short_cm_error_mv beside the residual and voids a run whose short is more than 250 mV off vcm. short_signal_mv takes the preamplifier's own offset out of S1. Whether a start-up transient could reach the old latched state was not checked.

## CMFB phase margin read on part of the loop

The bench opened R5, R6 and R11, so cm_phase_margin_deg left out the input pair's positive common-mode path through Rf (own_cm_loop_gain 43 to 84).

- Fix: metal links R12 and R13 (m1, W 1, L 2, 0.25 ohm) between the second stage and the outputs are the loop's test point. The bench puts a 0 V series source and a current source across each, injects the same signal in both lines, once as a voltage and once as a current, with R5, R6 and R11 closed and both comparators as load, and combines the runs by Middlebrook's double injection (benches/measure/double_injection.inc, seven test cases).
- After: 81.0 to 87.8 deg at the four CI corners with 3 samples (89.3 to 94.8 deg from the old break), crossing at 4.5 to 7.8 MHz with a low-frequency loop gain of 10,600 to 25,000. At tt a voltage injection alone read 42,900 at 100 Hz and a current injection alone 22,300, against 15,500 from both.

## Late overcurrent crossing lost at 3.0 V

In `make crossings`, ocp_block with the old ocp_sense never tripped on a crossing 50 ns before HS turn-off at tt_3v0, ss_cold_3v0 and ff_cold_3v0.

- Cause: the hold switch MH opens only once gp reaches about 1.1 V, which at 3.0 V is about 60% of the HS overdrive. The sense current has fallen by then, and mg drops 6 to 9 mV (about 3.5% of trip), more than the 2% lean toward trip.
- Fix: a 5 pF MIM (CMD) on md. The mg step is now 0.2 to 2.5 mV at every corner. At the CI corners trip_a moves by less than 0.1 mA and the ocp response grows by 0.7 to 4.3 ns. The crossings meet ocp_late_trip (at most 87.4 ns) and ocp_no_false_trip at all twelve corners (doc/crossings.md).

## Trim step over the limit at ff_hot_3v0

In `make crossings` at commit 2c3733b the comparator bench on the extracted pwm_comparator gave a trim step of 1.327 mV at ff_hot_3v0, against 0.75 to 1.25 mV. Every other crossing gave 0.815 to 1.231 mV. At the load one step is 2.8 mV there, so the offset row keeps its margin.

- Cause: the DAC units mirror a fixed share of the 10 uA bias (XMBD into 42 reference units), while the input pair's transconductance falls when hot. The step grows from 0.945 mV at ff_cold_3v0 to 1.327 mV at ff_hot_3v0, and 3.0 V adds 4 to 10% against 5.5 V. CI has no fast and hot corner.
- Not fixed yet. 45 reference units instead of 42 would give about 0.76 to 1.24 mV over the crossings, which leaves little margin at either end. A unit current that tracks the pair's transconductance would remove the temperature term. Either is a change to the drawn cell, and the item stands in signoff/pending.


## Fault latch set only by an edge

The fault latch of cal_ctrl took its clock from trip (ocp_a or ocp_b). A trip that is already high when reset is released makes no edge, so fault stayed clear and the bridge started into an overcurrent. The case came up while the flow's constraints were written for the latch.

- Fix: a second register, fault_level, takes the level of trip at every clock, and fault is the OR of both registers. An edge of trip still clears bridge_en with no clock in the path.
- Test: the logic bench holds a trip across reset release and expects fault by the first clock. The flow still closes with it (6.78 ns of setup and 0.142 ns of hold slack).

## Model run stuck before Run

The first run of the channel model never left Settle. rst_n started low from an initializer, so the asynchronous reset of the fault latch saw no edge, fault stayed unknown, and the sequencer, which waits on the synchronised fault, never advanced.

- Fix: every testbench of the logic drives rst_n from unknown to low at 1 ns, as a power-up does. The silicon resets on the level, so only simulation needs this.
- Test: the reset test counts every unknown output after such a reset.

## Planted dead-time fault that stopped the model bench

The first planted fault meant to move a figure of the model lengthened the latch loads of level_shifter from L=1 to L=20. The model's dead-time run read 46.7 ns at tt, enough to raise the model's THD+N past 3%. The same cell also shifts the clock, hold and short controls, so the transistor gain run at tt saw no comparator edge in its windows and the model bench stopped instead of failing its row.

- Slips in the gate drivers move the dead time too little. A second stage 10 times weaker in either driver added 0.8 to 1.0 ns at tt.
- Fix: the planted fault halves the triangle's integrating capacitor. The triangle run reads 3.92 Vpp at tt, and the gain at typical falls out of its 4.0 to 5.0 V/V.

## Channel bench past its time-out on a slower machine

CI at commit b5a8119, whose change was to documents only, failed on a machine about twice as slow per thread as before. The channel bench at tt sample 1 passed its 20-minute time-out with eight runs on eight cores, and CI took 4169 s and 468 CPU minutes (4006 s in the CI run of the same commit on another machine).

- Where the time went: the two-pass channel bench at tt sample 1, alone on the machine, stopped and resumed at each stage (ngspice `stop when` and `resume`; its trimmed offset read 1.92 mV against 2.04 mV unstopped): 1025 CPU s for 392 us, 551 s in the untrimmed pass and 474 s in the trimmed one. The untrimmed window with the edge grid ran at 5.2 CPU s per simulated us (225 points a us, 4.9 Newton iterations a point), the trimmed window at 3.9, Soft start at 2.6 (8.2 iterations a point) and calibration at 0.95. An iteration took 3.6 to 5.4 ms, 72% of it in device loading (4,315 equations, about 760 kit MOSFETs).
- Tried: device bypass (`.options bypass=1`, off by default in ngspice). The power bench at tt took 528 CPU s against 700 s in the same conditions, but read 4.503 V/V against 4.628 V/V, 88.11% against 87.56% and 4.609 mA against 4.686 mA. A solver option that moves the gain by 2.7% is not taken, so bypass stays off.
- Fix: the channel bench in CI runs the trimmed pass alone, with reset released at 2 us and cal_en high, over 194.86 us. The printed row offset_untrimmed, which gates nothing, comes from `make offset-untrimmed`, which runs the same deck with untrimmed_pass = 1 (the untrimmed pass first and the trimmed pass 69 periods later, as before) at every corner and sample, and stands in signoff/pending. `make offset-cm-low` and the channel of `make crossings` keep both passes. A trim from the cold start finds the same codes as the second calibration of the two-pass bench: 97/63, 81/94 and 60/57 for samples 1 to 3 at tt. In a `signoff sim` of the channel at tt, with four other channel runs on the machine, each run took 552 to 620 CPU s, against 1158 s for sample 1 in a `signoff sim` of the two-pass bench at commit b5a8119 (three runs), and the rows read 1.82 mV, 55.14 us and 0.43 ns.
- Result: CI at commit 8fe4e8a on the slower machine passed with three SIGNOFF PASS verdicts in 3354 s and 352 CPU minutes. A channel run took 570 to 713 CPU s, a power run 805 to 882 s. Every trim code was that of the two-pass bench but one: ss_hot sample 3 trims comparator A to 59 from the cold start against 60 in the second calibration, one step, which moves its trimmed offset from -0.03 to -3.50 mV, the worst of the 12 runs and within 10 mV. CI's 200 CPU minutes and 30-minute aim are not met on this machine, and the run_time item in signoff/pending holds the figures.

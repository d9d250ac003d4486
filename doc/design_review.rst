Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and the first channel was reviewed again once it ran end to end. A second reading of the plan added two cases (S1 and S2), and the drawn channel was reviewed once more (rows 24 to 28). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 1.8 V clock at 1.62 V into the triangle's 0 to VDD5 inverter leaves its PMOS on, so the triangle runs to a rail. tri_hold and in_short fail the same way.
     - Serious
     - level_shifter on clk, tri_hold and in_short, with 5 V-level ports on triangle_gen and preamp.
     - triangle bench at ss_cold (1.62 V logic), channel and power benches reaching bridge start and Run at every corner.
   * - 2
     - A gate-delay dead time moves 0.68 to 2.05 times over corners and reaches 28 ns at ss.
     - Serious
     - Delay from a res_high_po resistor and MIM capacitor, switch counted off below 0.7 V.
     - dead_time row at every corner on the extracted deadtime_gen, the planted layout fault (capacitor plates on the charge trunks, caught by LVS) and the planted circuit fault (LS driver pull-downs a tenth of their width, caught by the dead_time row).
   * - 3
     - One iocp pin into two diode inputs halves the reference, so the trip falls to 0.65 A and the power bench ends in Fault.
     - Serious
     - iocp enters bias_gen once and is mirrored to iref_a and iref_b.
     - ocp bench with the channel's bias_gen, power bench failing on any fault.
   * - 4
     - A trip-level crossing 42 ns before HS turn-off dies with the sense current and the bridge is off 1.95 us after the crossing.
     - Serious
     - ocp_sense holds an above-trip decision across HS turn-off (see 20).
     - ocp bench phases with the crossing late in the on-time.
   * - 5
     - Reset from Run left the triangle up to 1 V from VCM and the first search decision of A was wrong.
     - Serious
     - Hold shorts the integrating capacitor and freezes the servo.
     - triangle bench hold error, recorded reset-during-run run (both calibrations give the same codes, triangle within 0.11 mV of VCM at the first decision). The logic bench resets cal_ctrl in Settle, both searches and Run against the model, and each next calibration gives the model's codes again.
   * - 6
     - Release at a clock edge with a full first ramp starts the triangle half an amplitude off centre.
     - Serious
     - Half-strength first ramp after release.
     - triangle bench start_error_pct at every corner.
   * - 7
     - Load capacitors starting at a rail make the common mode ring through the power windows (supply current 8 mA wrong, efficiency 4.5 points).
     - Serious
     - Every bench starts the load capacitors at VDD5/2 and the power bench takes supply power from an energy balance of each window.
     - power and channel benches, recorded inrush run from 0 V.
   * - 8
     - Fault reruns and an optimistic channel rate would take CI to 73 to 110 minutes.
     - Serious
     - Three mismatch samples, merged power passes, faults aimed at short benches, channel rate measured.
     - CI wall time and the rate in the failure notes.
   * - 9
     - At ff_cold the triangle reaches 2.71 Vpp and the gain 3.33 against a floor of 3.2.
     - Moderate
     - res_high_po integrator, 2.0 Vpp at typical, every-corner window of 3.0 to 7.0 V/V.
     - gain row at every corner.
   * - 10
     - 25 mohm of metal inside the sense comparison moves the trip by 8 to 12% and takes it to 0.92 A.
     - Moderate
     - Kelvin tap at the HS drain, sense FET source at the HS device source, metal outside both taps.
     - ocp_trip row at ff_cold.
   * - 11
     - With VDD5 up and VDD18 absent the level shifters' latches settle by mismatch and a half-bridge can shoot through.
     - Moderate
     - Level shifters default to the off state without VDD18.
     - Recorded VDD18-late run and the level_shifter bench's VDD5 ramp without VDD18. The first cut failed (all four switches on while VDD5 passed 1.1 to 1.6 V, 953 mA). The default path is now a resistor and a MIM from VDD5, and the largest switch drive is 0.26 V at every corner.
   * - 12
     - At 3.0 V, ss, -40 C and 1.5 V input common mode the PMOS pair needs 3.05 V.
     - Moderate
     - Input common-mode range 0.5 V to VDD5 - 1.7 V.
     - preamp bench at the five 3.0 V crossings with 1.3 V input common mode and again at 0.5 V (``make crossings``, doc/crossings.md): phase margin 88.5 to 93.9 deg, GBW 8.9 to 16.4 MHz, input tail 0.27 V against 0.16 V saturation at ss_cold_3v0.
   * - 13
     - Bridge start with full input reached 0.84 A against a lowest trip of 1.0 A.
     - Moderate
     - Soft start keeps the input shorted for 16 clocks after bridge_en.
     - Recorded inrush run: 0.718 A peak at tt.
   * - 14
     - Gain rows said "calibrated channel" while the power bench runs with cal_en low.
     - Minor
     - Gain from two DC inputs, so the trims do not enter.
     - power bench.
   * - 15
     - The untrimmed window started about 3 us after the bridge.
     - Minor
     - Windows start 4 clocks after bridge_en, found from the run.
     - channel bench.
   * - 16
     - The ocp bench cannot be shorter than 40 us.
     - Minor
     - Accepted. The bench clocks the controller in a 10 MHz burst at the start of each phase, so bridge_en comes 24 clocks after reset within 3.3 us.
     - ocp bench.
   * - 17
     - "Bridge off" was read from the freewheeling current.
     - Minor
     - Defined at the gates (all four under 0.7 V).
     - ocp bench.
   * - 18
     - 60 us of the power bench had not finished after 66 CPU minutes.
     - Serious
     - ``set xtrtol=7`` and trapezoidal integration.
     - power and channel benches in CI, rate in the failure notes.
   * - 19
     - With cal_en low the triangle was released before VCM settled, the mid level sat 230 to 330 mV low and the common mode rang through every window.
     - Serious
     - The controller releases the triangle 20 clocks after reset release with cal_en high or low.
     - power and channel benches print the mid-level error at bridge start and the common-mode ring in each window. The idle current is an energy balance.
   * - 20
     - A crossing 50 ns before HS turn-off never tripped, and the ocp bench's first phase never reached the trip level.
     - Serious
     - ocp_sense has its own comparator bias, and a 2% lean toward trip is steered into the sense load while HS is off, so a held value at the trip level completes the decision.
     - ocp bench phases with leads of 5 to 200 ns at 20% and 50% duty, and the project rows ocp_late_trip and ocp_no_false_trip on ocp_block, which crosses a level found on a ten times slower ramp at the same leads.
   * - 21
     - Dead time at ff_cold is 9.25 ns against a floor of 8 ns.
     - Moderate
     - The sense inverters have long channels, so their trip point moves less over corners, and the HS delay resistor is 8 um shorter than the LS one to even out the HS driver's later turn-on. The resistors were set on the extracted layout (116 and 108 um). The corner spread fell from 2.33 to 2.0.
     - dead_time row at every corner on the extracted deadtime_gen, in signoff/denbtl.toml and in deadtime_gen's own configuration: 10.99 ns at ff_cold to 22.05 ns at ss_cold in CI.
   * - 22
     - Leaf schematics are grids of labelled devices.
     - Moderate
     - pwm_comparator and deadtime_gen are redrawn with wires inside each functional group, net labels only between groups and for ports, and the reason for each size beside its device. The other leaves are unchanged.
     - Reading the sheets of cells/pwm_comparator.sch and cells/deadtime_gen.sch, and LVS of both layouts against them.
   * - 23
     - The channel's run time changed tenfold with the way the input common mode was driven.
     - Serious
     - Two causes were found and cured in the circuit. At ff_cold the kit's 1.8 V NMOS model needs twice the Newton iterations in fingers of 1 um and wider, so those devices are now 0.5 um fingers. In the dead time with reverse coil current the HS driver's single 600 um PMOS put its whole junction current through one body network of the model, and the simulator stalled with steps of 1e-17 s. No driver device is now wider than 100 um in one instance. ocp_block drove the gates through 0.2 ohm, and trap rang on the 20 ps gate time constant at ss_hot. It now drives them through 2 ohm.
     - power bench at ff_cold, recorded inrush run, and a half-bridge deck with both drivers and a coil at -0.7 A (runs recorded in the failure notes). ``make input-arrangement``: the power bench's first pass with each input arrangement, 8.13 and 8.17 iterations per point at tt. ocp_block at every corner in CI. Iterations per point and rates are in the failure notes.
   * - 24
     - A comparator edge is resolved only to the time step (36 ns median at ss_hot, up to 50 ns), both comparators often flip in the same step, and the trimmed offset in CI read anything from -40 to +0.3 mV for one sample as the step settings changed. A 50 ns step can also flip the hysteresis latch early.
     - Serious
     - The channel benches lay an edge grid over their windows (benches/harness/edge_grid.inc). XSPICE buffers copy each comparator edge one period later as a burst of digital events, at -40 to -16 ns every 8 ns and -12 to +4 ns every 2 ns, and a dac_bridge puts a time point at each, so the next edge of the same sense is spanned by a step under 1 ns. Tolerances and the maximum step are unchanged, and the grid loads no node of the IP.
     - Every offset bench prints the longest step across a comparator edge in each window, held to 1 ns by the rows channel_edge_step (every corner, 3 samples) and signal_edge_step. Known answer outside CI (``make known-answer``, recorded): 2 mV at the pins against the prediction of the gain from 0 and 20 mV, row known_answer (1 mV) of runs/recorded.toml, missed by sample 2 at 1.02 mV and pending.
   * - 25
     - The offset window began 4 periods after bridge start, so 12 of its 20 periods had the inputs shorted and the rest straddled the input release.
     - Serious
     - Each pass of the channel bench reads the offset over 20 periods from 8 periods after the input short opens, with the inputs connected at zero differential, and print the mean of the 4 periods before the release beside it. The bench fails if the short never opens or closes again inside the window.
     - channel bench at every corner with 3 samples (offset_trimmed in CI, offset_untrimmed in ``make offset-untrimmed``, recorded), and the measure's cases channel_offset_no_release, channel_offset_short_recloses and channel_offset_trimmed_only_no_run.
   * - 26
     - While in_short was high the Rin ends were shorted but floating, so the trim never saw the common-mode current of Rin and Rf (17 uA a pair at 1.5 V), which the pairs' ratio mismatch turns into an offset: 0.91 to 2.19 mV at the preamplifier output over 3 samples at 4 corners, up to 7 mV at the load at ss_hot.
     - Serious
     - While in_short is high the Rin ends are held at mid, the midpoint of a 1.1 kohm res_high_po pair switched across the pins, 24 mV from the pins' common mode at tt. The preamplifier was redrawn with wires inside each group. The offset budget in the failure notes is made from the runs.
     - preamp bench short_to_run_mv and the stretch row preamp_short_to_run (4 corners, 3 samples): -0.050 to +0.048 mV. Channel bench offset_trimmed at every corner with 3 samples at 1.5 V input common mode in CI, and at 1.0 V in ``make offset-cm-low`` (recorded). S1 in channel_signal with two mismatch samples, with its trim codes held to those of the same sample without the signal (row signal_trim_codes).
   * - 27
     - The CMFB phase margin was read with R5, R6 and R11 open, leaving out the input pair's positive common-mode path through Rf (own loop gain 43 to 84).
     - Moderate
     - Broken at the outputs across metal links R12 and R13, both paths closed, comparators as load, by voltage and current injection (Middlebrook's double injection): 81.0 to 87.8 deg, crossing at 4.5 to 7.8 MHz, with first_stage_cm_gain and own_cm_loop_gain printed beside it.
     - preamp bench at every corner (row preamp_cm_phase_margin), the double_injection cases of ``make test``, and the crossings.
   * - 28
     - A co-simulation time reversal voided the ocp bench at ss_hot in one CI run.
     - Moderate
     - The fault latch set fault more than d_cosim's 1 ns output delay before the end of the step that found it, d_cosim cut the accepted step back, and ngspice rejected the shorter step and fell behind Icarus. The wrapper now puts a time point 0.5 ns after every edge of clk, rst_n, ocp_a and ocp_b, so each output is found within the delay and no step is cut back. The controller's timing is unchanged.
     - tests/cases/cosim_fault_edge.sp (the old wrapper fell behind Icarus there). The ocp bench at commit db8ce45, ss_hot, voided before and 1.3245 A and 87.0 ns after. Every bench with the controller at every corner in CI.
   * - 29
     - The offset or the gain fails with unequal source impedances at inp and inn, clock duty away from 50%, or a temperature away from the trim's.
     - Serious
     - Stated as operating conditions in the datasheet and README.
     - None, documents only.
   * - 30
     - On a machine twice as slow per thread, the two-pass channel bench passed its 20-minute time-out and CI failed.
     - Serious
     - CI runs the trimmed pass alone; ``make offset-untrimmed`` runs both passes for the printed untrimmed row.
     - CI at commit 8fe4e8a: 3354 s, three SIGNOFF PASS; recorded run at d3d737f.
   * - S1
     - A signal present at power-up is trimmed in as offset, because the short cannot remove it through the source resistance.
     - Serious
     - Already handled: the preamp opens a series switch between each pin and its Rin during the short, and the short sits on the Rin side. Since finding 26 the pair across the pins carries the differential while the Rin ends sit at its midpoint.
     - channel_signal bench with two mismatch samples, 0.3 V at the pins through calibration: the offset in Run on an edge-resolved window (row offset_signal_at_calibration) and the trim codes against the same sample trimmed without the signal (row signal_trim_codes).
   * - S2
     - A crossing 50 ns before HS turn-off is missed until the next period.
     - Serious
     - Same fault as 20.
     - ocp_late_trip and ocp_no_false_trip rows, ocp bench lead sweep.

Datasheet
=========

Every figure below comes from transistors with the kit's models, junction areas from the device widths and estimated wire loads, with no mismatch unless a sample count is given. Each names the bench that made it. The vcdl is drawn, and from commit 45b4716 on the sign-off simulates its extraction (capacitance only, the reduced netlist that make layout writes) in every bench that holds it, while hand runs of the Tcl benches still simulate its schematic. Figures that name the clean-clone run of 45b4716 therefore come from the extracted line with every other block as schematic, and figures that name earlier runs come from the schematic line. The lock time, the lock range and the residual skew after calibration come from the behavioural model, fitted at each corner to the schematic's block runs, and say so. Corners: tt is 1.2 V and 25 °C, ss is 1.14 V and 125 °C, ff is 1.26 V and -40 °C. Hand runs of a bench (`CORNER=ss tclsh benches/loop.tcl`, for example) and the sign-off run use the same decks and give the same figures. The sign-off run named here is a clean-clone run of .ci/run on commit f3a4e8a (54 minutes on 8 cores, 11 of them for the planted faults), which ended SIGNOFF OPEN with every failing row on the pending list. The behavioural model names the later clean-clone run of 2941beb (32 minutes and 209 CPU-minutes on 8 cores, SIGNOFF OPEN, both planted faults caught), and the closed loop, the model, the select, pdcp, ampmux, window and reset benches and the power bench name the clean-clone run of 346047d (62 minutes and 427 CPU-minutes on 8 cores, SIGNOFF OPEN, 51 of 57 spec items with every failing row on the pending list, both planted faults caught, 355 tests passed), with the stacked and raised window ceiling and the lengthened pump biases. Rows that name another run say so.

Closed loop
-----------

The whole transistor deck (spice/dll_core.sp, every block of the plan) runs from preset at 533 MHz with DLL_RSTN and TRIM = 32 driven at the IP's boundary through 200 Ω and the input clock through 50 Ω with 60 ps edges, at a maximum step of T/100, and through a 100 ps reference step at 210 ns (benches/loop.tcl, about 262 ns).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure (loop bench, 533 MHz, clean-clone sign-off run of 346047d)
     - tt
     - ss
     - ff
     - Limit
   * - loop chosen
     - 1
     - 1
     - 2
     - 
   * - lock time from the IRESET release to within 30 ps, ns
     - 29.4
     - 46.3
     - 23.7
     - 
   * - largest phase error at the detector inputs, 50 reference cycles before the step, ps
     - 5.16
     - 11.16
     - 1.75
     - 30
   * - mean phase error over the 50 comparisons before 209.5 ns, ps (run of 2941beb, before the duty corrector)
     - +5.1
     - -4.5
     - +2.2
     - 
   * - VBP in lock, V
     - 0.681
     - 0.590
     - 0.670
     - 
   * - DOUT against the CLKP/CLKN crossing, code 32, ps
     - -13.5
     - -35.8
     - -4.2
     - ±50 (project row)
   * - FCLK duty in lock, %
     - 50.64
     - 51.04
     - 50.21
     - 
   * - INWIN high over the same 50 cycles, %
     - 100
     - 100
     - 100
     - 
   * - supply power in lock, mW
     - 5.72
     - 4.90
     - 8.66
     - 

The error is held against the reference edge that the chosen loop aims at, with edges counted from the release, so a lock at twice the period reads as a full period of error. The detector's error follows the difference between the edge rates of REFCLK and LCLK, about 0.45 ps for each picosecond by which LCLK is slower, and sits near -12.5 ps with equal edges at tt (hand runs of copies of the pdcp deck with other drivers and loads, pump balance at 0.9 µm, not part of the sign-off). Before LCLK and LCLKB carried the 30 fF load that matches REFCLK's, LCLK rose 14 ps faster at tt and the loop held a steady 20 to 24 ps. With the load match and the pump's balance re-sized on a pdcp bench driven like the core, the loop holds 3 to 12 ps. Its mean error in lock still differs from the pdcp bench's figure at the same VBP by +8.3, -6.2 and +3.0 ps at tt, ss and ff, and a switching line on VBN in a copy of the pdcp bench moved that bench by less than 0.6 ps, so the cause is open (pending row loop_offset). DOUT now leads the pins by up to 28 ps at code 32, which the skew calibration takes out. The paragraph's earlier figures are from the sign-off run of f3a4e8a, where the loop ran at T/50 without the step, and the mean error row from the loop bench's error file of the sign-off run of 2941beb; the rest of the table is from the sign-off run of 346047d, with the lengthened pump biases and the raised window ceiling. Against the run of 28e10e3 the hold error moved from 6.21, 7.80 and 2.53 ps and DOUT from -7.1, -28.4 and +0.3 ps.

lock_transient.png plots VBP and the phase error at the detector inputs against time at the three corners (loop bench, clean-clone sign-off run of 346047d, drawn by scripts/plots.py).

Phase step, model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the transistor loop has held lock for at least 50 reference cycles, the input steps 100 ps late at 210 ns, and the loop bench runs the behavioural model, fitted at the same corner from its own block runs at 533 MHz, through the same step. Since the stepped input reaches the feedback one period later through the line, the stepped comparison's error equals the step on both (about -100 ps); the bench compares the loop's own response instead: the VBP kick of the stepped comparison and the comparisons for VBP's excess to fall to a tenth of the kick, each less VBP's trend over the eight comparisons before the step (row model_agree, the larger of the two differences as a percentage of the transistors' figure). The transistor run is at T/100 and takes about 6.5 minutes of CPU a corner, the fit and the model's step about 7 more.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (loop bench, clean-clone sign-off run of 346047d), transistors / model
     - tt
     - ss
     - ff
   * - VBP kick of the stepped comparison, mV
     - 1.196 / 1.226
     - 1.621 / 1.576
     - 3.616 / 3.665
   * - comparisons for VBP's excess to fall to a tenth
     - 5.46 / 8.18
     - 10.41 / 11.74
     - 9.97 / 10.25
   * - error of the comparison after the stepped one, ps
     - +25.3 / +6.4
     - +12.9 / +1.5
     - +11.3 / +14.2
   * - step_err_pct, % (limit 20)
     - 50.0
     - 12.8
     - 2.8

With the pump's cascode-bias diodes lengthened the transistors' decay at tt quickened from 10.38 to 5.46 comparisons (clean-clone runs of 28e10e3 and 346047d) while the model's went from 9.98 to 8.18, so the row is unmet at tt (pending), and at ff it now agrees within 2.8 % where it read 21.2 %. A run with the model's pump gain interpolated over four of its eight levels read 52.5 % at tt, so the cause is not the fit's level count. On transistors a low phase 100 ps longer delays the next LCLK edge by 23 ps at tt with VBP held, which drains part of the kick in the first comparison; the model's line has no such memory of its input, which the larger error of the comparison after the step also shows. step_response.png plots both responses at the three corners (same run).

Power
-----

The power bench (benches/power.tcl) locks the whole core at 600 MHz at tt from preset at three codes, and averages the supply power over the last 24 reference cycles of each lock run, in which DLL_RSTN rises at 4 ns and which ends at 128 ns. Two of the codes are 32 and 0. The third is the last code that picks loop 2, because there loop 2's lock point lies lowest above the preset and the cells draw most. The lock runs at codes 0 and 32 run first, and their loop-2 preset delays, taken as linear in the code, give a first guess: the last code whose preset delay plus a guard of 116 ps comes before the input's low time. Short runs of the same deck, in which DLL_RSTN rises at 4 ns and which end 38 ns later, about 2.6 ns after the enables are set, read LSEL at up to three codes nearest that guess and bisect whatever is left. At tt the guess is code 8, and two runs (codes 8 and 9) settle it, where the bisection from the ends took five. The bench fails unless the code found picks loop 2 and the code above it loop 1, no code read picks loop 2 above a code that picks loop 1, and the lock run at the code found picks loop 2 as well. The power still falls slowly after lock: a run ending at 116 ns read 6.377 mW at code 32 against 6.299 mW at 128 ns, and the last 24 cycles of a 140 ns run read a few microwatts above the last 50 of a 200 ns run (7.994 against 7.987 mW at code 8 before the window and pump changes below). Hand runs of the bench at tt on 8cda795 and on 1dbf628 read 6.295 and 6.299 mW at code 32, 7.583 and 7.584 mW at code 0 and 7.947 and 7.948 mW at code 8, for 1220 and 979 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (power bench, 600 MHz, tt, clean-clone sign-off run of 346047d)
     - code 32
     - code 0
     - code 8, the last loop-2 code
     - Limit
   * - loop chosen
     - 1
     - 2
     - 2
     - 
   * - largest phase error over the last 24 reference cycles, ps
     - 4.0
     - 7.4
     - 7.5
     - 30
   * - supply power, mW
     - 6.30
     - 7.58
     - 7.95
     - 8

The largest of the three is printed as total_mw. Code 8 reads 7.947 mW, 53 µW under the limit, in the clean-clone sign-off run of 346047d, against 7.987 mW in that of 28e10e3. A skew sampler reference at 0.71 of VDD, tried for its decision at ss and -40 °C, had raised code 8 to 8.068 mW (power bench on 85d0379, outside CI), so it was not kept. Before them a run of this bench on 4e75797 found code 9 and read 5.98, 7.30 and 7.73 mW at codes 32, 0 and 9. On b3de6f9, before the replica's pad dividers and the skew sampler's attenuator were raised to four times their resistance, the same bench found code 8 and read 6.27, 7.59 and 7.956 mW at codes 32, 0 and 8. The dividers save about 0.29 mW at codes 32 and 0, but the largest of the three fell by only 0.23 mW, because the last loop-2 code moved from 8 to 9, whose lock point lies closer to the preset. A capacitor across each series arm keeps the replica's delay in a running clock within 3 ps at 600 MHz (trim bench, tt) and the sampler's balance within 0.3 ps at tt, though it moves by +7.7 ps at ss and -7.7 ps at ff (skew_sampler deck), but the larger dividers settle more slowly after an edge, so the first LCLK edge after the release comes 10 to 15 ps later at tt and ss (dmin from 0.9645 to 0.9801 ns at tt and from 1.2898 to 1.3051 ns at ss, select bench with --samples 0; +11.9 ps on the first edge of a copy of the replica_path deck at ss) and the replica at 300 MHz is 6.4 ps slower at tt (trim bench). Every select and trim row still holds. The loop bench at tt holds 6.93 ps with DOUT at -9.7 ps and draws 5.52 mW at 533 MHz, against 6.73 ps, -8.5 ps and 5.82 mW before (runs of 4e75797 and b3de6f9).

The supply current by block was read once in a hand run of the same deck with a 1 Ω resistor in each block's supply, on the design before the bias, input path and preset changes described in the failures log (commit 7a75eb4). With the resistors in place code 32 picked loop 1 there, where without them it picked loop 2. It is kept as a guide to where the power goes.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Block, mA at 600 MHz and tt
     - code 32, loop 1
     - code 0, loop 2
   * - clock_buffer
     - 1.28
     - 1.28
   * - six delay cells
     - 0.46
     - 1.20
   * - replica_bias
     - 0.38
     - 0.54
   * - two swing amplifiers
     - 0.58
     - 0.50
   * - output_mux and output_driver (300 fF)
     - 0.39
     - 0.39
   * - replica_delay
     - 1.64
     - 1.55
   * - phase detectors and charge_pump
     - 0.40
     - 0.69
   * - skew_sampler, lock_monitor, clock_divider, reset_controller
     - 0.90
     - 0.90
   * - total
     - 6.03
     - 7.05

Since that run the converters, receiver, replica copies and sampler copy draw 0.89 mA less at tt (replica_path bench, each block on its own supply) and the bias's replica about 0.1 to 0.3 mA less.

Output mux and duty corrector
-----------------------------

FCLK is set and reset by different clocks. The output mux (spice/output_mux.sp) raises FCLK on the selected clock's rising edge (DCLK in loop 1, DCLKB in loop 2) through two stages sized as the earlier plain mux, and a short pulse enable keeps each set branch on for only a few gate delays after its edge. The other clock's rising edge pulls FCLK down in one stage, through a tail device whose gate R the duty corrector drives, so FCLK falls later as R falls. A keeper holds FCLK between edges, and its hold-low stack opens as the selected clock rises, so it barely fights the next set. The amplifiers' falling edges, which their small mirrors set on the line's slow edge near the top of the window, no longer reach FCLK.

The duty corrector (spice/duty_corrector.sp) averages a sharpened copy of FCLK through an rppd unit into 40 fF and compares it with half the supply from a divider of two equal units. A pair of 4 µm² devices on a 7 µA tail charges 200 fF on VC, which drives R through 2 kΩ. The sharpening inverter switches above half the supply, because FCLK's starved falling edge is slow and its area alone would put the duty at 0.6 V about 1.4 % low. While IRESET is high VC is preset to the divider's half supply and the averaging input is opened and held there, so every release starts from the middle of the range. The replica (spice/replica_delay.sp) carries two copies of the set path (spice/replica_mux.sp) with the mux's drains on their outputs and a small fixed reset, so the corrector's state never enters the loop's total delay. FCLK's rising edge is the aligned edge in both loops.

The corrector bench (benches/duty_corrector.tcl) drives DCLK and DCLKB from copies of the amplifiers' output inverters, whose inputs ramp in 150 ps from ideal sources, loads them with the replica's set-path copies, the corrector and 30 fF of wire, and holds R at each end of its range from an ideal source through a copy of the corrector's 2 kΩ rppd output resistor, so the reset tail's gate kicks reach R as in use; the corrector itself runs with its output on a wire of its own. The reach is the reset's delay from the other clock's rise to FCLK's fall less the set's delay from the selected clock's rise to FCLK's rise. The ampmux bench (benches/ampmux.tcl) finds the slowest 600 MHz lock point of each loop with IRESET high, then releases IRESET from a copy of the reset controller's output stage and runs until sixteen-period averages of VC spread less than 0.25 mV, which leaves at most 0.55 ps of edge movement at the largest delay gain of 1.94 ps/mV (ss). The settling time runs from the release to the first window that stays inside that spread, and the duty is averaged over the last fifteen periods. A run that has not settled 300 ns after the release fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure (600 MHz, slowest lock point of each loop)
     - tt
     - ss
     - ff
     - Limit
   * - set path, selected clock's rise to FCLK's rise, loop 1 and loop 2, ps (earlier plain mux 114.1, 159.1 and 85.3)
     - 111.8 and 108.0
     - 152.4 and 151.6
     - 80.2 and 80.4
     - no slower than the plain mux
   * - reach at the control's fast end, ps
     - -54.1
     - -82.1
     - -35.8
     - at most -60 (project row)
   * - reach at the control's slow end, ps
     - +140.0
     - +177.5
     - +125.1
     - at least 150 (project row)
   * - FCLK's rising edge over the control's range, ps
     - 0.001
     - 1.18
     - 0.000
     - at most 2 (project row)
   * - FCLK duty after settling, loop 1 and loop 2, %
     - 50.72 and 50.75
     - 51.14 and 51.17
     - 50.20 and 50.29
     - 47 to 53
   * - release to settled, loop 1 and loop 2, ns
     - 60.0 and 60.0
     - 88.3 and 86.7
     - 51.7 and 50.0
     - at most 150 (project rows)
   * - DOUT duty after settling, loop 1, %
     - 54.43
     - 56.56
     - 52.55
     - 

The set path comes from runs of the ampmux bench on commit f056964, the reach and the rising edge's shift from the corrector bench (signoff sim, one run a corner) on d3c355a, and the duty and settling figures from the ampmux bench in the clean-clone sign-off run of 346047d, where both loops run in one process and each loop's search for its slowest 600 MHz lock point brackets the target and steps by a parabola through three points. At ss loop 2 cannot be chosen at 600 MHz, so it runs at VBP0, and at ff the loop-1 search now reaches 1.8153 ns against its 1.8167 ns target in five runs, where it had stopped 120 ps short. Over the 20 mismatch samples at tt of the same run FCLK's duty lies between 49.88 and 51.89 % in loop 1 (mean 50.79 %, 3σ 49.08 to 52.50 %) and between 49.90 and 51.79 % in loop 2 (mean 50.92 %, 3σ 49.57 to 52.27 %), which meets rows duty_loop1 and duty_loop2 and misses the stretch rows' 49 to 51 %, and the release to settled time is at most 79 ns. The mean sits 0.8 to 0.9 % high, and the corrector's hand deck from the release read 50.16 % at tt, so the share of the sharpening inverter's threshold and of the bench's release is not yet known. DOUT's duty sits 3.7 to 5.4 % above FCLK's, because the driver's first stage turns FCLK's slow starved fall into a late DOUT fall (pending row dout_duty). The corrector draws 0.046 mW at tt in loop 1 (ampmux bench on 2af0e30), and the mux and driver 0.546 mW against 0.470 mW with the plain mux.

The reach falls short of -60 and +150 ps at tt and ff. The one-stage reset gains on the two-stage set most where gates are slow, and neither wider reset devices nor a wider tail moved the tt figure by more than 3 ps, because the deselected clock's edge and FCLK's load limit it. The tt need for 20 samples at 50 % input duty was -54 to +79 ps (spacing of DCLK's and DCLKB's rising edges against half the period, ampmux bench on b3de6f9), which the tt range covers, but an input duty of 53 % adds about -50 ps that it does not.

Delay curve and selection
-------------------------

The select bench (benches/select.tcl) runs clock_buffer, vcdl, both swing amplifiers, output_mux, output_driver, replica_delay, loop_selector and loop_filter open loop, with the detectors and the lock monitor as loads, and the skew sampler's latch and the reset controller's input devices on REFCLK, CKFREE and VBP. It first finds VBP0 from the filter's preset and the window's floor and ceiling from a DC sweep of the reset controller's window detector. The curve holds VBP through 100 Ω with the filter's preset off, at code 32, 50 % duty and 300 MHz, from VBP0 up to the ceiling. Each selection case releases IRESET in the clock's low phase with VBP at its preset, at 300 and 600 MHz and at the corner's boundary frequency, each at 47, 50 and 53 % duty and codes 0, 32 and 63, and at the codes on both sides of the loop boundary.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (select bench, clean-clone sign-off run of 346047d)
     - tt
     - ss
     - ff
     - Limit
   * - minimum total delay at code 32 (dmin), ns
     - 0.974
     - 1.317
     - 0.758
     - at most 1.667
   * - total delay at the window's ceiling (dmax), ns
     - 3.64
     - 7.48
     - 6.05
     - at least 1.67
   * - span dmax/dmin
     - 3.73
     - 5.68
     - 7.98
     - at least 2
   * - curve rises monotonically from VBP0
     - yes
     - yes
     - yes
     - yes (project row)
   * - VBP0, V
     - 0.494
     - 0.448
     - 0.550
     - 
   * - window floor and ceiling, V
     - 0.288 and 0.743
     - 0.268 and 0.703
     - 0.323 and 0.813
     - 
   * - boundary frequency at code 32 and 50 %, MHz
     - 489
     - 356
     - 659
     - 
   * - codes on both sides of the loop boundary
     - 6 and 7 at 600 MHz
     - 60 and 61 at 300 MHz
     - 46 and 47 at 600 MHz
     - 
   * - correct loop at 300 MHz, 600 MHz and the boundary
     - yes
     - yes
     - yes
     - yes
   * - guard δs and arbiter offset, ps
     - 129 and 0.9
     - 178 and 8.4
     - 84 and 1.3
     - 
   * - highest loop-1 lock point: code and frequency
     - 63, 377 MHz
     - 50, 300 MHz
     - 63, 510 MHz
     - 
   * - its margin under the ceiling after 10 % drift, mV (run of c367b85)
     - 16.7
     - 13.2
     - 18.2
     - at least 9 (project row)
   * - margin of loop 2's highest lock point (300 MHz, 47 %, code 0), mV
     - 46.3
     - 81.3
     - 22.2
     - 

A case counts as correct when the chosen loop's target (T, or the input's low time for loop 2) lies at least 50 ps above that case's own preset delay and at least 10 % below the reach at its code. Loop 2 is judged on its own edge pair (the LCLKB edge from the ICLK fall). All figures are from the clean-clone sign-off run of 346047d, with the stacked and raised window ceiling, except the lock margins, which come from the clean-clone run of c367b85 with the drift searches started from the second-cycle curve (at ff the loop-1 search reads delays that are not monotonic near the top and keeps the lowest level above its goal, pending row select_drift_ff). The window's ceiling rose by about 10 mV, where the curve is steep, so dmax and the span grew (3.24, 3.90 and 2.65 ns in the run of 28e10e3); these figures, like the verdicts' top margin, read the first LCLK edge after the release, which runs 5 to 12 % slower than the steady delay at ss (pending row curve_first_edge). At tt and 600 MHz the select bench's cases put the loop boundary between codes 6 and 7, each picked with at least 120 ps of margin, while the whole-core power bench at the same corner finds code 8 the last that picks loop 2. The select bench judges its loop-1 choice at code 8 correct, and the power bench locks loop 2 at code 8 with 2.2 ps of error, so both choices work there; the two benches differ in what surrounds the selector (the select bench runs the path open loop with VBP at its preset, the power bench the whole core). delay_curve.png plots the three curves with each window marked (same run, drawn by scripts/plots.py).

The highest lock point of either loop is found by selection runs: for loop 1 the lowest code that picks loop 1 at 300 MHz and 53 % duty, or where code 63 picks loop 1 there, the lowest frequency at which code 63 does; for loop 2 the case at 300 MHz, 47 % duty and code 0. The searches for that loop-1 point and for the code boundary at 50 % duty start from the preset delays: the first run is at the last code, or whole megahertz, whose loop-2 preset delay, taken as linear between the measured codes or frequencies, meets the guard before the input's low time, and the next is just past it. Further runs lie 3, 7 and 15 steps from the first until the boundary is bracketed, and the bracket is then halved. The code boundary took 2, 4 and 2 runs at tt, ss and ff where the bisection took 5, and the loop-1 point 2, 2 and 4 runs where the earlier searches took 3, 6 and 4, with every other figure unchanged (select bench with --samples 0, one core a run). Runs with VBP held at that point's code, duty and frequency then find the VBP at which its delay is 10 % longer than its target, read on the input's second cycle after the release, and the margin is the ceiling less that VBP. Each search takes its first level from the curve's delays on the same second cycle and its second level from the first run's error, and stops within 0.5 mV or after six runs, when it keeps the lowest level found above the goal. Three times the ceiling's allowed sigma of 3 mV is the row's floor.

Behavioural model
-----------------

The model bench (benches/model.tcl, sign-off bench model) fits the behavioural loop at the corner it runs under from block runs of its own on the schematic, so nothing is carried over from another bench (model/fit.tcl). It finds VBP0, the window's floor and ceiling, the guard δs and the arbiter's offset (loop_selector deck); the settled total delay of each loop at ten VBP levels from VBP0 to the ceiling at the case frequency, with the line's own share and REFCLK's lag behind the line's input from the same runs (the select deck's path and loads); the trim's offset at codes 0, 16, 32, 48 and 63 on both replica paths from the second edge of a running clock; the pump's UP and DN currents at eight levels, the filter capacitance from an AC run of loop_filter and the detector's reset pulse (pdcp and loop_filter decks); the pump's net charge at detector offsets of -100, -30, 0, +30 and +100 ps at the same eight levels, from which the excess current that each source carries while it runs alone, and its time constant, are fitted; the pump's compliance, where UP falls to half its ceiling value; the lock monitor's window edges for each loop (lock_monitor deck, -160 to +150 ps in 8 ps steps); the skew sampler's balance point (skew_sampler deck); and the missing-clock detection times, clock stopped high and low (a short reset_controller deck); and the window's floor and ceiling from the window deck. The model's line (model/line.va) is a chain of continuous-time stages, six for the cells and twelve for the fixed part of the path, whose delay follows a monotone cubic through twelve points of the fitted curve and the trim code; the pump and filter (model/pump_filter.va) take UP, DN and the excess from tables against VBP; the selector, detectors, divider, lock monitor, skew sampler and reset controller (missing-clock and VBP-window resets and the 16-rise hold) are XSPICE gates with their delays set; and dll_ctrl is co-simulated through d_cosim from its Verilator build.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (model bench, clean-clone sign-off run of 346047d; CPU time from runs of signoff sim on one core with SPICE_JOBS=1, outside CI)
     - tt
     - ss
     - ff
   * - lock time from RST_N to LOCKED at 300 MHz, µs (limit 1.5)
     - 0.520
     - 0.507
     - 0.520
   * - lock range, every case locked at its target, MHz (limits 300 and 600)
     - 300 to 600
     - 300 to 600
     - 300 to 642.8
   * - residual skew after calibration from ±120 ps, worst, ps (stretch limit 8)
     - 3.02
     - 17.42
     - 6.75
   * - clock stopped 20 ns at 533 MHz after lock: IRESET after the last edge, ns; lock again after the first edge back, µs (project row model_restart)
     - 5.79; 0.209
     - 7.05; 0.209
     - 4.69; 0.202
   * - fitted total delay of loop 1 from VBP0 to the ceiling at 300 MHz, ns
     - 0.921 to 3.357
     - 1.236 to 3.264
     - 0.697 to 2.743
   * - fitted UP and DN at VBP0, µA
     - 252 and 241
     - 173 and 159
     - 370 and 367
   * - filter capacitance, pF
     - 10.14
     - 11.15
     - 9.13
   * - lock monitor window, loop 1 and loop 2, ps
     - -61.6 to +74.8; -62.4 to +74.3
     - -85.2 to +102.0; -92.4 to +99.6
     - -38.8 to +57.8; -46.7 to +57.6
   * - skew sampler balance, ps
     - -0.8
     - +12.2
     - -5.5
   * - boundary frequency, MHz
     - 479
     - 352
     - 642
   * - VBP pushed past the ceiling after lock at 533 MHz: peak, V; IRESET, ns; lock again, µs (project row model_window)
     - 0.779; 32.6; 0.209
     - 0.749; 32.4; 0.209
     - 0.835; 32.3; 0.202
   * - CPU time of the bench, minutes (c8c27ec, gain runs at four levels, on a loaded machine)
     - 16.2
     - 15.7
     - 17.1

The sweep runs 300 to 600 MHz in 50 MHz steps and the corner's boundary frequency, at fuse codes 0, 32 and 63 and at 47 and 53 % duty. A case counts only if the loop's total delay sits at the chosen loop's target (T for loop 1, the low time for loop 2), and a case whose final TRIM differs from its fuse code fails the bench. With no swept frequency locked in every case, the range's ends are printed as bounds that fail both rows. A lock case ends 8 reference cycles after LOCKED, since LOCKED already needs 64 cycles in the lock window, and a calibration 24 cycles after CAL_DONE, since the residual is taken over 20 edges. The case window_533 pushes VBP past the window's ceiling after lock with a 1 ns current pulse and must see IRESET, a new selection and lock at the target again (project row model_window). The calibration at ss ends 17.4 ps from the reference against a trim step of about 9.3 ps there and a sampler balance of +12.2 ps, over the stretch row's 8 ps, which is printed and gates nothing (pending row skew_residual_ss). The bench takes 15 to 17 minutes of CPU a corner on one core against the plan's budget of 5 (pending row model_budget). A model run that stalls at one time point stops at 120 s of CPU and runs again with other time points (model::retry in model/loop.tcl), which the bench reports. The planted fault filter_long (filter plates ten times too long) is judged by the filter bench's row preset_settle (see Blocks), and no longer reruns this bench. In hand runs of this bench on a patched copy of an earlier tree it had failed row range_low at every corner.

Blocks
------

Figures from each block's own bench in benches/, at the corner named, on the schematic. Rows marked (sign-off) are from the sign-off run. The others are hand runs of the committed block with its bench, except where the row names an earlier state. The vcdl, replica_bias and loop_filter rows were run on the bias and preset changes alone, and the clock_buffer, replica path and skew_sampler rows on the input-path changes alone, before the two were merged.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 12 12

   * - Block and bench
     - Figure
     - tt
     - ss
     - ff
   * - vcdl (vcdl.sp)
     - line delay at VBP0, ICLK to the line outputs, ns
     - 0.395
     - 0.527
     - 0.290
   * - 
     - VBP where the line stops passing edges, V (ff after the bias change, tt and ss before it)
     - 0.785
     - 0.726
     - 0.862
   * - 
     - longest line delay below that, ns (before the bias change)
     - 3.30
     - 3.14
     - 5.11
   * - 
     - one cell's tail current at VBP0, µA (pump, sign-off)
     - 375
     - 273
     - 543
   * - replica_bias (replica_bias.sp)
     - slowest VBN slew after a 50 mV VBP step, mV/ns
     - 31.8
     - 26.3
     - 37.4
   * - 
     - replica's low level against VBP, VBP0 to the ceiling, mV
     - -5.9 to -12.9
     - -5.9 to -17.5
     - -6.8 to -11.9
   * - loop_filter (loop_filter.sp)
     - VBP0, V
     - 0.494
     - 0.448
     - 0.550
   * - loop_filter (filter bench, clean-clone sign-off run of 346047d)
     - preset settling from 0.85 V, ns (project row preset_settle, at most 26.6 ns, the reset's 16 input cycles at 600 MHz; 90.9, 132.9 and 59.8 ns under the planted fault filter_long)
     - 9.3
     - 13.7
     - 6.2
   * - reset_controller (window deck in the select bench, clean-clone sign-off run of 346047d)
     - window floor and ceiling, V
     - 0.288 and 0.743
     - 0.268 and 0.703
     - 0.323 and 0.813
   * - reset_controller (reset and window_margin benches, clean-clone sign-off run of 346047d)
     - ceiling below the line's stall, mV (at ss and -40 °C: 27.7)
     - 39.5
     - 23.0
     - 53.5
   * - reset_controller (window bench, clean-clone sign-off run of 346047d, 20 samples a corner)
     - ceiling's sigma under mismatch, mV (5.3, 4.9 and 5.6 with one load finger)
     - 1.88
     - 1.82
     - 1.96
   * - 
     - hysteresis of the ceiling, trip less release, mV (20 samples: 5.2 to 6.0)
     - 5.4
     - 5.8
     - 5.2
   * - 
     - shortest hold after the clock returns or VBP re-enters the window, input cycles
     - 18.2 and 18.7
     - 18.3 and 18.8
     - 17.2 and 17.8
   * - 
     - missing-clock detection, stopped high and low, ns
     - 5.80 and 5.71
     - 7.11 and 6.97
     - 4.67 and 4.60
   * - recovery (recovery.sp, clean-clone sign-off run of 346047d, both cases in one run a corner)
     - IRESET after VBP is held at 1 V (above) and 0.15 V (below) from a running loop, ns (1.87 and 4.50 at tt with one finger in the ceiling)
     - 7.41 and 4.53
     - 9.41 and 6.31
     - 5.78 and 3.28
   * - 
     - restart with preset VBP and a new selection, above and below
     - yes and yes
     - yes and yes
     - yes and yes
   * - clock_buffer (clock_buffer.sp, before the line's pair was resized)
     - CLKP to REFCLK at 600 MHz, trim counterpart included, ps
     - 933
     - 1192
     - 734
   * - clock_buffer (clock_buffer.sp)
     - converter output edges, 20 to 80 %, rise and fall, ps
     - 73 and 77
     - 93 and 100
     - 60 and 63
   * - 
     - supply current at 600 MHz, mA (replica_path bench, own supply)
     - 1.05
     - 0.85
     - 1.28
   * - replica path (replica_path.sp, VBP held at 0.35 V, before the bias change)
     - replica's share of the total delay at code 32, ps
     - 224
     - 324
     - 161
   * - 
     - DOUT skew expected in lock, open loop, ps
     - +9.9
     - +0.9
     - +10.2
   * - 
     - replica_delay and skew_sampler supply current at 600 MHz, mA
     - 1.12 and 0.51
     - 0.96 and 0.44
     - 1.31 and 0.60
   * - replica_delay (trim.sp, clean-clone sign-off run of 346047d)
     - largest and smallest trim step, ps
     - 9.1 and 3.7
     - 12.1 and 4.8
     - 6.5 and 2.4
   * - 
     - trim range above and below code 32, ps
     - 200 and 228
     - 243 and 298
     - 155 and 169
   * - skew_sampler (skew_sampler.sp)
     - balance point, ps
     - -0.5
     - +4.4
     - +2.2
   * - phase_detector and charge_pump (pdcp, clean-clone sign-off run of 346047d)
     - static error, worst over the window from VBP0 to the ceiling, ps
     - +5.7
     - +10.6
     - +6.6
   * - phase_detector and charge_pump (pump bench, signoff sim on 4ea3a40)
     - UP/DN at VBP0 and at the ceiling, %
     - +4.4 and -1.0
     - +8.6 and -1.1
     - +0.8 and -3.2
   * - 
     - DN current pulling VBP from 1.0 V with VBN at 0.2 V, µA
     - 19.9
     - 30.7
     - 20.2
   * - swing_amplifier, output_mux, duty_corrector (ampmux, clean-clone run of 346047d)
     - FCLK duty at 600 MHz after the corrector settles, loop 1 and loop 2, %
     - 50.72 and 50.75
     - 51.14 and 51.17
     - 50.20 and 50.29
   * - 
     - VBP of the slowest 600 MHz lock point, loop 1 and loop 2, V (sign-off run of f3a4e8a)
     - 0.679 and 0.539
     - 0.589 and 0.448 (loop 2 not chosen, preset)
     - 0.773 and 0.684

The pdcp bench drives REF and FB through copies of the REFCLK and LCLK drivers with the core's loads, and holds a static line, a guard cell and the VBN wire on VBN. Over 20 mismatch samples at tt (clean-clone sign-off run of 346047d) the static error has a mean of +0.6 ps and a 3σ band of -24.2 to +25.5 ps (limit ±30 ps), against -28.7 to +30.0 ps before the pump's cascode-bias diodes were lengthened (run of 28e10e3). Runs with the kit's mismatch on one device group at a time at the ceiling (8 seeds a group, tt, outside CI) had put 5.7 ps σ in the pump's down reference, 4.2 ps in the cascode biases, 3.9 ps in the up reference and 2.8 ps in the detector, because only 49 mV was left across the up mirror and switch and both mirrors ran in triode there. Each level of the window now spreads by about 4 ps σ, and the band's width comes mostly from the nominal profile, -3.3 ps at VBP0 to +5.7 ps in the middle of the window, so it misses the 24 ps aim (pending row static_err_margin). The pump's settling run lasts 250 ns, long enough for its 26 ns reference filter. At each level the bench finds the input offset where the net charge crosses zero. The first level takes three runs, and each later level starts from the crossing of the level below and takes two, which moved the crossings by at most 0.55 ps against three runs a level (hand runs at tt, ss and ff on 8cda795 and 756f02a, largest at the top of the ff window). With the edge-combining mux and the duty corrector the ampmux bench's FCLK duty spreads to 49.08 to 52.50 % (loop 1) and 49.57 to 52.27 % (loop 2) at 3σ (limit 47 to 53 %), where the plain mux gave 44.0 to 58.4 % and 47.2 to 52.9 %.

Line supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~~

The supply bench (benches/supply.tcl with benches/supply.sp) holds the vcdl at its 533 MHz lock point with the loop filter and steps the line's own supply by 20 mV. The line is driven at the clock buffer's levels (0.45 V below the line's supply) through 50 Ω with 60 ps edges and is loaded by both swing amplifiers, which run from a supply of their own. The input levels are referred to the line's supply node, because the buffer's load resistors return to the same VDD. The supply source reaches the line through 0.2 Ω of package, 1 nH of bond wire and 1 Ω of on-chip grid, with 40 pF of cap_cmim decoupling at the line, and rises by 20 mV in 1 ns. The filter carries no pump and its preset is off, so VBP is held by the filter's 10 pF alone, charged to the lock point by an initial condition. The step comes after twelve periods, once the line has settled, and the run ends twelve periods after it, at a maximum step of T/200.

The lock point is a delay, not a VBP, since the loop holds the line's delay and a slower drawn line locks lower in VBP. The goal at each corner is the delay that this bench reads at the loop bench's VBP in lock (0.681, 0.590 and 0.670 V at tt, ss and ff, loops 1, 1 and 2, see Closed loop), and held runs search VBP until the delay lies within 0.1 % of it. The line's delay runs from the input's differential zero crossing to the line output's, averaged over the rising and falling edges of three periods. The figure is the settled change, the mean over the last three whole periods less the mean over the three before the step, divided by the settled change of the line's supply, as a magnitude. The worst single edge during the transient is printed as well and gates nothing. A window whose period means spread by more than 0.6 ps, a tenth of the limit's change, fails the bench as unsettled.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12

   * - Figure (supply bench, schematic, signoff sim on 6f4b1a1)
     - tt
     - ss
     - ff
   * - line delay at the lock point, ns
     - 1.3725
     - 1.1894
     - 0.5602
   * - VBP at the lock point, V
     - 0.681
     - 0.590
     - 0.670
   * - settled supply change at the line, mV
     - 19.99
     - 19.99
     - 19.98
   * - VBP change and VBN change, mV
     - 19.85 and -0.49
     - 19.84 and -0.68
     - 19.83 and -0.47
   * - settled delay change, ps
     - -4.43
     - -3.46
     - -1.38
   * - sensitivity, ps/mV (row supply_sens, at most 0.3)
     - 0.222
     - 0.173
     - 0.069
   * - worst single edge during the transient, ps/mV
     - 0.94
     - 0.65
     - 0.15
   * - CPU time, s
     - 12
     - 11
     - 10

The delay falls as the supply rises. VBP follows the step by 99.3 %, because the 10 pF filter shares VBP with about 70 fF to VSS, the estimated 40 fF wire and about 30 fF inside the filter and the line. Hand runs of copies of the bench at tt, not part of the sign-off, give the shares. With VBP tied to follow the line's supply exactly the figure reads 0.135 ps/mV, and with the VBP wire returned to VDD 0.175 ps/mV, while 200 fF of VBP wire to VSS raise it to 0.406 ps/mV. Each 10 fF from VBP to VSS therefore adds about 0.012 ps/mV at tt, so the drawn line's VBP shield should return to VDD. With the input levels held on an unstepped supply the change reads +0.044 ps/mV, and with the amplifiers on the line's supply 0.216 ps/mV. The planted fault filter_to_vss returns the filter capacitor to VSS, so VBP stays within 0.23 mV of its level and VBN rises 10.7 to 14.2 mV. It reads 11.22, 7.83 and 3.43 ps/mV at tt, ss and ff (hand runs on a patched copy of 745f808).

Layout of the vcdl
~~~~~~~~~~~~~~~~~~

The line and its replica bias are drawn by layout/vcdl.py (make layout) from the kit's PCells as one flat cell, vcdl, in build/gds/vcdl.gds. The cell measures 3837 µm², is clean in the kit's KLayout deck and matches the three schematic files in LVS (signoff run signoff/vcdl.toml --only drc,lvs). The six delay cells stand in a row at a 7 µm pitch, every other one mirrored, and the replica bias stands to their right. In each cell the input pair is one row of fingers in AABB order with a dummy at each end tied to TAIL, the loads are one row with the diode and control fingers of each side in common centroid and dummies at the ends tied to VDD, and the tail is two rows of four fingers that face one gate bar, with dummies tied to VSS. A cell's outputs rise on Metal3 from the pair's drains through the loads to the diode gates and meet the next cell's inputs on two Metal2 tracks of equal length in the two halves of a channel, so that no tracks of opposite phase lie on neighbouring levels. The shorter track of each pair is lengthened behind its driver. VBP and VBN run along the line on Metal4 between VSS Metal4 lines, under a VSS Metal5 plate, and drop into the bias in one column between VSS Metal3 lines under a VSS Metal4 strip. The bias amplifier pairs (M14 and M15, M23 and M24) are drawn AABB with dummies as well, and the 110 µm reference resistor as two straight 55 µm halves in series above the well tie. A 0.6 µm substrate tie runs from the VSS rail to the top of the input pairs in each of the seven gaps between cells and joins the rail's Metal1, so no part of the N+ active lies more than 7.02 µm from a tie, against the kit's latch-up rule LU.b of 20 µm (scripts/latchup.py in make layout on 949e7d5). The kit's KLayout deck judges that rule by device, passing a device of which any part comes within reach of a tie, so the project's script measures every part, with a round reach. The ties add 0.09 to 0.17 fF from each TAIL node to VSS, take 0.06 fF from each coupling between neighbouring TAIL nodes and add 0.67 fF to the wiring in all (reduced netlists of make layout on 949e7d5 and on its parent, compared). vcdl_layout.png shows the layout (drawn by doc/vcdl_layout.py from the built GDS of 949e7d5).

The capacitances below are from `signoff extract signoff/vcdl.toml vcdl` on b7093b2 (Magic, capacitance only), each the sum of a net's capacitances to ground and to every other net. The line's internal nets take 6.0 to 6.5 fF each, of which about 1.0 fF lies to the TAIL nodes of the two cells that a net joins and 1.9 to 2.2 fF to VDD. The two outputs of a cell differ by at most 0.18 fF. The pex check reads vcdl.wiring_fF as 327.9 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Net (extracted)
     - Capacitance, fF
   * - INP, INN
     - 2.38, 2.33
   * - P1 to P5
     - 6.47, 6.36, 6.16, 6.36, 6.03
   * - N1 to N5
     - 6.29, 6.36, 6.17, 6.36, 6.18
   * - OUTP, OUTN
     - 4.58, 4.43
   * - VBP, VBN
     - 46.1, 74.1

The line delay was compared in hand runs on b7093b2 of a copy of the vcdl deck (benches/vcdl.sp) cut to two VBP levels, the preset and a level near the top of the window, once with the schematic of vcdl, delay_cell and replica_bias and once with the extracted netlist in their place. Everything else in the deck, its estimated wire loads included, was the same. Each figure averages two rising and two falling edges from ICLK to the line's outputs. Each run took 10 s (schematic) or 26 to 28 s (extracted) of CPU on one core.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 16

   * - Corner
     - VBP, V
     - Schematic, ns
     - Extracted, ns
     - Slower by
   * - tt
     - 0.494 (VBP0)
     - 0.395
     - 0.410
     - 3.9 %
   * - tt
     - 0.72
     - 2.176
     - 2.365
     - 8.7 %
   * - ss
     - 0.448 (VBP0)
     - 0.527
     - 0.552
     - 4.8 %
   * - ss
     - 0.65
     - 2.018
     - 2.194
     - 8.7 %

With every capacitance of the line's signal nets taken out of the extracted netlist, the line reads 0.357 and 2.042 ns at tt, faster than the schematic, so the whole difference comes from the wires and the couplings of the devices' own strips. At ss the extracted line adds about 26 ps at VBP0, which would move dmin from 1.317 ns to about 1.34 ns against its 1.667 ns limit (an estimate, since the select bench has not run on the extraction). Magic lists the whole of a TAIL node's diffusion a second time on the dummy whose terminals all lie on TAIL. With that dummy's junctions set to zero the line moved by less than 0.3 % (0.426 against 0.425 ns at tt, on 6b6016d), so the extraction is used as written.

The benches do not simulate Magic's netlist as written but a reduced copy, build/vcdl/vcdl.spice, which scripts/extraction.tcl writes from it in make layout and which both configurations name as the vcdl's extracted netlist. Magic lists every finger as a device of its own, 236 in all. The script merges the fingers of one model, size, gate, bulk and pair of drain and source nets into one instance of the finger with m set to their count, with the junction areas and perimeters summed by net. It drops the 36 dummies whose four terminals share one net and keeps the 16 whose drain, gate and source lie on a TAIL node, merged like the rest, so 75 transistors and the two resistor halves remain. Fingers are not summed into one device of total width and ng fingers, because the kit's model then gives them less fringe capacitance and the line runs about 9 % fast (Design failures, Line and filter). Magic leaves the body of each resistor half floating, tied to ground only through 1 PΩ, and with KLU a select curve at ss stopped there on a time step too small. The script moves each body's capacitance (7.3 and 7.6 fF) half to each end of its resistor, and takes each body to the resistor whose terminals it couples to most, one body to a resistor. Every capacitor is kept, 328.6 fF in all. The sign-off accepts the netlist (signoff run signoff/vcdl.toml in the clean-clone run of 95195a5: 68 devices and 8 ports match, 328.6 fF of wiring).

The runs below compare the three netlists of the line, each in the same deck with the rest of the design on its schematic, on one core except the select bench, which ran four ngspice processes on four cores. The reduced netlist is the output of 307b11a. The vcdl deck is a copy cut to two VBP levels like the one above, measured from ICLK to the line's outputs, and the standalone curve is one select curve run at ss with VBP held at 0.648 V, trap with KLU, to 12.33 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run and figure
     - Schematic
     - Magic's netlist
     - Reduced netlist
   * - vcdl deck, tt, delay at VBP0 and at 0.72 V, ns
     - 0.395, 2.176
     - 0.411, 2.365
     - 0.411, 2.361
   * - vcdl deck, ss, delay at VBP0 and at 0.65 V, ns
     - 0.526, 2.018
     - 0.551, 2.194
     - 0.552, 2.192
   * - vcdl deck, CPU time at tt and ss, s
     - 10.9, 11.2
     - 26.4, 27.4
     - 10.6, 10.7
   * - standalone curve at ss, CPU time, s
     - 14.7
     - stopped at 8.23 ns after 21.4 (32.6 to the end without KLU)
     - 15.7
   * - supply bench, tt (signoff sim signoff/vcdl.toml supply), lock VBP, V
     - 0.681
     - 0.673
     - 0.673
   * - same, supply sensitivity, ps/mV
     - 0.222
     - 0.217
     - 0.219
   * - same, CPU time, s
     - 10.1
     - 48.6
     - 20.1
   * - supply bench, tt (signoff sim signoff/dll.toml supply), CPU time, s
     - 12.3
     - 52.7
     - 20.7
   * - select bench, ss, dmin, ns
     - 1.317
     - not run
     - 1.353
   * - same, span dmax/dmin
     - 5.68
     - not run
     - 5.79
   * - same, lock margin after 10 % drift, mV
     - 13.2
     - not run
     - 20.9
   * - same, CPU time, s
     - 735
     - not run
     - 647

The reduced netlist reads the line's delay within 0.2 % of Magic's netlist, and the select bench's figures at ss all stay within their limits on it. The supply bench still takes about twice its CPU time on the schematic.

The extracted line returned to the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of 45b4716 every bench that holds the vcdl simulated the reduced extraction, with every other block as schematic. The loop locked from preset at every corner with a largest error of 5.22, 10.5 and 1.24 ps over 50 cycles at tt, ss and ff, and DOUT sat at -11.3, -31.9 and -1.6 ps from the pins at code 32. The select bench read dmin of 0.99, 1.35 and 0.76 ns, a span of 3.92, 5.80 and 4.02, the right loop at 300 MHz, 600 MHz and the boundary, and lock margins of 23.8, 21.5 and 26.8 mV. The static error stayed at +5.6, +10.6 and +6.3 ps worst over the window, and -24.1 to +25.3 ps at 3σ of 20 samples at tt. The supply sensitivity read 0.219, 0.163 and 0.069 ps/mV in the models configuration and 0.217, 0.160 and 0.069 ps/mV in the vcdl's own. Two rows that held on the schematic line missed: FCLK's duty in loop 1 spread to 48.72 to 53.34 % at 3σ (limit 47 to 53 %), and the window's ceiling at ss and -40 °C lay 13.67 mV under the line's stall (limit 20 mV), because the extracted line stalls at a lower VBP. Both are on the pending list. The model's agreement with the transistors read 43.0, 5.7 and 34.3 %.

Range crossings
---------------

Each block's shortest bench was run once by hand at the crossings of the specification's ranges: ss at 1.14 V and -40 °C (ss_cold), ff at 1.14 V and 125 °C (ff_hot), ff transistors with wcs passives at 1.26 V and -40 °C (ff_rcslow), and ss transistors with bcs passives at 1.14 V and 125 °C (ss_rcfast). These runs were made on each block's state before the merge, and are not part of the sign-off. The pdcp figures among them were made when that bench still drove the detector from kit inverters.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - ss_cold
     - ff_hot
     - ff_rcslow
     - ss_rcfast
   * - line delay at VBP0, ns (vcdl)
     - 0.399
     - 0.223
     - 0.166
     - 0.381
   * - VBP where the line stops passing edges, V (vcdl)
     - 0.598
     - 0.925
     - 0.863
     - 0.724
   * - slowest VBN slew, mV/ns (replica_bias)
     - 14.5
     - 28.3
     - 25.0
     - 22.8
   * - window ceiling below the stall, mV (reset_controller)
     - 14
     - 89
     - 37
     - 51
   * - reset rows (hold, detection, false trips) (reset_controller)
     - met
     - met
     - met
     - met
   * - worst static error over the window, ps (pdcp)
     - -17.8
     - +12.0
     - -17.2
     - -4.8
   * - DOUT skew expected in lock, ps (replica_path)
     - -32.3
     - -2.5
     - -1.1
     - -1.5
   * - FCLK duty at 600 MHz, loop 1, % (ampmux)
     - 48.1
     - 51.3
     - 50.9
     - 48.8

At ss_cold the skew sampler's converter copy, driven single-ended against its mid-supply reference with half the pins' overdrive, starves its tail in the low phase, so EARLY sticks high. VBN slews at 14.5 mV/ns there in the table's run against 20 mV/ns at the sign-off corners, and 19.4 mV/ns on the present bias (replica_bias deck at ss and -40 °C, outside CI). At ff_hot the replica bias's offset grows past 25 mV above VBP 0.75 V. These are listed in signoff/pending.

Two ss_cold cases are now rows of short sign-off benches run at ss and -40 °C. The window_margin bench runs the window sweep and the line's stall search, and row ceiling_margin_ss_cold holds the ceiling at least 20 mV under the stall (27.7 mV in the clean-clone sign-off run of 346047d). The table's 14 mV came from the single-finger ceiling before the replica bias was halved, and the stacked ceiling read 37.1 mV there before it was raised. The sampler bench holds DOUT 50 ps ahead of and 50 ps behind the CLKP/CLKN crossing at 533 MHz and reads EARLY after five decisions (row sampler_decision_ss_cold), which fails with the mid-supply reference. A reference at 0.71 of VDD made the sampler decide there, with a balance of +32.4 ps, but it raised the power at tt by 0.12 mW, over the limit, so it was not kept (failures log).


Controller
----------

The controller dll_ctrl (rtl/, SystemVerilog) runs on CLK, the input clock divided by four (75 to 150 MHz). It loads the fuse code into TRIM (FUSE_TRIM when FUSE_VALID is high, 32 otherwise) at least four CLK cycles before it releases DLL_RSTN, so the loop selection sees the final replica. DLL_RSTN stays low for at least eight CLK cycles on every restart. LOCKED is set after 16 in-window INWIN samples in a row, one a CLK cycle, and LOL is set after 16 misses in a row once locked. LOL is sticky, and a loss of lock never restarts the loop. IRESET clears LOCKED and its counters at once, asynchronously, and the count starts again two CLK cycles after IRESET falls.

The skew calibration (CTRL.CAL or a rising CAL_START) searches TRIM bit by bit from the top. Each trial code goes through DLL_RSTN and a new selection, waits for LOCKED (time-out 1023 CLK cycles, 13.6 µs at 75 MHz), waits 16 more CLK cycles for the loop to settle inside the window, and takes a majority of 15 EARLY samples. An early DOUT means the replica is too long, so the trial bit is dropped. A trial that times out, or a search that ends at code 0 or 63 with EARLY unchanged, sets CAL_OOR and restores the last code that locked. CAL_DONE is set at the end.

The host port uses its own clock HCLK. A request (HREQ, with HWE, HADDR and HWDATA held) crosses to CLK through a two-flop synchroniser, the register is written or read there, and HACK returns through another synchroniser with the read data on HRDATA. A write takes effect exactly once, one CLK cycle before HACK leaves. The round trip is one host cycle, three to four CLK cycles and three to four host cycles: 7 host cycles at 100 MHz and 11 to 12 at 300 MHz with a 150 MHz CLK, and 9 to 10 and 19 to 20 with a 75 MHz CLK (logic_port bench).

.. list-table::
   :header-rows: 1
   :widths: 10 14 46 14 16

   * - Address
     - Register
     - Bits
     - Reset
     - Access
   * - 0
     - CTRL
     - 0 RELOCK, 1 LOL_CLR and 2 CAL act on a written 1 and read as 0; 3 HOLD keeps DLL_RSTN low
     - 0x00
     - read and write
   * - 1
     - STATUS
     - 0 LOCKED, 1 LOL, 2 CAL_DONE, 3 CAL_OOR, 4 CAL_BUSY, 5 LSEL, 6 IRESET, 7 DLL_RSTN
     - 0x00
     - read only
   * - 2
     - TRIM
     - 5:0 code; a write restarts the loop through DLL_RSTN and is ignored while CAL_BUSY is set
     - fuse code or 32
     - read and write
   * - 3
     - FUSE
     - 5:0 fuse code, 7 FUSE_VALID, loaded at start-up
     - 0x00
     - read only

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Controller port
     - Direction
     - Function
   * - RST_N
     - in
     - reset of the whole IP, asynchronous, active low
   * - CLK
     - in
     - CLK of dll_core
   * - EN
     - in
     - allows the release of DLL_RSTN
   * - CAL_START
     - in
     - starts a calibration on its rising edge
   * - FUSE_TRIM[5:0], FUSE_VALID
     - in
     - fuse code and its valid flag, static once RST_N is high
   * - INWIN, EARLY, LSEL, IRESET
     - in
     - status of dll_core, synchronised to CLK
   * - HCLK, HREQ, HWE, HADDR[1:0], HWDATA[7:0]
     - in
     - host port
   * - HACK, HRDATA[7:0]
     - out
     - acknowledge and read data of the host port
   * - DLL_RSTN, TRIM[5:0]
     - out
     - RSTN and TRIM5 to TRIM0 of dll_core
   * - LOCKED, LOL, CAL_DONE, CAL_OOR
     - out
     - lock, sticky loss of lock, calibration done and out of range

The logic benches (benches/logic.tcl, sign-off bench logic) build the controller from source. yosys reads it with read_slang and synthesises it to 527 cells with 157 flip-flops and no latch. An Icarus reset test fails on any unknown output while RST_N is low and after reset. An Icarus port bench writes and reads every register with the host at 100 and 300 MHz and at four phases against CLK. A Verilator bench closes the controller's loops around a behavioural model of dll_core: IRESET for 16 input cycles after DLL_RSTN rises, the loop chosen from the period and the preset delay, INWIN a lock time after the release, EARLY from the sign of DOUT's skew, which moves with the trim by the schematic's trim bench figures at tt (207 ps above and 233 ps below code 32), and IRESET on a stopped clock. Its 14 cases cover start-up with and without a valid fuse, EN, lock, a 100 ps reference step that must not set LOL, loss of lock, IRESET and a stopped clock clearing LOCKED, a TRIM write, calibration from +120 ps (code 50, -0.2 ps left) and -120 ps (code 15, +3.8 ps left), skews of ±300 ps beyond the trim's range (CAL_OOR) and a trial that never locks (time-out, CAL_OOR, code 32 restored). The run ends with 0 failures in 26 cases. The calibration-sign fault (a patch that keeps the trial bit on an early DOUT) makes it report 8 failures.

The controller goes through the stock OpenROAD flow on sg13g2_stdcell (benches/flow.tcl, flow/config.mk and flow/constraint.sdc, sign-off bench flow). The flow's yosys step reads the SystemVerilog through slang. CLK is timed at 150 MHz and HCLK at 300 MHz in asynchronous groups, the asynchronous inputs keep a bound of one CLK period to their first synchroniser stage with no hold check, the host port has 1.0 ns input and output delays against HCLK, and the outputs to dll_core have 1.33 ns against CLK. The flow repairs the slow and fast Liberty corners together with a 5 % derate, and the bench then times the final database with each corner's Liberty loaded alone. Both corners use the flow's one extraction at nominal RC. The flow's `make lvs` fails as installed and is not run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (flow bench, sign-off run of f3a4e8a)
     - slow
     - fast
   * - detailed-route violations
     - 0
     - 
   * - setup slack with the 5 % derate, ns
     - 0.401
     - 1.406
   * - hold slack with the 5 % derate, ns
     - 0.072
     - 0.053
   * - cells, fill excluded (616 after synthesis, 157 flip-flops)
     - 735
     - 
   * - cell area, fill excluded, µm² (core 30 965 µm²)
     - 14 305
     - 
   * - power at CLK 150 MHz and HCLK 300 MHz, default activity, mW
     - 2.91
     - 4.45

Ports
-----

dll_core, the structural level that decks include:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - CLKP, CLKN
     - in
     - external differential clock, 0.35 to 0.85 V each side
   * - RST_N
     - in
     - reset of the whole IP; the divider runs once it is high
   * - RSTN
     - in
     - the controller's DLL_RSTN; low presets VBP and holds the line
   * - TRIM5 to TRIM0
     - in
     - replica trim code, 32 at mid range
   * - DOUT
     - out
     - driven output clock, into 300 fF
   * - CLK
     - out
     - CKFREE divided by 4, the controller's clock
   * - LSEL
     - out
     - loop chosen (high for loop 2)
   * - INWIN
     - out
     - selected feedback within about ±60 ps of REFCLK
   * - EARLY
     - out
     - DOUT, received again, leads REFCLK
   * - IRESET
     - out
     - internal reset, for the controller's status
   * - VDD, VSS
     - supply
     - 1.2 V ±5 %

charge_pump takes VBN as a port beside those of the plan's table, so that its current follows the cell current, and sees it through a 28 ns RC filter that keeps the cells' tail kicks out of its references. reset_controller takes VBP, which its window detector watches.

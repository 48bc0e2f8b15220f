Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and the plan, and again by a second reading of the plan. The first closed loop on transistors was reviewed once more after it locked at the typical corner only. Each finding below names the failing case, its severity, the fix taken into the design and the test or run that covers it. Cases S1 to S4 come from the second reading and were checked against the circuits as built. Cases T1 to T10 come from the review of the first transistor loop. Cases L1 and L2 were found while the power at 600 MHz was brought under its limit, and L3 while the static error under mismatch was brought under its own. The loop was reviewed again once it locked at every corner with the controller and the model in the sign-off, and cases U1, U2, U5 and U8 come from that review. Cases C1 and C2 are bench failures of the project's CI run on the first commit with the duty corrector. Cases U3, U6 and U7 come from the same review of the loop at the corners, and cases X1 to X4 were found while they were repaired, X1 and X2 at the range crossings that the specification asks to be run once. Cases P1 to P4 were found when the vcdl was drawn and its extraction returned to the loop, and P5 by a DRC run that judges every part of the N+ active against the kit's latch-up rule.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The controller's clock was divided from a clock that IRESET stops, and the controller holds DLL_RSTN low at power-up, so CLK never ran and the loop never started.
     - clock_divider is reset only by RST_N, synchronised on the ungated CKFREE.
     - loop bench (clk_edges_in_reset while DLL_RSTN is low); clock_divider bench
   * - R2
     - serious
     - Sampling REFCLK's level at LCLK plus a guard picks loop 2 at 53 to 55 % input duty although its target lies below d0, and loop 1 at 45 % with T beyond reach.
     - The selector arbitrates LCLKB's first rise plus δs against REFCLK's second rise, which tests d0 + δs < t_low at any duty. Input duty is 47 to 53 %.
     - select bench at 47, 50 and 53 % duty and at codes 0, 32 and 63, every corner
   * - R3
     - serious
     - A calibration trial of +128 ps drives VBP out of its window, the search climbs to code 63 and sets CAL_OOR for an in-range skew.
     - Every trial and TRIM write goes through DLL_RSTN and a new selection, waits for LOCKED with a time-out and restores the last code that locked.
     - logic bench (Verilator cases: calibration from ±120 ps, ±300 ps out of range, a trial that never locks); model bench (calibration from 120 ps late and early at 533 MHz, every corner, each trial through DLL_RSTN and a new selection, residual skew in the stretch row skew_residual)
   * - R4
     - serious
     - A fast die locked cold in loop 2 just above d0 loses lock for good when it warms, and the mirror case at ss when it cools.
     - δs comes from a delay_cell copy at VBP0 and tracks d0, the curve keeps 10 % at its top, and larger drift sets LOL for a host relock.
     - select bench (judged with a 50 ps low margin and 10 % at the top); model bench (every sweep case, the corner's boundary frequency among them, locks at its target, rows range_low and range_high); the drift itself is not simulated
   * - R5
     - serious
     - At ss and 600 MHz with a +150 ps fuse trim a level sample picks loop 2, which locks at 1.5T.
     - Edge arbitration, the no-wrap budget at ss, and the fuse code loaded before DLL_RSTN rises.
     - select bench at code 63; the loop bench fails any lock away from the chosen loop's target
   * - R6
     - serious
     - Minimum pair devices give about 9 mV offset per cell and 57 ps of duty error at 3σ over six cells.
     - Pair devices of at least 3 µm² each in delay_cell, and the duty budget recomputed with the line as its largest term.
     - ampmux bench from CLKP/CLKN through 50 Ω, the receiver, all six cells, both amplifiers, mux and driver; its 20-sample rows miss and are listed as pending
   * - R7
     - serious
     - A kit flip-flop decides 56 to 188 ps before its clock, so a ±60 ps lock window built from clock edges sits beside the lock point.
     - lock_monitor, loop_selector and skew_sampler decide with sense-amplifier latches or a mutual-exclusion latch.
     - loop bench (inwin_high_pct over the last 50 cycles); lock_monitor bench
   * - R8
     - moderate
     - A clock that stops at ss leaves UP on, VBP runs to the top, and the loop relocks at 2T on restart.
     - reset_controller detects a missing clock and asserts IRESET, so a restart presets VBP and selects again.
     - reset bench rows at every corner; logic bench (clock stop clears LOCKED); model bench at every corner, whose reset controller takes its detection times from a short run of the reset controller at the corner: the clock stops for 20 ns after lock at 533 MHz, IRESET must come in the pause and the loop must lock again at its target (project row model_restart)
   * - R9
     - moderate
     - DOUT returned through a receiver alone reads early against REFCLK, which passes receiver, converter, gate and fan-out, so calibration leaves DOUT about 90 ps late.
     - skew_sampler receives DOUT through an exact copy of the REFCLK path.
     - skew_sampler bench (balance_ps); model bench (residual skew after calibration from ±120 ps, stretch row skew_residual), with the model's sampler offset by the balance point that a short run of the skew_sampler bench gives at the corner
   * - R10
     - moderate
     - A quarter-current pump still locks in time, and an open shield is floating metal that DRC and LVS accept, so neither planted fault moves a row.
     - The faults are a filter capacitor ten times too long and a via that shorts VBP to its shield.
     - planted fault filter_long (fails row range_low of the model bench; the lock time at tt rises to 1.37 µs, under its limit); the via fault comes with the drawn line
   * - R11
     - moderate
     - A 100 ps phase step at the lowest loop gain keeps the error outside the window for about 17 reference cycles, so four misses set LOL, and the lock budget counted 300 cycles as 0.8 µs.
     - Loss of lock after 8 misses in a row, and settling within 240 reference cycles.
     - logic bench (Verilator case: a 100 ps reference step at loop gain 0.03 with 30 ps of static error leaves the window for 10 samples and sets no LOL); the loss-of-lock count is 16 since finding T9; model bench row lock_time (RST_N to LOCKED at 300 MHz, every corner)
   * - S1
     - serious
     - The trim's mid-code delay had no counterpart in the real path, so a matched die at code 32 put DOUT about 256 ps early and calibration ran to code 0.
     - A replica_trim fixed at code 32 gives the trim's mid-code delay a counterpart. It first sat in output_driver and has since moved into the REFCLK path (T1).
     - row dout_skew of the loop bench, DOUT against the CLKP/CLKN crossing in lock at code 32, every corner
   * - S2
     - serious
     - One RC trim stage does not settle in a 600 MHz half period, so code 32 to 63 gives about +92 ps instead of +186 ps.
     - replica_trim is split into short RC stages, each followed by a buffer, and the trim bench runs with a continuous clock at 300 and 600 MHz.
     - rows trim_step, trim_monotonic, trim_cover_up and trim_cover_down of the trim bench, worst of 300 and 600 MHz with a running clock, every corner
   * - S3
     - serious
     - A clock pause just past the detector's threshold released IRESET before VBP had returned to its preset, so the wrong loop was chosen with no later recovery, and LOCKED stayed high during the reset.
     - Every IRESET lasts a minimum number of running input cycles before its release in a low phase. Clearing LOCKED asynchronously belongs to the controller.
     - rows reset_hold, reset_detect_high, reset_detect_low and reset_false_trip of the reset bench (pauses of 3 to 20 ns stopping high and low), every corner; logic bench (Verilator cases: IRESET and a stopped clock clear LOCKED at once)
   * - S4
     - moderate
     - The register port had no clock or handshake for the host, so writes from a 300 MHz host clock were lost or corrupted against the divided CLK.
     - The port has a request and acknowledge handshake with two-flop synchronisers in each direction, so the host keeps a clock of its own and every write takes effect exactly once.
     - logic bench (Icarus port bench: host at 100 and 300 MHz, four phases against CLK)
   * - T1
     - serious
     - The trim's delay at code 32 (about 0.65 ns at tt, 0.85 ns at ss) sat inside the loop's total delay because its counterpart was in the DOUT path, so the minimum delay at ss was 2.40 ns and no loop could lock at 533 MHz or be chosen correctly at 600 MHz there.
     - The counterpart moved into the REFCLK path after the reset gate and into the skew sampler's copy of that path. An output_mux copy serves as the reset gate and drives the fixed trim, a copy of the driver's first stage loads it, and the replica's tail after its converter copy is the same chain without the trim, so drive, load and edge polarity match and only the trim's offset from code 32 stays in the loop.
     - rows delay_preset, select_300 and select_600 of the select bench and dout_skew of the loop bench, every corner; benches/replica_path.sp
   * - T2
     - critical
     - With VBP above the line's stall and VBN stale, the bias amplifier (tail on VBP) and the pump (mirrored from VBN) had almost no current, the line still passed early edges through its diode loads, and UP held VBP at the pump's ceiling (1.22 V at ff).
     - The bias amplifiers run from an rppd reference of their own, the pump has a floor current of its own, and a window detector in reset_controller asserts IRESET whenever VBP leaves its window, so the filter presets VBP and the loop selects again.
     - rows recovery_above and recovery_below (core started at VBP 1.0 V with VBN stale and the feedback stopped, and at 0.15 V), window_high and window_low of the reset bench, every corner; stopped_dn and pull_ua of the pdcp bench
   * - T3
     - serious
     - Below the curve's minimum the delay fell as VBP rose, so the loop's sign reversed and DN carried VBP to 0.20 V at ss.
     - A 10u/0.3u line pair of the same area and a bias with complementary amplifiers keep regulation down to about 0.30 V, VBP0 sits where the curve rises, and the window detector also acts below the window.
     - row curve_monotonic of the select bench from VBP0 to the ceiling, every corner; the vcdl bench's own monotonic check; row recovery_below
   * - T4
     - serious
     - The select bench's curve runs held VBP through 100 Ω while the filter's preset was still on, so the top of the curve read low and VBN was off its value at the first edge.
     - Curve runs hold the filter's preset off and print VBP and VBN at the first measured edge of each level.
     - select bench, every corner
   * - T5
     - serious
     - Two end frequencies could pass while a band between them had no correct loop, and at ss loop 1 at 300 MHz was chosen only from about code 44, where the drift margin was 6.7 %.
     - The selection is judged at 300 and 600 MHz, at each corner's boundary frequency and at the codes on both sides of the loop boundary, each at 47, 50 and 53 % duty, against the reach at that code.
     - rows select_300, select_600 and select_boundary of the select bench, every corner; rows range_low and range_high of the model bench
   * - T6
     - serious
     - A window whose top was the pump's compliance lay above the line's stall at every corner, so a target beyond reach drove VBP into the stall again.
     - The window's ceiling comes from one finger of the cell load against a fixed sink, which trips at a set current density below the stall and so tracks it over the corners.
     - row ceiling_margin of the reset bench (ceiling against the line's stall), every corner; the select bench sweeps the curve up to the measured ceiling
   * - T7
     - serious
     - The first cut's systematic static error (16 ps, 22 ps at ss) plus the random budget exceeded 30 ps, and UP/DN mismatch outside the bench's three VBP points reached 25 %.
     - The pump's mirrors carry their current all the time and steer it into dump legs between pulses, the mirrors are longer and wider, and the pdcp bench takes the worst error over the whole window from VBP0 to the detector's ceiling.
     - rows static_err (20 samples, pending since VBP0 moved up: -31.3 to +15.1 ps at 3σ) and static_err_corners of the pdcp bench
   * - T8
     - serious
     - After T1 the slowest 600 MHz lock point runs the line with slow edges, and the amplifier's small pair and mirrors give pulse-width error beyond the duty row under mismatch.
     - The ampmux bench starts at CLKP/CLKN through 50 Ω and runs each loop at the VBP of its slowest 600 MHz lock point. Sizing of the amplifier did not close the mismatch rows. A duty trim inside the amplifier met them in the bench but starts from a rail after IRESET and moves the first edges that the selection uses, so it waits for a preset of its control.
     - rows duty_loop1 (20 samples, pending) and duty_loop2 (20 samples, met at 47.2 to 52.9 %) and their corner rows of the ampmux bench
   * - T9
     - moderate
     - A 100 ps reference step at the slowest loop gain with 30 ps of static error leaves the lock window for about 41 reference cycles, so 8 misses would set a false loss of lock.
     - Loss of lock after 16 misses in a row.
     - logic bench (Verilator reference-step case); loop bench (a 100 ps reference step on transistors takes the error out of the lock window for one comparison at every corner)
   * - T10
     - moderate
     - At tt and 600 MHz code 0 can pick loop 2, which runs the line near its preset current, so a power figure at code 32 alone misses the worst case.
     - The power bench locks the whole core at 600 MHz at codes 32 and 0 and prints the larger power. The replica in the bias runs at half scale, the converters, receiver and replica copies draw less, and a higher VBP0 moves the first loop-1 code at 600 MHz and tt from 33 to 11, so code 32 locks in loop 1 there.
     - row power of the power bench, tt
   * - L1
     - serious
     - With loop 1 chosen at 533 MHz and tt, the closed loop held a steady 28 to 32 ps offset that the pdcp bench does not show, because the pump's references copied the tail kicks that the cells put on VBN.
     - A 28 kΩ and 1 pF filter in the pump between VBN and its references.
     - rows lock_tt and lock_corners of the loop bench (see L3)
   * - L2
     - minor
     - The loop_selector bench held VBP at the first preset of 0.35 V, so its guard figure no longer matched the design.
     - The bench takes VBP from the filter's own preset.
     - loop_selector bench, run by the select bench at every corner
   * - L3
     - serious
     - The pdcp bench drove the detector from kit inverters whose edges were slower than REFCLK and LCLK in the core, with FB the slower of the two, while LCLK is the faster in the core. The detector's error follows the difference in edge rate, so the bench read -3.6 to -7.5 ps where the closed loop held 20 to 24 ps, and its mismatch figure did not describe the loop.
     - The bench drives both inputs through copies of the core's drivers and loads. LCLK and LCLKB carry a 30 fF load in replica_delay that matches REFCLK's, and the pump's balance transistor XM21 was re-sized on the corrected bench.
     - rows static_err and static_err_corners of the pdcp bench, rows lock_tt and lock_corners of the loop bench
   * - U1
     - serious
     - FCLK's duty at the slowest 600 MHz lock point of loop 1 spread to 44.0 to 58.4 % at 3σ of 20 samples with the plain mux, because it passed each amplifier's falling edge, which the amplifier's small source and sink mirrors set on the line's slow edge. Five sizing attempts left it open.
     - The output mux combines edges. FCLK rises on the selected clock's rising edge through the plain mux's two stages and falls when the other clock's rising edge turns on a pull-down on FCLK, whose current the duty corrector sets. The corrector's integrator holds a sharpened copy of FCLK, averaged through matched rppd units, at half the supply, and IRESET presets its control to half the supply and opens its input.
     - rows duty_loop1 and duty_loop2 (20 samples) and their corner rows of the ampmux bench, from the release until the control settles; project rows corrector_settle_loop1 and corrector_settle_loop2; the loop bench prints FCLK's duty in lock
   * - U2
     - serious
     - A corrector after a plain mux would need a fixed delay as large as its reach in the rising path, which the replica copies into the loop's total delay, so at ss, 600 MHz and code 63 the preset delay would exceed T and loop 1 would lock on a harmonic.
     - The corrector acts only on the reset, and the replica copies only the set path, so the rising edge keeps the plain mux's two stages. The set path is 2 to 8 ps faster than the plain mux's at every corner, but the new mux and the replica's quarter-current pad dividers load the clocks and slow the first edge after the release, so the preset delay at code 63, ss and 600 MHz rose from 1.529 to 1.553 ns against the 1.617 ns that loop 1 allows there. The reach of the reset about the set falls short of -60 and +150 ps at tt and ff (pending rows corrector_reach_low and corrector_reach_high).
     - select bench no-wrap cases at codes 0, 32 and 63 with the new mux and the replica's set-path copies, every corner; corrector bench (rows corrector_reach_low, corrector_reach_high, corrector_rise_shift)
   * - U5
     - moderate
     - Loop 2's lock point at 600 MHz lies lowest above the preset at the last code that picks loop 2 (code 8 at tt), where the cells draw most, and the power bench ran only codes 32 and 0. A run of the power deck at code 8 drew 7.956 mW against 8 mW, before the duty corrector's 0.2 mW.
     - The power bench finds that code by bisection with short whole-core selection runs, locks it as a third case and prints the largest of the three. The replica's pad dividers and the skew sampler's attenuator run at a quarter of their current, each with a capacitor across its series arm that keeps the replica's delay in a running clock and the sampler's balance at tt. The largest of the three codes fell by 0.23 mW, because the last loop-2 code moved from 8 to 9.
     - row power of the power bench, tt
   * - U8
     - moderate
     - A reference phase step reaches the feedback one period later through the line, so the stepped comparison's error equals the step in any DLL, and a comparison of peak errors agrees whatever the model's loop gain.
     - The loop bench compares the loop's own response: the VBP kick of the stepped comparison and the comparisons for VBP's excess to fall to a tenth of the kick, each taken less its trend over the eight comparisons before the step, on transistors and on the model fitted at the corner from its own block runs.
     - row model_agree of the loop bench, every corner (pending at tt)
   * - C1
     - moderate
     - The recovery bench forced the reset controller's released state by initial conditions, and with the edge-combining mux and the corrector in the core its operating point at VBP 0.15 V failed at tt in the project's CI run of c79e075; other solvers and shunts failed at other corners or started with IRESET high.
     - The core starts in reset as in use, and after the release the bench holds VBP at 1 V or 0.15 V for 10 ns through 50 mS and lets go.
     - rows recovery_above and recovery_below of the recovery bench, every corner
   * - C2
     - moderate
     - Under the filter fault a model calibration run at ss stopped on a time step too small, and the faulted model bench printed no lock range, so the fault was not shown caught (project's CI run of c79e075).
     - A model run stopped on a time step too small runs again like a stalled one; the third attempt tightens reltol to 1e-4.
     - fault filter_long of the sign-off (row range_low at ss), tests timestep-retry, timestep-no-retry, timestep-retry-exhausted and retry-reltol
   * - U3
     - serious
     - The window's ceiling spread with σ 5.6 mV under mismatch (40 samples at ss), while loop 1's highest lock point lay 12 to 13 mV under it after the 10 % drift margin, so a part whose ceiling sat 2σ low would reset for ever. Measured on the second cycle after the release, the margin at ss was -1.4 mV, because the first edge after the reset runs 5 to 12 % slower than the steady delay.
     - The ceiling is a stack of four load copies (6u/0.13u each) against a 2.43u/8u sink on long mirrors, with a 0.5u/15u leg that lowers the release by 5 to 6 mV while VBP is above it. The sigma of the 20 samples is 1.82 to 1.96 mV. The margin to the stall at ss and -40 °C read 37.1 mV on the stacked ceiling, not the 14 mV once quoted, so the ceiling was raised by about 11 mV (0.7425, 0.7035 and 0.8115 V at tt, ss and ff), leaving 39.5, 23.0 and 53.5 mV to the stall and 27.7 mV at ss and -40 °C. The highest loop-1 lock point then keeps 16.6 mV at tt and 13.4 mV at ss after its drift margin.
     - window bench rows window_spread (20 samples at every corner) and window_hysteresis; window_margin bench row ceiling_margin_ss_cold; reset bench row ceiling_margin; select bench row lock_margin; model bench row model_window
   * - U6
     - moderate
     - Row static_err met by nothing (+30.0 ps at 3σ of 20 samples). Runs with the kit's mismatch on one device group at a time at the ceiling (8 seeds a group, tt) put 5.7 ps σ in the pump's down reference, 4.2 ps in the cascode biases, 3.9 ps in the up reference and 2.8 ps in the detector, because only 49 mV was left across the up mirror and switch there and both mirrors ran in triode.
     - The cascode-bias diodes are longer (XM6 0.5/1.2 µm, XM14 0.5/3 µm), the floor mirrors twice as wide and the down driver's pull-up 1.18 µm, so both sides keep 0.12 V or more over the window. The 20 samples read -24.2 to +25.5 ps at 3σ in the clean-clone sign-off run of 346047d, short of the 24 ps aim by 1.5 ps (pending row static_err_margin). The pdcp bench's settling run now lasts 250 ns, long enough for the pump's 26 ns reference filter. The loop's own offset against the bench is narrowed but not explained (pending row loop_offset).
     - pdcp bench rows static_err (20 samples) and static_err_corners; pump bench rows detector_stopped_dn and detector_arming
   * - U7
     - moderate
     - The whole CI took about 460 CPU-minutes on 8 cores, which a two-core CI machine could not finish in its two hours.
     - The planted filter fault fails row preset_settle of a short filter bench (17 s a corner) in place of rerunning the model bench at three corners. The model's fit runs the lock monitor in 8 ps steps and the pump's gain at four levels, and its lock cases end 8 cycles after LOCKED. The ampmux bench runs both loops in one process with a bracketed search, the power bench's lock runs last 140 ns, the trim bench's reference runs run only on request and the recovery bench runs both cases in one process. The select bench grew with the searches for the highest lock points. The clean-clone run of 346047d took 427 CPU-minutes and 62 minutes on 8 cores, against about 460 before, so the CI time stays over 240 CPU-minutes (pending row ci_time). The power bench then started its search for the last loop-2 code from the lock runs' preset delays and its lock runs at 4 ns, the pdcp bench started each level's search at the crossing of the level below, the loop bench read its model curve over 8 edges a level, the select bench started its drift searches from the second-cycle curve, the ampmux search runs ended at their DOUT edge and the model cases wrote only the vectors they read. The clean-clone run of c367b85 took 316 CPU-minutes and 46 minutes on 8 cores against 330 for 8cda795, still over 240.
     - the CI's own time, printed at its end with the CPU time
   * - X1
     - moderate
     - At ss and -40 °C the skew sampler's converter copy, driven single-ended against a mid-supply reference with half the pins' overdrive, starves its tail in the low phase, so EARLY sticks high and the calibration cannot work there.
     - None taken. A reference at 0.71 of VDD made the sampler decide, but it raised the power at tt by 0.12 mW, over the limit. Three attempts are in the failures log, and the row is pending.
     - sampler bench row sampler_decision_ss_cold (ss at -40 °C)
   * - X2
     - moderate
     - With seven curve levels in the model's fit, the highest level that settled at ss lay 40 mV under the ceiling at 2.76 ns, so the model could not reach loop 1's 3.33 ns at 300 MHz and row range_low read 400 MHz.
     - The fit keeps ten curve levels.
     - model bench row range_low at ss
   * - X3
     - moderate
     - Rows delay_reach and curve_monotonic and the selection verdicts' top margin read the first LCLK edge after the reset, which runs 5 to 12 % slower than the steady delay at ss, so they read the reach of a running loop optimistically.
     - None yet (pending row curve_first_edge). The lock margin of U3 is read on the second cycle.
     - select bench
   * - X4
     - minor
     - Device comments whose reasons no longer held: the reset controller's floor, IRESET load and ceiling, the resistor values in the skew sampler, charge pump, cmos converter and clock buffer, the sampler's overdrive and the replica's trim loads.
     - Each comment states the measured or computed value.
     - no test covers a comment
   * - P1
     - serious
     - Magic's netlist of the drawn line holds 236 devices where the schematic holds 64 (each finger, and 52 dummies) and leaves the reference resistor's bodies as nets tied to ground through 1 TΩ. Benches that hold the line ran 2.6 to 4 times slower (supply bench 52.7 against 12.3 s at tt), and with KLU a select curve run at ss stopped on a time step too small.
     - The project's own netlist (scripts/extraction.tcl, built by make layout) merges parallel fingers into one instance with m, drops dummies whose terminals all lie on one net, and splits each resistor body's capacitance between its ends, keeping every capacitor (328.6 fF of wiring in the clean-clone run of 95195a5). The sign-off matches it to the schematic and compares its capacitance with Magic's.
     - tests/extraction.test; lvs and pex of signoff/vcdl.toml; select bench at ss on the extracted line
   * - P2
     - serious
     - With the drawn line the select bench's curve at tt read 4.59 ns at VBP 0.594 V, between 1.11 and 1.65 ns, and a curve run of the loop bench's fit at ff failed its operating point. The replica mux's output rests on its keeper while the clocks are held, so it can start high, and the first DCLK rise then gives no LCLK edge.
     - A weak pull-down on the reset clock holds the replica mux's output low in the half cycle where the reset clock is high, through IRESET too. It moved the steady set edge by under 3 ps at tt (hand runs of the select curve deck at 0.544 and 0.594 V). The decks that hold the whole core carry 1 TΩ shunts, without which operating points on the extracted line failed.
     - select bench row curve_monotonic at tt; loop bench at ff
   * - P3
     - moderate
     - The first drawn line ran 14 to 19 % slower than its schematic at tt (8.2 to 8.8 fF a signal net), against a layout budget of 14 % at VBP0 that keeps dmin at ss under its 1.667 ns limit.
     - Cells at a 7 µm pitch, every other one mirrored, narrow signal wires and input risers outside the output risers bring each net to about 6 fF. The extracted line is 3.9 % slower at VBP0 and 8.7 % at 0.72 V at tt, and dmin at ss reads 1.353 ns.
     - select bench row delay_preset at ss on the extracted line
   * - P4
     - minor
     - With the filter returned to VDD, each 10 fF from VBP to VSS adds about 0.012 ps/mV of supply sensitivity at tt, and the drawn line's VBP bus runs between grounded shields (46 fF on VBP).
     - None taken. The extracted line reads 0.217, 0.160 and 0.069 ps/mV at tt, ss and ff against 0.3. A VBP shield returned to VDD is the remedy if the route from the filter grows.
     - supply bench of signoff/vcdl.toml at every corner
   * - P5
     - serious
     - The line's only substrate tie was the VSS rail below the tails, so the top 1.54 µm of each input pair lay up to 21.54 µm from a tie, past the kit's latch-up rule LU.b (20 µm). The kit's KLayout deck flags a device only when no part of it lies within reach of a tie, so the sign-off's DRC passed the layout.
     - A substrate tie runs up each gap between cells from the rail to the top of the pairs; the worst distance is 7.02 µm (make layout on 949e7d5).
     - scripts/latchup.py at the end of make layout; tests/latchup.test

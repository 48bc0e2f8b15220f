Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and the plan, and again by a second reading of the plan. Each finding below names the failing case, its severity, the fix taken into the design and the test or run that covers it. Cases S1 to S4 come from the second reading and were checked against the circuits as built.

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
     - not yet covered; the logic bench and the model's calibration case will cover it
   * - R4
     - serious
     - A fast die locked cold in loop 2 just above d0 loses lock for good when it warms, and the mirror case at ss when it cools.
     - δs comes from a delay_cell copy at VBP0 and tracks d0, the curve keeps 10 % at its top, and larger drift sets LOL for a host relock.
     - select bench (judged with a 50 ps low margin and 10 % at the top); the model's boundary-frequency case is not yet built
   * - R5
     - serious
     - At ss and 600 MHz with a +150 ps fuse trim a level sample picks loop 2, which locks at 1.5T.
     - Edge arbitration, the no-wrap budget at ss, and the fuse code loaded before DLL_RSTN rises.
     - select bench at code 63; the loop bench fails any lock away from the chosen loop's target
   * - R6
     - serious
     - Minimum pair devices give about 9 mV offset per cell and 57 ps of duty error at 3σ over six cells.
     - Pair devices of at least 3 µm² each in delay_cell, and the duty budget recomputed with the line as its largest term.
     - ampmux bench through all six cells, both amplifiers, mux and driver, driven at ICLK by a CML source (the receiver is not yet in it); its 20-sample rows miss at 46.1 and 53.2 % and are listed as pending
   * - R7
     - serious
     - A kit flip-flop decides 56 to 188 ps before its clock, so a ±60 ps lock window built from clock edges sits beside the lock point.
     - lock_monitor, loop_selector and skew_sampler decide with sense-amplifier latches or a mutual-exclusion latch.
     - loop bench (inwin_high_pct over the last 50 cycles); lock_monitor bench
   * - R8
     - moderate
     - A clock that stops at ss leaves UP on, VBP runs to the top, and the loop relocks at 2T on restart.
     - reset_controller detects a missing clock and asserts IRESET, so a restart presets VBP and selects again.
     - reset bench rows at every corner; the model's clock-stop case is not yet built
   * - R9
     - moderate
     - DOUT returned through a receiver alone reads early against REFCLK, which passes receiver, converter, gate and fan-out, so calibration leaves DOUT about 90 ps late.
     - skew_sampler receives DOUT through an exact copy of the REFCLK path.
     - skew_sampler bench (balance_ps); residual skew in the model is not yet built
   * - R10
     - moderate
     - A quarter-current pump still locks in time, and an open shield is floating metal that DRC and LVS accept, so neither planted fault moves a row.
     - The faults are a filter capacitor ten times too long and a via that shorts VBP to its shield.
     - not yet covered; the faults come with the model and the drawn line
   * - R11
     - moderate
     - A 100 ps phase step at the lowest loop gain keeps the error outside the window for about 17 reference cycles, so four misses set LOL, and the lock budget counted 300 cycles as 0.8 µs.
     - Loss of lock after 8 misses in a row, and settling within 240 reference cycles.
     - not yet covered; the logic bench's reference-step case will cover it
   * - S1
     - serious
     - The trim's mid-code delay had no counterpart in the real path, so a matched die at code 32 put DOUT about 256 ps early and calibration ran to code 0.
     - output_driver starts with a replica_trim fixed at code 32, so the trim's mid-code delay appears in both paths.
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
     - rows reset_hold, reset_detect_high, reset_detect_low and reset_false_trip of the reset bench (pauses of 3 to 20 ns stopping high and low), every corner; the controller's part is listed as pending
   * - S4
     - moderate
     - The register port had no clock or handshake for the host, so writes from a 300 MHz host clock were lost or corrupted against the divided CLK.
     - Not built yet. The controller will export CLK and take the port and CAL_START synchronously to it, or add a request and acknowledge handshake.
     - listed as pending until the controller exists

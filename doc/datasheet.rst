Datasheet
=========

Every figure below comes from the transistor schematic with the kit's models, junction areas from the device widths and estimated wire loads, with no mismatch unless a sample count is given. Each names the bench that made it. No block is drawn yet, so no figure comes from an extracted layout. Corners: tt is 1.2 V and 25 °C, ss is 1.14 V and 125 °C, ff is 1.26 V and -40 °C.

Closed loop
-----------

The whole transistor deck (spice/dll_core.sp, every block of the plan) runs from preset at 533 MHz with DLL_RSTN and TRIM = 32 driven at the IP's boundary and the input clock through 50 Ω with 60 ps edges (benches/loop.tcl).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (loop bench, tt, sign-off run to 320 ns)
     - Result
     - Limit
   * - loop chosen
     - 1
     -
   * - lock time from IRESET release to within 30 ps
     - 77 ns
     -
   * - largest phase error at the detector inputs, last 50 reference cycles
     - 14.5 ps
     - 30 ps
   * - static phase error at the end of the run
     - +13 ps
     -
   * - VBP in lock
     - 0.589 V
     -
   * - DOUT against the CLKP/CLKN crossing, code 32
     - -1.1 ps
     -
   * - CLK rising edges while DLL_RSTN is low
     - 2
     -
   * - INWIN high over the last 50 reference cycles
     - 100 %
     -
   * - supply power in lock at 533 MHz
     - 6.7 mW
     -

The error is held against the reference edge that the chosen loop aims at, with edges counted from the release, so a lock at twice the period reads as a full period of error. The sign-off run repeats this bench at every corner. At ss the minimum delay (2.40 ns) is longer than the 533 MHz period and the run ends with its feedback three periods from the target (5.7 ns of error). At ff VBP ends at 1.22 V, beyond the line's stall, with 592 ps of error. Both are unmet.

The lock transient is plotted in lock_transient.png (VBP and the phase error at the detector inputs against time, tt).

Delay curve and selection
-------------------------

The select bench (benches/select.tcl) runs clock_buffer, vcdl, both swing amplifiers, output_mux, output_driver, replica_delay, loop_selector and loop_filter open loop, with the detectors, lock monitor and skew sampler as loads. Each selection case releases IRESET in the clock's low phase with VBP at its preset. The curve holds VBP at each level from the operating point on, at code 32, 50 % duty and 300 MHz.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (select bench)
     - tt
     - ss
     - ff
   * - minimum total delay at code 32 and VBP0, ns (limit at most 1.667)
     - 1.62
     - 2.40
     - 1.25
   * - longest total delay up to VBP 0.8 V or the line's stall, ns (limit at least 1.67)
     - 3.51
     - 4.48
     - 2.21
   * - span (limit at least 2)
     - 2.16
     - 1.87
     - 1.77
   * - correct loop at 300 MHz (47, 50, 53 % and codes 0, 32, 63)
     - no
     - yes
     - yes
   * - correct loop at 600 MHz
     - no
     - no
     - yes
   * - VBP0, V
     - 0.350
     - 0.341
     - 0.366
   * - guard δs, ps
     - 115
     - 162
     - 81
   * - arbiter decision offset, ps
     - 0.5
     - 4.2
     - -1.2

A case counts as correct when the chosen loop's target (T, or the input's low time for loop 2) lies at least 50 ps above the preset delay and at least 10 % below the longest delay at that code. At tt and 300 MHz loop 1 at code 32 needs 3.67 ns and the line stalls above VBP 0.75 V with 3.51 ns. At 600 MHz the preset delay at code 63 (1.81 ns at tt) is already longer than the period. The replica at code 32 (1.14 ns at tt, 1.49 ns at ss, 0.88 ns at ff in the trim bench) is the main excess over the budget.

The curves are plotted in delay_curve.png.

Blocks
------

Figures from each block's own bench in benches/, at the corner named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 12 12

   * - Block and bench
     - Figure
     - tt
     - ss
     - ff
   * - clock_buffer (clock_buffer.sp)
     - CLKP to REFCLK, ps
     - 246
     - 325
     - 190
   * -
     - CLKP to ICLK, ps
     - 114
     - 127
     - 104
   * -
     - ICLK swing, V
     - 0.45
     - 0.38
     - 0.52
   * -
     - power at 600 MHz, mW
     - 1.04
     - 0.78
     - 1.37
   * - reset_controller (reset_controller.sp)
     - missing-clock detection, clock stopped high, ns
     - 5.79
     - 7.10
     - 4.66
   * -
     - shortest hold after the clock returns, input cycles
     - 18.2
     - 18.3
     - 17.2
   * -
     - release margin before the next rising edge at 600 MHz, ps
     - 447
     - 313
     - 537
   * - vcdl (vcdl.sp)
     - line delay at VBP 0.35 V, ns
     - 0.304
     - 0.465
     - 0.222
   * -
     - longest line delay at 300 MHz before the line stalls, ns
     - 3.16
     - 3.38
     - 3.85
   * -
     - delay gain between VBP 0.5 and 0.6 V, ns/V
     - 3.0
     - 6.1
     - 1.2
   * - loop_filter (loop_filter.sp)
     - VBP0, V
     - 0.350
     - 0.341
     - 0.366
   * -
     - preset settling from 0.85 V to 10 mV, ns
     - 17.5
     - 24.1
     - 13.0
   * - loop_selector (loop_selector.sp)
     - guard δs, ps
     - 115
     - 162
     - 81
   * -
     - arbiter decision offset, ps
     - 0.5
     - 4.2
     - -1.2
   * - phase_detector and charge_pump (pdcp.sp)
     - static error, worst of VBP 0.45, 0.6 and 0.7 V, ps
     - 8.5
     - -20.7
     - 6.9
   * -
     - pulse width at zero error, UP and DN, ps
     - 91 and 112
     - 127 and 155
     - 71 and 85
   * - swing_amplifier, output_mux (ampmux.sp)
     - FCLK duty at 600 MHz, loop 1 and loop 2, %
     - 49.9 and 49.8
     - 49.7 and 49.7
     - 50.2 and 50.1
   * -
     - amplifier delay, ps
     - 158
     - 215
     - 126
   * -
     - mux delay, ps
     - 102
     - 145
     - 75
   * - replica_delay (trim.sp, sign-off run)
     - largest and smallest trim step, ps
     - 10.9 and 3.7
     - 13.0 and 7.2
     - 7.8 and 4.6
   * -
     - trim range above and below code 32, ps
     - 224 and 252
     - 272 and 335
     - 173 and 188
   * -
     - replica delay at code 32, ns
     - 1.14
     - 1.49
     - 0.88
   * - lock_monitor (lock_monitor.sp)
     - window edges, loop 1, ps
     - -62 and +73
     - -89 and +98
     - -45 and +58
   * - skew_sampler (skew_sampler.sp)
     - balance point, ps (ss and ff taken before the receiver copy was removed)
     - 1.7
     - 15.1
     - -6.9

The pdcp rows were taken with the pump's reference at one tail finger. With the present two-finger reference (Icp about 1.15 times the cell current) the sign-off run gives a static error of 16.0 ps at tt, 22.0 ps at ss and 16.7 ps at ff, and 40 ps at 3σ over 20 mismatch samples at tt.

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

charge_pump takes VBN as a port beside those of the plan's table, so that its current follows the cell current.

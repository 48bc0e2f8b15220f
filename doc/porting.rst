Porting note
============

The design follows "A Wide-Range Dual-Loop DLL with Programmable Skew-Calibration Circuitry for Post-Package" (Choi, Moon and Wee), sections III and IV, moved to IHP SG13G2 sg13_lv devices at 1.2 V. Each change from that design is listed with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Reference design
     - This design
     - Reason
   * - Antifuse trim cells with a negative program pump and an internal voltage generator (section IV)
     - Fuse-shadow registers in the controller, loaded at start-up
     - The kit models no antifuse and no negative pump.
   * - Skew measured on a tester after packaging, with each trial code applied through the address pins until the skew is nearly gone (section IV, Fig. 16)
     - A skew sampler compares DOUT, received through a copy of the REFCLK path, with REFCLK, and the controller binary-searches the trim code from a majority of EARLY samples, each trial through a new reset and lock
     - The PHY can then calibrate in the system at its own clock rate with no tester, and the fuse-shadow registers still start it from a tested code.
   * - Twelve delay cells
     - Six symmetric-load cells
     - The 1.2 V supply and the 300 to 600 MHz range need a shorter minimum delay; each cell tunes about 5:1 instead.
   * - MOS filter capacitor
     - cap_cmim from VBP to VDD
     - A MIM capacitor is linear and does not leak, and returning it to VDD lets VBP follow a supply step so that the replica bias holds the cell current.
   * - Loop chosen by the sign of the initial time difference
     - Edge arbitration of LCLKB's first rise plus a guard δs against REFCLK's second rise
     - A level sample picks the wrong loop at 47 to 53 % input duty, and the guard keeps a margin for drift after lock.
   * - Replica delay of the clock buffer and output driver, trimmed by the voltage generator
     - Replica of the REFCLK path, mux and scaled driver, trimmed by switched cap_cmim loads in short RC stages
     - A switched-load trim is monotonic at every corner, and short stages settle within a 600 MHz half period.
   * - Output mux that passes the selected clock, copied in the replica with the output driver (section III, Fig. 6)
     - Edge-combining mux, whose output rises on the selected clock's rising edge and falls on the other clock's rising edge through a pull-down that a duty corrector sets, with only the set path copied in the replica
     - The amplifiers' falling edges, set by small mirrors on the line's slow edge near the top of the window, spread FCLK's duty past 47 to 53 % under mismatch. The reset edge carries no timing that the loop compares, so the corrector can move it without moving the lock point.
   * - No counterpart of the trim in the output path
     - A replica_trim fixed at code 32 in the REFCLK path after the reset gate, and in the skew sampler's copy of that path
     - Code 32 must give zero nominal skew with ±150 ps around it, and only the trim's offset from code 32 may count in the loop's delay, because the 1.2 V line has no room for its 0.65 to 0.85 ns.
   * - Control voltage free over the pump's range
     - A VBP window, from a floor below the preset to a ceiling derived from a replica of the cell load, that asserts IRESET whenever VBP leaves it
     - Outside the window the line stalls or its curve turns over, and the loop would latch there.
   * - Reset controller releases IRESET between a falling and the next rising clock edge
     - The same release, plus a missing-clock detector, the VBP window and a minimum hold of running input cycles
     - A stopped clock or a VBP outside its window must restart with a preset VBP and a new selection.
   * - 2.3 V supply, 42 to 400 MHz
     - 1.2 V ±5 %, 300 to 600 MHz
     - The range of a DDR-class PHY in this kit.

Design failures
===============

Each failure met while the blocks and benches were built, with its cause and the fix. Figures are from the schematic at the corner named.

Line and filter
---------------

- The first delay_cell sizing gave 117 ps a cell at preset (tt). The loads went from 2 to 6 µm and the pair from 4u/0.75u to 6u/0.5u, keeping 3 µm² a device for matching.
- The replica bias tracked VBP only down to 0.39 V, because VBN hit its ceiling with a small tail. A 48 µm tail and a narrow amplifier pair fixed it. The residue at VBP 0.30 V is 50 mV (tt) to 90 mV (ff).
- An amplifier pair of 0.5u/1u in the replica bias left 7 mV of offset at mid range and was reverted.
- The loop filter's VBP0 came out at 0.377 V. The lower divider leg was shortened to give 0.350 V at tt. With a 20 µm switch the preset took 27.2 ns at ss, so the switch was widened to 32 µm (24.1 ns).
- The replica bias slews VBN at only about 6 mV/ns, so after a fast move of VBP the cells run with the wrong tail current for tens of nanoseconds. An open-loop curve stepped 50 mV every 10 ns stalled the line between 0.40 and 0.60 V at tt and gave a curve that fell with VBP at ff. The select bench now holds each VBP level from the operating point on. The bias amplifiers now have a current of their own (see below), and VBN slews at 20 mV/ns or more at tt, ss and ff.
- The line stops switching above VBP of about 0.70 V at ss and 0.75 V at tt, because the loads enter weak inversion and the cell delay grows past about a third of the period. It is structural with six cells. The window's ceiling now comes from a replica of the cell load in reset_controller and lies 42 to 46 mV below the stall at tt, ss and ff, and a VBP above it asserts IRESET.
- The first vcdl bench ran past ten minutes because `tran 1p` sets a 1 ps maximum step. An explicit maximum step of 1/50 of the period fixed it.
- The replica bias took its amplifier's tail from VBP, so above the line's stall it had no current and VBN went stale. This, not the detector, caused the ff run-away of the first closed loop: the pump mirrored from the stale VBN had almost no current, and the line still passed edges through its diode loads. The amplifiers now run from an rppd reference of their own (about 12 µA), which has no zero-current state and needs no separate start-up.
- The first complementary bias amplifier was two five-transistor stages with their outputs tied. The NMOS stage could not pull VBN below its own tail node, so it held VBN near 0.26 V and the replica stopped following VBP above 0.68 V at tt. Each pair now drives VBN through its own mirror.
- With 40 µA tails and 1:1 mirrors VBN slewed at 10 to 17 mV/ns. Tails of 70 µA and 1:2 output mirrors give at least 20.5 mV/ns at tt, ss and ff (14.5 mV/ns at ss and -40 °C, listed).
- Mirrors of 1 µm in the bias amplifiers cut the offset at the top of the window at ss from 18 to 12 mV, but a VBP step then took 12 to 20 ns to settle. They went back to 0.5 µm.
- The 6u/0.5u pair ran out of headroom below VBP 0.38 V with VBN near VDD, so the ff delay fell by 27 ps from VBP0 to 0.39 V. A 10u/0.3u pair of the same area moves the bottom of regulation to about 0.30 V and takes the ss line at VBP0 from 0.462 to 0.369 ns.
- Time steps of 20 ps on 28 ps cells made the ff curve appear to fall by 2 ps. The vcdl bench now uses 5 ps steps and averages two edge pairs.
- With the 32 µm preset switch VBP0 settled in 26.7 ns at ss and -40 °C against the 27 ns hold. The switch is now 40 µm (25.4 ns).

- The replica half-cell in the bias copied a whole cell and drew as much as a seventh cell. At a quarter scale the replica node's resistance grew fourfold against the amplifiers' fixed input capacitance, and the line's low level rang for 10.7 ns at tt and 17.7 ns at ss after a 50 mV step of VBP. At half scale, with the same finger widths as the cell, it settles in 6.9 and 10.7 ns and saves 305 µA at VBP 0.41 V (tt).
- A larger ratio of the old VBP0 divider could not raise the preset delay at tt enough, because its VBP0 follows only VDD and the slow corner would have crossed its 1.30 ns target first (about 0.89 ns at tt). VBP0 now comes from an NMOS follower that is also the reset switch, so it falls at the slow corner and rises at the fast one (0.494, 0.448 and 0.550 V at tt, ss and ff).
- The vcdl bench stopped with an undefined variable at ff and VBP 0.875 V, where the sixth cell's falling edge did not arrive within the run. Such a level now counts as stalled.
- Output mirrors of 2.5 in place of 2 in the PMOS-pair bias amplifier (30 and 15 µm) raised VBN's least slew at ss and -40 °C from 19.4 to 21.1 mV/ns and moved VBN by under 0.5 mV at tt, ss and ff (replica_bias deck, hand runs on a copy of 002ccca). The line and bias then drew 30 µA more at tt with VBP at 0.45 V, about 36 µW, which the power row's 13 µW of margin at 600 MHz cannot take, so the change was not kept.

- The first drawn line placed the six cells at a 10 µm pitch, all facing one way, with the tail in one row. Each output then ran 11.9 µm on its track to the next cell's far input, its partner was lengthened to match, and the input risers stood 0.22 µm from the output risers. The internal nets took 8.2 to 8.8 fF, and the extracted line ran 14.1 % slower than the schematic at VBP0 and 19.1 % slower at VBP 0.72 V (tt, hand runs of a copy of the vcdl deck on ffd3856). Mirroring every other cell and keeping a cell's two tracks a level apart gave 7.0 to 7.3 fF and 7.6 and 12.4 % (6b6016d). A tail in two rows, which allows a 7 µm pitch, gave 6.7 to 7.1 fF and 6.7 and 11.6 % (5c17edc). Input risers moved out to 1.9 µm from the cell's centre and 0.2 µm signal wires in the output channel gave 6.0 to 6.5 fF and 4.5 and 9.4 % (3c55636). The shorter track of each pair still ran on past its input over the next cell's output risers, and one level pair held tracks of opposite phase side by side, so a cell's two outputs differed by up to 0.48 fF. A free level between the two halves of the channel, with the shorter track lengthened behind its driver instead, gave 3.9 and 8.7 % and outputs within 0.18 fF of each other (b7093b2), which was kept.
- The reference resistor was first one straight 110 µm rppd above the well tie, which no longer fitted once the pitch fell to 7 µm. The kit's rppd PCell with one bend draws its l on each leg, not in total, so the resistor is now two straight 55 µm halves in series, which LVS merges and which simulate at their drawn length.
- The first drawn line had its only substrate tie in the VSS rail below the tails, so the top 1.54 µm of each input pair lay up to 21.54 µm from a tie, past the kit's latch-up rule LU.b (20 µm), which the kit's deck does not flag when another part of the device lies within reach. A tie up each gap between cells brings the worst distance to 7.02 µm (scripts/latchup.py).
- Raising the upper tail row until its strips cleared the shared VBN contact (M1.b, 0.175 against 0.18 µm) left a 20 nm gap between its gate ends and the gate bar. A poly strip across the four gates closes it.
- The first reduction of the extracted line summed each set of parallel fingers into one device with w the total and ng the count. That line ran 8.7 to 10.1 % faster than Magic's netlist and faster than the schematic (0.375 against 0.411 ns at VBP0 at tt, 0.503 against 0.551 ns at ss, in copies of the vcdl deck cut to two VBP levels, hand runs on 9273959). The kit's model divides the outer fringe capacitance (cfrw) by ng, so one 10u/0.3u device of two fingers has 2.0 fF less gate capacitance at 0.6 V than two 5 µm devices (24.3 against 26.3 fF, tt). Each set is now one instance of the finger with m, which reads within 0.2 % of Magic's netlist.

Input path and samplers
-----------------------

- A first CML-to-CMOS converter with an NMOS pair and a mirror load could not pull below about 0.7 V. The symmetric mirror topology replaced it.
- REFCLK took 532 ps through a nor2b_2 into about 100 fF of fan-out. A nand2_2 followed by an inv_4 brought it to 319 ps at tt.
- A sense latch compared against a fixed mid-supply reference decided far behind its clock, so INWIN stuck high. D and DB now come from the signal and its inverse.
- The kit's mux2 changed its delay by 14 ps when the idle input toggled, which moved the lock window 20 ps off centre. The monitor now selects with NAND gates and passes the reference through a matched NAND copy.
- The sense latch decided 65 ps after its clock while its pair drains discharged from precharge. Dropping that precharge brought it to 45 ps, and the samplers delay their data by two inverters to cancel the rest.
- The skew sampler balanced beyond +120 ps because a rail-to-rail DOUT made the receiver copy 47 ps faster than the real receiver. An rppd attenuator now gives the copy the CLKP levels (+1.7 ps at tt).
- At ss the first ICLK edge after the release came 17 to 27 ps early against steady state, because IRESET opened the hold switch before the slow reset inverter had closed the steering device, which cut the tail for about 100 ps. The hold switch is now opened from the inverted reset through its own inverter, and the reset inverter is an inv_2 (under 1 ps at every corner).
- The REFCLK path took 319 ps at tt. The converter's output inverter was dropped, so the mirrors drive OUT directly (-43 ps), and the converter takes CLKP/CLKN directly instead of the receiver's outputs (-30 ps). The path is 246 ps at tt and 326 ps at ss. An inv_8 in place of the inv_4 gained nothing, because the nand2_2 slowed by as much.
- After the receiver left the REFCLK path, the skew sampler's receiver copy behind its attenuator slowed the converter copy's input edge and the balance moved to -50 ps. The copy was removed (balance 1.7 ps).
- The trim's code-32 counterpart sat in the DOUT path, so its 0.65 to 0.85 ns stayed inside the loop's total delay and the minimum delay at ss was 2.40 ns. It now sits in the REFCLK path after the reset gate and in the skew sampler's copy, driven by an output_mux copy and loaded by a copy of the driver's first stage, with the same rising edge as the replica's trim. The replica's share of the total delay at code 32 fell from 1169 to 344 ps at ss.
- The replica's receiver copy behind the 1.2 kΩ pad dividers slowed the converter copy, which cost 40 ps of total delay and gave -55 ps of DOUT skew at ss. It was removed, because the real receiver is not in the REFCLK path either.
- The trim's off plates on N2 and N4 sat at 0 V during reset, and the first falling edge pulled them below ground through the off switch, so the first edge after reset came 34 ps late at tt and 58 ps at ss on REFCLK and LCLK alike. Those plates now switch to VDD through PMOS devices (1.3 ps at tt).
- The clock_buffer bench searched the REFCLK edge from a fixed start, which the longer path put behind the previous cycle's edge (-486 ps at ss and 600 MHz). The edge is now searched from its own pin edge.

- An 80 µA converter with 3x mirrors from 2 µm diodes gave 108 and 113 ps edges at tt, because the small tail charged the larger mirror gates slowly. Diodes of 1 µm with 4x mirrors give 73 and 77 ps at tt and 93 and 100 ps at ss.
- Halving the converter's pair to 2 µm slowed its edges to 88 and 94 ps at tt. It stays at 4 µm.
- The replica's pad attenuators at three times their resistance made the replica 62 ps slower at tt in 1 µm rppd, because the resistors' own capacitance grows with length, and DOUT read -48.6 ps open loop at ss and -40 °C. They are now at twice the resistance in 0.5 µm rppd.
- The skew sampler's attenuator at twice its resistance saved about 50 µA but moved its balance by -20 ps at tt, so it was kept as it was.
- The replica's pad dividers at four times their resistance, with a capacitor across each series arm to carry the edge, made the replica 38 ps slower at tt with a 6.5 fF capacitor (2 µm side) and 25 ps faster with 14.5 fF (3 µm side), and 7 ps faster with 11 fF (2.6 µm side) (replica_path deck, tt, hand runs on copies of b3de6f9). With 10 fF (2.5 µm side) the replica stayed within 2.5 ps of the 2.4 kΩ dividers at tt, ss and ff, but the select bench at ss then stopped on a time step too small at node ireset in its 300 MHz, 53 % duty case at code 0, at 11.55 ns, as the enables were being set, where the unchanged tree runs through. The same deck with 2.45 µm capacitors ran through, and they were taken. The dividers draw 18 µA each instead of 73 µA.
- With those dividers and the skew sampler's attenuator at four times their resistance, the power bench at tt read 5.98, 7.30 and 7.73 mW at codes 32, 0 and 9 against 6.27, 7.59 and 7.956 mW at codes 32, 0 and 8 before (runs of the power bench on 4e75797 and b3de6f9). The running replica kept its delay within 3 ps at 600 MHz, but the larger dividers settle more slowly after an edge, so the first LCLK edge after the release came 10 to 15 ps later at tt and ss (select bench d0 figures, +11.9 ps on the first edge of a copy of the replica_path deck at ss) and the last code that picks loop 2 at 600 MHz moved from 8 to 9 at tt, whose lock point lies closer to the preset. The largest of the three codes therefore fell by 0.23 mW, short of the 0.25 mW held for the duty corrector. A capacitor large enough for exact compensation, which would keep the first edge, and a replica delay restored elsewhere were not tried.
- The skew sampler's attenuator at four times its resistance moved its balance by +3.8 ps at tt with a 6.3 fF capacitor across its series arm (2 µm side) and by -8.4 ps with 5.1 fF (1.8 µm side) (skew_sampler deck, tt, hand runs on copies of b3de6f9). With 1.94 µm it reads -0.83 ps against -0.54 ps before at tt, but +12.2 ps against +4.4 ps at ss and -5.5 ps against +2.2 ps at ff, because the capacitor, not the resistors, now sets the edge and the kit's capacitor and resistor corners move apart. The calibration centres DOUT on that balance, so the residual skew after calibration at ss and ff can grow by about 8 ps.
- At ss and -40 °C the skew sampler's EARLY stayed high whatever the skew (skew_sampler deck at ss and -40 °C on the schematic of 284e7cc). Its converter copy compared the attenuated DOUT (0.35 to 0.85 V) with a mid-supply reference, so in the low phase the pair's common node sat too low for the tail, the copy's output fell late and slowly, and the trim copy lost the narrow low pulse, its output held at VDD. Full overdrive, with the attenuator at 0.1 to 1.1 V about mid-supply (2.3 kΩ series arm), left the trim copy stuck as before, because the reference, not the overdrive, sets the tail's headroom. The reference now sits at 0.71 of VDD with the attenuator centred on it, and the series capacitor went from 6.0 to 8.1 fF, since 7.6 fF left the balance 3 ps low at tt. The balance reads -0.77, +4.14 and -5.68 ps at tt, ss and ff (skew_sampler deck, 4 ps a cycle) against -0.83, +12.16 and -5.51 ps before, and -4.08, -2.39 and -9.69 ps with 0.5 ps a cycle against -4.09, +6.11 and -8.19 ps. So the balance at ss fell by 8 ps while tt and ff moved by under 0.2 ps. At ss and -40 °C the sampler now decides, but its balance there is +32.4 ps. With DOUT toggling the attenuator draws about 30 µA at tt instead of 38 µA (operating points with DOUT low and high).
- A reference at 0.64 of VDD moved the balance at ss and -40 °C to +52.7 ps, and one at 0.76 of VDD left EARLY low from DOUT 40 ps ahead on (skew_sampler deck from -40 ps, 8.1 fF, ss at -40 °C). The copy crosses its reference at a higher common mode than the real converter, whose tail is short of headroom at its crossing there, so the copy runs ahead, and the 0.71 of VDD reference was kept.
- With the 0.71 of VDD reference merged with the other repairs of the window and the pump, the power bench at tt read 8.068 mW at code 8 against the 8 mW limit, and 7.948 mW with the mid-supply reference restored (power bench on 85d0379 with and without the change, schematic). The copy's tail no longer starves in the low phase, so it draws its full current. The mid-supply reference was restored, and the ss and -40 °C decision stays open.

Reset and divider
-----------------

- The missing-clock detector took 7.5 ns at tt with 90 µm resistors, because the sense inverter switches above mid supply. Shortening them to 71 µm gave 5.7 ns.
- IRESET fell 373 ps after CKFREE through a flip-flop output and an inverter, leaving little of the low phase at ss. It is now driven straight from a dfrbp_2 QN (347 ps at tt, 482 ps at ss).
- The detection time was first measured at the counter's full flag and read 0.5 ns high at ss. It is now measured at the internal clear.
- The first recovery run started in reset, because the operating point sees a stopped clock in the missing-clock detector. The recovery bench then set the controller's running state by .ic, so the run showed the window's own detection (replaced later, see the next note).
- With the edge-combining mux and the duty corrector in the core, the recovery run below the window failed at tt in the project's CI run of c79e075: its operating point under those initial conditions went through gmin and source stepping and ended in a singular matrix at the reset controller's flops. With the sparse solver it ran at tt and failed at ss and ff; with a 1 TΩ shunt at every node, or with the corrector's nodes also set, it converged with IRESET high against its initial condition; more initial conditions on the counter flops made every corner fail. The bench no longer forces the released state: the core starts in reset as in use, and from 48 ns, after the release, the bench holds VBP at 1 V or 0.15 V for 10 ns through 50 mS and lets go. A first version with a 1 ns current pulse of -0.35 V left VBP below the floor (0.29 V at tt) for under 2 ns; the pump pulled it back and the floor comparator did not trip. The held runs restart at every corner (recovery bench, one run a corner).
- The first window sizing took the kit's w as a finger width, which gave a sixth of the intended ceiling sink. w is the total width.
- The first restart check wanted IRESET low at the end of the run, so a correct restart followed by a second window reset at ff read as a failure. Edges are now counted up to any later reset.
- The window's ceiling from one load finger (3u/0.13u) against a 6 µA sink spread with a σ of 4.9, 5.3 and 5.6 mV at ss, tt and ff (20 mismatch samples each, hand runs of the window sweep on 284e7cc). Four parallel fingers with a fourfold sink and long mirrors gave 3.4 mV at ff, and they would have added about 25 µA to a core whose power lies 13 µW under its limit, so they were not kept.
- A single longer replica at the same current, 6u/0.26u or 3u/0.52u, no longer tracked the line's stall (nominal hand runs of the window sweep): against the single finger its ceiling moved by +25, +44 and +17 mV (6u/0.26u) and by +46, +65 and +41 mV (3u/0.52u) at tt, ss and ff, a spread of 24 to 27 mV between corners.
- Four single fingers in series tracked within 7 mV across the corners but spread with a σ of 3.1 mV at ff (hand runs, 20 samples), and with the replica's own mismatch turned off (mm_ok=0) the 1u/1u and 1u/4u mirrors alone still gave 1.8 mV. The stack now has two fingers a stage, and the mirrors are 2u/2u and 2u/8u, which gives 1.87, 1.90 and 1.98 mV at ss, tt and ff (window bench, 20 samples a corner).
- The pending figure of 14 mV between the ceiling and the line's stall at ss and -40 °C predates the half-scale replica bias. The window_margin bench read 25.4 mV there with the single finger and reads 37.1 mV with the stack, whose ceiling sits 12 mV lower at that corner while it stays within 4.6 mV of the old one at tt, ss and ff.
- With the 2.9 µm sink the ceiling sat 1.4 mV below the VBP at which loop 1's highest lock point at ss (code 50, 300 MHz) had drifted 10 % longer, against the 9 mV that row lock_margin needs (select bench, ss, schematic). A 2.4 µm sink raised the ceiling by 13 mV at ss, to 0.704 V, and left it only 20.7 mV under the line's stall there (reset bench, ss, schematic). The sink is now 2.43 µm, which puts the ceiling at 0.7035, 0.7425 and 0.8115 V at ss, tt and ff and leaves 23.0, 39.5 and 53.5 mV under the stall, 27.7 mV at ss and -40 °C. At ss the stall lies only 37.4 mV above that drift point (0.689 V), so lock_margin (13.4 mV) and ceiling_margin leave 4.4 and 3.0 mV of room there.

Selector
--------

- The arbiter's offset was -29 to -73 ps because the REFCLK race flip-flop saw the slow shared REFCLK edge while the late flip-flop had a fast local clock. Each race flip-flop now has its own matched buffer (offset under 5 ps).
- The guard reached 204 ps at tt after the delay cell was resized and a second cell copy served as its load. nor2_2 input drivers and a half pair-gate load brought it to 115 ps.
- Gating the guard copy through VBN dropped the line's VBN by 30 mV at reset, not recovered 13 ns later. The copy is now switched at its supply (4 mV dip).
- The selector's input drivers and flip-flops kept toggling after the decision (144 µW at 600 MHz). Their inputs and clocks are now gated after the decision.
- At ss the first REFCLK edge was missed because the flip-flops needed more than 200 ps of reset recovery, so a loop-1 case picked loop 2. The selector now counts REFCLK's first falling edge.
- The select bench judged loop 2 on the LCLK delay, but loop 2 locks the LCLKB edge from the ICLK fall, which came 48 ps earlier at tt. Each loop is now judged on its own edge pair.
- The guard in place is 25 to 45 ps shorter than the loop_selector bench reports (83 to 93 ps against 115 ps at tt, from the code-boundary margins of the select bench). It is still above 50 ps at every corner, so δs was not retuned. The cause is open.

- The loop_selector bench held VBP at a fixed 0.35 V, the old VBP0, so its guard was measured at the wrong bias after VBP0 moved. VBP now comes from the filter's own preset.

Detector and pump
-----------------

- With the pump switches at the mirror sources, each switching edge kicked the mirror gate and the source node drained into VBP afterwards, giving 70 µA effective against 150 µA and about +36 ps of offset. The switches moved between mirror and cascode, with 0.5 pF on each bias gate.
- A NOR, three inverters and a NAND in the detector's reset path gave 290 to 310 ps pulses. One o21ai a side brought them to 180 to 200 ps at tt, and clear stacks on each ready node with a nand2 hold path to 94 ps.
- The pump's static error moved from +26 ps at VBP 0.45 V to -34 ps at 0.7 V (tt), because charge left on the cascode source nodes and kicks on the mirror gates dominate at low current. Halving the cascode widths cut the spread to 16 ps, and the down-switch drive sizes centred it.
- Cascodes of 0.13 µm left 15 % UP/DN mismatch at VBP 0.6 V. At 0.25 µm it is about 4 %.
- With the pump's output at twice the cell current, the first closed loop at tt overshot within two reference cycles and locked at twice the period (a harmonic the loop bench reads as 1876 ps of error). The cell current at preset is about 800 µA, so the first UP pulses moved VBP by tens of millivolts a cycle while the replica bias lagged. The pump now runs at about 1.15 times the cell current, where the same deck locks at T in about 80 ns.
- With the pump's output at half the cell current the loop settled too slowly to hold within 30 ps in the bench's 300 ns at tt (about 0.03 of the error a cycle).
- The pump's reference copied one finger of an earlier delay-cell tail. After the tail was resized to 48 µm it mirrored about Icell/30, its bias nodes slewed for over 100 ns after each move of VBP, and the first closed loop at tt crept from 0 to +25 ps over 200 ns and ended at 30.07 ps against the 30 ps row. The reference was redrawn from whole fingers of the present tail.
- Switching the pump current at the mirrors left the mirror drains and gates kicked after every pulse. The mirrors now carry their current all the time and steer it into dump legs between pulses.
- The down dump, driven straight from the NOR, opened before the down switch closed, so the mirror drain sagged for one gate delay and refilled from VBP (-31 ps at 0.725 V and -144 ps at 0.8 V, tt). It is now one gate later.
- A stacked cascode bias held UP and DN within 5 % up to 0.8 V but moved the static error to -18 ps at 0.65 V (tt). The single weak diodes were kept.
- The first floor current was 25 µA a leg at tt and 35 µA at ss with VBN at 0.2 V, three times the tracked current at the top of the window. It was halved.
- The pump's settling figure was read while the ss current was still moving. It is now read at the end of a 60 ns run.
- The 60 ns run still ended inside the tail of the references' 26 ns filter, so settle_ns (47, 49 and 42 ns at tt, ss and ff) was measured against a final value that was still moving. Nothing switches in that run, so it now lasts 250 ns at 0.5 ns steps and reads 90, 113 and 63 ns.

- Running the pump at half the cell current on a 5 pF filter kept the loop gain and the nominal static error, but the spread under mismatch grew from a σ of about 4.5 to 11.5 ps, worst at the top of the window. A charge that does not scale with the current, such as a mismatch between the output and dump legs, weighs twice as much at half the current. It was reverted.
- Scaling the pump's switches and cascodes with its current cut Icp at VBP0 from 0.29 to 0.17 of the cell current and moved the static error to -39 ps at the top of the window (tt). It was not kept.
- The down driver's pull-up sets the pump's balance. Narrowing it from 0.9 to 0.5 µm moved the static error by about -45 ps.
- The pdcp bench integrated the net charge with 20 ps steps, which was off by up to 0.8 fC against a 2 ps step, tens of picoseconds at the ff ceiling. The net-charge runs now step at 10 ps.
- After VBP0 was raised the loop at tt chose loop 1 at 533 MHz, locked at VBP 0.684 V and held a steady offset of 28 to 32 ps, so the largest error read 30.55 ps against 30 ps. The pump's references copied VBN, which carries the cells' tail kicks at twice the clock rate, and the kicks unbalanced UP and DN. A 28 kΩ and 1 pF filter in front of the references brought the same run to 22.0 ps and the lock from 200 to 37 ns. The pdcp bench, whose VBN has no cells on it, does not show this offset.

- After VBP0 moved up and the pump's references were filtered, the static error over 20 mismatch samples at tt widened from -24.1 to +9.1 ps to -31.3 to +15.1 ps at 3σ in the sign-off run, against ±30 ps. The nominal error falls from -3.6 ps at VBP0 to -7.5 ps near the top of the window, and most samples take their worst there. A first correction was run nominally only and not taken: the down driver's pull-up (XM21) at 1.05 µm instead of 0.9 µm moves the pdcp bench's error at tt to +3.0 to -0.9 ps across the window (worst +3.4 ps). It still needs the 20 samples and the closed loop at every corner, because the in-loop offset of 20 to 24 ps may move by the same amount toward the 30 ps lock limit.
- The rest of the in-loop offset, 20 to 24 ps at tt, ss and ff where the pdcp bench read under 10 ps, came from the bench. It drove REF and FB from kit inverters whose edges took 80 and 99 ps (20 to 80 %, tt), while the loop's REFCLK and LCLK take 55 and 41 ps. The detector's error moves about 0.45 ps for every picosecond by which the FB edge is slower than the REF edge, and sits near -12.5 ps with equal edges, so the bench read -3.6 to -7.5 ps where the loop held +20 ps. With copies of the core's drivers and loads the same bench reads -22 ps at tt, as the loop does. The pdcp bench now drives both inputs that way, LCLK and LCLKB carry a 30 fF dummy in replica_delay that matches REFCLK's load, and the down driver's pull-up (XM21) went from 0.9 to 1.26 µm. The 1.05 µm trial above had been centred on the kit-inverter bench.
- Equal input buffers in the detector (inv_1 then inv_2 on each input) did not lower the sensitivity to the edge rates: -18.8 ps against -18.9 ps with the same drivers at tt. A buffer's delay follows its input's edge rate just as the evaluation stack's did. They were not kept.
- With XM21 at 1.2 µm the 20 mismatch samples at tt gave a 3σ band of -30.6 to +25.9 ps around a mean of -2.3 ps. Each sample's error is flat across the lower window and moves by up to 12 ps toward the ceiling, where the pump current is smallest, so a fixed charge per cycle sets most of the spread there. XM21 at 1.26 µm centres the nominal error at tt.
- Cascodes of four times the area (XM17 and XM24 at 8/0.5 µm, XM18 and XM26 at 4/0.5 µm, with their reference copies), for closer matching between the output and dump legs, moved the nominal static error at tt to -7.6 ps at VBP0 and -20.4 ps at the ceiling, because their larger source nodes hold more charge. A 13 ps slope across the window costs more than the spread it saves, so they were not kept.
- Runs with mismatch in one group of devices at a time (5 seeds, VBP0 and the ceiling, tt, kit-inverter bench) put about 3.3 ps of σ in the detector's own transistors, mostly its evaluation stacks and restore devices, 1.8 ps in the detector's kit gates, 2.2 ps in the pump's kit gates, 0.9 ps in the bench's clock drivers, and 1.2 ps at VBP0 but 4.6 ps at the ceiling in the pump's reference and cascode-bias legs.
- Doubling the widths of the detector's evaluation and restore devices (XM4 to XM6, XM10 to XM12) moved the nominal error by -4 to -7 ps and left the spread at VBP0 at 3.55 ps rms on the same 8 seeds, while the spread at the ceiling grew from 5.9 to 7.5 ps. It was not kept.
- Weaker cascode-bias diodes (XM14 at 2 µm, XM6 at 1.2 µm long) left UP/DN at the ceiling at -9.2 % and moved the error to +13 ps at the top of the window (tt). They were not kept.
- The 20 samples at tt (pdcp bench on 284e7cc) spread by 4.1 ps σ at VBP0 and 9.3 ps at the ceiling. Runs with mismatch on one device group at a time (the kit's mm_ok cleared on every other device, 8 seeds a group, charge runs at VBP 0.7325 V, tt) gave these σ at the ceiling: pump down reference (XM7 to XM12) 5.7 ps, cascode biases (XM5, XM6, XM13, XM14) 4.2 ps, up reference (XM1 to XM4) 3.9 ps, detector transistors 2.8 ps, detector gates 1.9 ps, pump switch drive 1.7 ps, floor 1.4 ps, output and dump legs 1.4 ps and the rest of the bench 0.7 ps, 9.2 ps in all. Gate shifts of 5 and 15 mV on single devices, times the kit's threshold sigma, put 2.6 to 3.7 ps each in XM1, XM5, XM6 and XM10. At 0.6 V the same split gave 4.4 ps in all, led by the detector's transistors (3.1 ps).
- The cause was headroom. At the ceiling the weak diodes left 49 mV across the up mirror and switch and 82 mV across the down ones (tt), so both mirrors ran in triode and a few mV of mismatch in the references, the cascode biases or a cascode copy became a current mismatch.
- XM1 and XM5 at twice their width and length cut the ceiling's spread from 7.7 to 4.6 ps rms on the same 8 seeds, but raised the pump current by 55 % in the middle of the window and by 95 % at the ceiling, because a 0.8 µm copy no longer tracks the 0.4 µm cell tail in weak inversion. It was not kept.
- Four times the area in XM6, XM14 and the floor mirrors at the same W/L left the ceiling's spread at 7.4 ps rms (8 seeds, tt). On its own it was not enough.
- XM6 at half its W/L (0.5/1.2 µm) gave the up mirror 0.13 V at the ceiling but left the down mirror 7 mV, because XM13 had been over-copying the up reference while XM2 was in triode. UP/DN reached 1.52 at the ceiling and the nominal error +18 ps in the middle of the window (tt). XM14 at 0.5/3 µm restores the down side, which gives 0.12 V or more across both mirrors over the window and UP/DN within 1 % at the ceiling. With XM21 narrowed from 1.26 to 1.14 µm to recentre, the 20 samples at tt read -26.8 to +20.7 ps at 3σ (mean -3.1 ps, σ 7.9 ps) against -28.7 to +30.0 ps, with 4.1 to 4.4 ps σ at every level of the window. The band is then set by the nominal profile, -4.6 ps at VBP0 to +4.1 ps in the middle of the window, because a sample's worst level changes sign across the window. XM21 at 1.18 µm moves the profile up by about 1.2 ps and gives -24.2 to +25.3 ps (nominal worst +5.8, +10.9 and +6.4 ps at tt, ss and ff).
- Magic's netlist of the drawn line left the two rppd bodies as nets tied to ground only through 1 TΩ, and with KLU a select curve run at ss stopped on a time step too small at VBP 0.648 V (without KLU, or on the schematic, it ran). The reduced netlist splits each body's capacitance between the resistor's ends.
- With the drawn line at ff a curve run of the model's fit in the loop bench failed its operating point at VBP 0.579 V under KLU, and with the replica mux's start-state pull-down (below) a select curve run at tt failed its operating point at VBP 0.694 V with or without KLU, ngspice naming IRESET each time. 1 TΩ from every node to ground (rshunt, as the loop deck already had) let both through, so the decks that hold the whole core now carry it. Dropping KLU alone did not.

Output path and replica
-----------------------

- The mux's two paths differed by up to 16 ps because one select inverter drove both enables. Both polarities now come from equal local inverters, and the PMOS stacks were widened from 3.6 to 4.6 µm for equal edges.
- The swing amplifier took 300 to 330 ps with a 45 µA tail and 2 µm diodes. An 80 µA tail, small diodes and 2x output mirrors gave 226 ps at tt. Driving one output inverter instead of two, with a 110 µA tail and 4x and 5.2x output mirrors, gave 158 ps. A wider input pair loaded the line and was 25 to 40 ps slower.
- A transmission-gate mux took 40 ps but left the amplifier driving the trim's resistor, which cost 30 ps and put the amplifiers over their power budget. A NAND-NAND mux with split pull-down stacks takes 102 ps at tt. Its fall edge was 25 ps slower than its rise, because the sink path has one more mirror node, and a 3:1 first inverter brought it to -8 ps.
- DOUT duty read 50.8 % at tt because the trim and the buffer fall more slowly. The last driver PMOS went from 29 to 24 µm (50.2 to 50.4 %).
- Whole 8-unit trim segments, one per RC node, with the LSBs on the last node, were not monotonic (code 7 to 8 gave -1.3 ps and 15 to 16 gave +25 ps), because each node's delay per unit depends on its neighbours' slopes. Every segment and TRIM2 are now spread over all nodes.
- A 3-node trim gave span_up of 149.6 ps at ff and 600 MHz because its nodes did not settle within a half period. Four nodes with a 7.5 µm resistor and no input inverter fixed it.
- Changing the trim code every period at 600 MHz changed it while an edge was inside the trim (step_min of -13 ps). The bench now holds each code for two periods at 600 MHz.
- The replica at code 32 is 1.14 ns at tt, 1.49 ns at ss and 0.88 ns at ff in the sign-off run of the trim bench, against 0.47, 0.68 and 0.36 ns in the budget. The four buffered RC stages cost about 0.40 ns and the ±150 ps range about 0.25 ns more, on top of 0.54 ns of receiver, mux and driver copies. The counterpart has since moved into the REFCLK path (see Input path and samplers), which took the replica's share at ss from 1169 to 344 ps.
- The ampmux bench with the whole skew sampler and replica_delay took 22 s a search run. DOUT is now loaded by a copy of the sampler's input and DCLK/DCLKB by the replica's mux copies.
- Under mismatch the FCLK duty at the loop-1 lock point spread with a σ of about 3 %. The amplifier's pair runs in triode on the line's slow edge there (2.4 mV/ps), so the output node's source and sink mirrors, built from 0.065 to 0.34 µm² devices, set the pulse width. A 6 µm pair (σ 2.25 %, line edge from 267 to 390 ps), mirrors at 0.26 µm (316 ps, no gain), cross-coupled PMOS loads (+40 ps, no gain), a doubled sink copy (σ 1.51 %, no edge at ss VBP0, 0.91 mW) and interpolating muxes from both amplifiers (σ 1.5 to 1.8 %) did not close it.
- A duty trim inside each swing amplifier was built and measured but not taken into the design. A sink leg in parallel with the amplifier's copy into its NMOS mirror (0.5x to 1.7x of the copy, a 12 µm PMOS switch on a control node) was driven by an integrating amplifier (16 µm² pair, 400 fF) that compares OUT, averaged through matched 50 kΩ rppd units, with three quarters of VDD. In the ampmux bench it held FCLK duty at 49.05 to 51.18 % (loop 1) and 48.87 to 51.10 % (loop 2) at 3σ of 20 samples at tt, and 49.9 to 50.3 % at tt, ss and ff, for 0.86 mW and about 18 ps more delay. During IRESET the line is held, so each amplifier's output is static and its control runs to a rail, and after the release it takes about 90 ns to settle. Until then the trim moves DCLK's rising edge by up to 130 ps, and the selection is made on those first edges, so the guard's margin is not safe. The trim needs a preset of its control during IRESET, and so a reset input on the amplifier, before it can be used.
- The edge-combining mux first shared one reset tail between both reset branches. The selected clock's own reset device then pulled FCLK down as soon as the other clock's reset enable opened while it was still high, so FCLK fell 1.2 to 1.5 ns late (hand deck with inverter-driven clocks, tt). Each branch now has its own enable device above the shared tail.
- A reset stack of 2 µm devices reset FCLK 124 ps after the deselected clock at the control's fast end, against a 90 ps set, so the reach was +33 ps instead of -60 ps (same deck, tt). The stack went to 8 µm with a 16 µm tail.
- A two-device reset stack, whose tail gate is passed R by a transmission gate during the reset pulse, reached -58.7 ps at R of 1.1 V (tt), but each pulse draws about 4.8 µA from R at 600 MHz, which an integrator output cannot supply without an offset, so it needs a buffer on R. It was not taken.
- With a 0.3 µm hold-low device FCLK still sat at 0.11 V when the next set came at the control's slow end, which moved the rising edge by 4.4 ps (tt). The hold-low stack is now 2 µm and opens on a small NOR of the selected clock, so it barely fights the set. Gating it with the set stage's output instead slowed the set by 3 ps, and a 4 µm hold with a high-threshold sense inverter slowed it from 108.9 to 117.6 ps.
- A strong finishing pull-down, enabled by the reset pulse once FCLK fell below a high-threshold sense inverter, slowed the set by 7.6 ps and did not steepen FCLK's falling edge, which slows around 0.5 V where the driver's input goes through its Miller plateau.
- The corrector first averaged FCLK itself, so it held FCLK's area at half the supply. FCLK's starved falling edge then put the duty at 0.6 V at 48.6 to 48.9 % at tt (hand deck from the release at the slowest loop-1 lock point). With a 20 kΩ averaging resistor against 100 kΩ divider units the average also sat 20 mV below FCLK's mean, because the voltage coefficient of rppd weights the high and low halves of the cycle differently. The divider and the averaging resistor are now equal units. A balanced sharpening inverter read the slow edge late and gave +1.75 % the other way; a first inverter that switches above half the supply gives 50.24 % at tt and 50.22 % at ff in loop 1.
- Whole output_mux copies in the replica tripled the new mux's extra load on DCLK and DCLKB (41 µm of gate on each clock against 12 µm with the plain mux), which slowed the amplifiers by 17 ps at tt (ampmux bench, first cut) and so lengthened the loop's total delay. The replica now carries inline copies of the set path with a small reset and dummy drains on the output.
- A 0.3u/0.3u floor device gave no reset at the control's slow end in loop 2 at tt, and 0.3u/0.13u with 6 µm set devices gave none at ss. The floor is now 0.4 µm.
- A deadline that takes FCLK down at the end of the reset pulse, so that the slow end no longer depends on a floor current, was tried three ways (hand runs of the corrector bench, tt). Devices of their own on FCLK, gated by the delayed deselected clock and opened by the selected clock, gave +394 ps at the slow end and -60.1 ps at the fast end, but their drains slowed the set from 104.4 to 110.4 ps, beyond the plain mux's. With 1 µm devices FCLK was not fully low at the next set and its rising edge moved by 3.0 ps. Below the clock's own reset device, for a window from the delayed copy to a slow inverter after it, they loaded the delayed copy so much that it rose over 600 ps and the reset pulse ran into the next set. The floor device stayed.
- At ss the control's slow end left FCLK at 0.04 to 0.1 V when the next set came, because the hold-low stack's sense inverter flipped late, and the rising edge moved by 4.6 ps (corrector bench, d361651). A 3 µm hold-low stack with a 1.5 µm sense PMOS finishes the reset (1.2 ps, hand run of the bench's loop-1 cases at ss), and 6 µm set devices win back the 3.8 ps that the stronger hold took from the set at tt.
- The one-stage reset gains on the two-stage set most where gates are slow: the reach at the control's fast end is -84.5 ps at ss, -55.5 ps at tt and -36.6 ps at ff (corrector bench, d361651). Neither wider reset devices nor a wider tail moved the tt figure by more than 3 ps, because the reset is limited by the deselected clock's edge and FCLK's load. Splitting the set path into a slow first stage and a fast second stage, with the reset acting on the node between them, is the next trial.
- With the drawn line at tt the select bench's curve read 4.59 ns at VBP 0.594 V between 1.11 and 1.65 ns, so row curve_monotonic failed. The replica mux's Y started high at the operating point, and the first DCLK rise, which sets it, gave no LCLK edge, so the bench read the next one. Its set and reset pulse leave Y on its keeper while the clocks are held, so a part could start either way. A weak pull-down on B now holds Y low in the half cycle where B is high, IRESET included, and moved the steady set edge by under 3 ps (hand runs of the curve deck at tt, 0.544 and 0.594 V). It was first a stack on B and the delayed inverse of A, whose middle node floats in the copy where both are low, and operating points then failed at tt and ff.

Closed loop at the corners
--------------------------

- In the sign-off run the loop bench at ss ended with VBP at 0.20 V and its feedback three periods away from the target (5.7 ns of error). The minimum total delay at ss (2.40 ns at code 32) already exceeds the 533 MHz period, so no lock at T existed there until the replica path was shorter. With the trim's counterpart in the REFCLK path the ss loop locks in loop 1.
- In the same run at ff VBP ended at 1.22 V, above the line's stall near 0.85 V, with no feedback edges and no recovery (592 ps of error at the end). The cause was the replica bias, whose amplifier took its tail from VBP and left VBN stale above the stall, so the pump mirrored from VBN went dead. The detector answers a stopped feedback clock with DN at every corner (pdcp bench). The bias now has its own current, the pump a floor current, and the window detector resets a VBP above the ceiling.
- With the line, replica and pump repaired, the power bench read 10.6 mW at 600 MHz and tt at code 32 and 8.5 mW at code 0, against 8 mW. Both codes picked loop 2, and code 32 sat on the loop boundary, so its lock point lay a guard above the line's preset, where the cells and everything mirrored from them draw most. A hand run of the same deck with a 1 Ω resistor in each block's supply gave, at code 0, 1.28 mA in the clock buffer, 1.55 mA in the replica path, 0.65 mA in the skew sampler, 1.20 mA in the cells, 0.54 mA in the bias and 0.60 mA in the pump, of 7.05 mA. Three changes were made together: a half-scale replica in the bias, 0.89 mA less in the converters, receiver, replica and sampler copies, and a higher VBP0, which moves the first loop-1 code at 600 MHz and tt from 33 down to 11. The power bench now reads 6.1 mW at code 32 (loop 1) and 7.3 mW at code 0 (loop 2). A pump at half the current was tried as well and reverted (see Detector and pump).
- With the extracted line FCLK's duty in loop 1 spread to 48.72 to 53.34 % at 3σ of 20 samples at tt (run of 45b4716, 49.08 to 52.50 % on the schematic line), and the window's ceiling at ss and -40 °C came to 13.67 mV under the line's stall, against 20 mV, because the extracted line stalls at a lower VBP. Neither is fixed yet. The duty waits for the output path's repair, and the ceiling can come down by about 7 mV against lock margins of 21.5 mV or more. Both rows are pending.

Benches and tools
-----------------

- A copy of the power deck with a 0 V source in each block's supply failed its operating point at the reset input. 1 Ω resistors took their place, and each block's current was read from the drop across its resistor. With them in the supplies code 32 picked loop 1 where the unchanged deck picks loop 2, so the split is a guide to where the power goes, not a measurement of the unchanged deck.
- OSDI model cards written as `type(p=v ...)` lose their first parameter in this ngspice, so the model's d0 was ignored. The cards are written without parentheses.
- REFCLK sampled back through an XSPICE adc_bridge gave up to one time step of jitter in the behavioural loop (10.9 ps hold error at 500 MHz). REFCLK now reaches the detectors as a digital edge.
- In ngspice's control language `<` and `>` redirect output, `let` vectors are lost when a new analysis starts, and `$&vec[$&k]` fails inside alterparam. Benches compare with `lt` and `gt`, keep values in `set` variables, and copy indexed values to scalars first.
- Any line that ngspice starts with "Error" stopped a bench, including a measure that finds no crossing by design. The bench runner now lets measure failures pass and fails on the use of a missing vector.
- The loop bench first took each reference edge against the nearest feedback edge, which would read a lock at twice the period as a small error. Edges are now counted from the release and feedback edge k is held against reference edge k + 1, so a harmonic reads as a whole period.
- The select bench's first 600 MHz runs at ss stopped 4.5 periods after the release, before the first LCLK edge of a 2.4 ns path, and the measurement failed. Each selection run now lasts 3 ns longer, and a case whose line passes no edge counts as wrong instead of stopping the bench.
- The closed loop on transistors ran at about 4.8 s of CPU per simulated ns with ngspice's default sparse solver. KLU gave identical edges about 30 % faster, so the transient benches use it.
- One ngspice session ran every selection case in series and took over 30 minutes a corner. The cases now run as separate ngspice processes of one thread each, at most four at once (SPICE_JOBS). The three codes of one frequency and duty share a session, which sets every source again with `alter` before each transient, and runs stop at the edges they need.
- The parallel select bench first stopped each selection run at three periods plus 1.5 ns. At ss the enables settle after REFCLK's third rise behind a path of about 1.2 ns, so every ss case read as wrong with both enables still low. The runs now end 2.4 ns after the input's fourth rise, and the bench fails if a run ends less than 0.8 ns after REFCLK's third rise or if LSEL or an enable moves in its last 0.4 ns.
- The pdcp bench's window sweep was written without vector names, so the sweep reader found no header and the bench failed. The deck now sets wr_vecnames and wr_singlescale.
- The first clean-clone sign-off run of the corner work failed its lock check, because the locked limits of the drawn line had never been copied into signoff/. They are now copied unchanged.
- In ngspice's control language `>` inside `let` is read as a redirection and wrote stray files, and there is no `sum()`. The recovery deck uses `gt` and the mean times the length.
- The bench runner started each parallel run as `exec ngspice > log`. The redirection returned at once, so every run looked finished at its start and the runner then waited on the runs one after another, with follow-up runs queued behind unrelated long ones. The shell now holds the pipe until ngspice ends.
- Moving the trim bench's reference path into a short run of its own cut its CPU time by about 40 %, but moved step_max at 300 MHz from 9.797 to 9.197 ps, only through the time grid. Runs at a quarter of the time step show that the bench at 50 steps a cycle reads step_max 0.7 to 1.5 ps high. The bench was first kept as it was, with its two clock rates as two processes. When the sign-off run had to come down from 54 minutes, the split was made after all (step_max 9.13 to 9.64 ps at tt, step_min 4.37 to 4.55 ps, the replica against the reference path within 0.7 ps), since the grid moves these figures by the same amount either way and the trim rows have 5 ps of margin or more.
- Starting the select bench's input clock in its low phase made REFCLK's first edge 10 ps later, because the REFCLK path remembers the clock toggling during reset, so every preset delay read 3 to 18 ps short. The clock starts with a full high phase.
- A time step of T/50 in the guard bench instead of 20 ps moved the guard by 1 to 2.5 ps and widened the δs spread from 0.77 to 3.14 ps for 3 s less CPU. The 20 ps step stays.
- With only the pump's references on VBN, the replica bias in the pdcp bench ran in a limit cycle. The bench now holds a static line, a guard cell and the VBN wire on VBN, as in the core.
- The bench runner wrote ngspice's stderr into the log that the figures are read from. In one mismatch sample a gmin-stepping note landed inside a printed line and the figure was lost. Stderr now goes to a file of its own, which is still searched for errors.
- After the load match and the pump change, the loop bench at ff stopped in lock at 248 ns with a time step too small on IRESET, and gave no figures. More Newton iterations a time point (itl4 = 100) did not help. A 1 TΩ shunt from every node to ground (rshunt) lets the run through, and the loop bench now sets it.
- The select deck held a whole skew sampler and a whole reset controller as loads, about a third of its devices, although only their first stages touch REFCLK, CKFREE and VBP. With those input stages in their place the select bench's CPU time fell by about half, every selection stayed the same and the preset delays moved by at most 11 ps at tt.
- KLU in the trim bench saved 8 % of its CPU time but moved step_min at 600 MHz from 4.37 to 5.02 ps through the solver alone, and a 100 ps maximum step in the loop bench saved 24 % but moved REFCLK and LCLK edges by up to 11 ps in the first 60 ns. Neither was kept.
- The sign-off run's benches were listed longest first in the configuration so that the power bench would start early. signoff starts them in the order of the rows that name them, which the locked limits fix, so the power bench still started after about 29 minutes and ran alone for its last 4. The order was put back.
- The ampmux bench pairs the third input edge with the third DOUT rise counted from its operating point. With the edge-combining mux FCLK can start high there, so at ff the first set gave no DOUT rise, the search read 2.34 ns at VBP0, one period too much, and ran loop 1 at its minimum delay (commit f056964). The bench needs IRESET at its start, as the corrector expects, or a pairing that does not count from the start.
- With the whole replica_delay at code 32 loading DCLK and DCLKB, the ampmux bench took 432 s of CPU a sample at tt, because the replica's trims and drivers switch on short RC stages. DCLK and DCLKB see only the gates of the replica's set-path copies, so the copies became the block replica_mux, which the ampmux and corrector benches load the clocks with, and a sample takes about 250 s (hand run on 2af0e30).
- The ampmux bench first released IRESET from a kit flop (sg13g2_dfrbp_2 on the inverted CKFREE, as in the reset controller). Although it switches once, the flop took about a quarter of every 9.5 ns search run at tt (10.3 to 12.9 s against 7.8 to 10.5 s without it, runs side by side on a loaded machine). IRESET now comes from a copy of the flop's output stage (sg13g2_inv_2), whose input a source raises in the input clock's low phase.
- KLU made the ampmux deck with the plain mux about 25 % faster (5.3 against 7.1 s a search run at tt) but gave nothing with the edge-combining mux (10.4 against 10.3 s). The bench keeps the default solver.
- The whole skew_sampler on DOUT in place of its input copy took 13.5 s against 5.7 s a search run of the ampmux bench (tt, scratch corrector). The bench keeps the sampler's attenuator, mid reference, converter, CKFREE buffer and gate as copies, with the sampler's present values.
- With a scratch latch in place of the edge-combining mux, the third DOUT rise of a search run came a period later with one solver than with the other at the same VBP, because the operating point left the latch set in one and reset in the other. The search now counts the selected clock's rises from the start and takes the DOUT rise that follows the third.
- After a stop condition ngspice printed "doAnalyses: Too many iterations without convergence" in place of "pause requested" when the run's operating point had needed source stepping (ampmux bench with the scratch corrector), so that line does not by itself mark a failed transient. A run that resumes and stops again reports "simulation interrupted" without the analysis name, which the bench runner now accepts after a met condition.
- Aimed at row range_low, the planted filter fault ran the model bench again at three corners in every CI run, about 13 minutes of wall time. It now fails row preset_settle of the filter bench (benches/loop_filter.sp), where the preset from 0.85 V takes 90.9, 132.9 and 59.8 ns at tt, ss and ff under the fault against 9.3, 13.7 and 6.2 ns without it and a limit of 26.6 ns (signoff sim of the filter bench on 5b79eaf with and without the patch, about 17 s of CPU a corner). The deck's reset now lasts 200 ns in place of 40 ns, because a faulted preset would otherwise print no settling time.
- At ff the loop-1 search of the ampmux bench ended after its 10 runs at VBP 0.773 V with 1.697 ns against the 1.817 ns target, because the step to 0.80 V gave 3.7 ns and the secant, clamped to the inner 80 % of its bracket, crept up from the low end. The search now extends the last two delays while it is below the target, takes a parabola through both ends of the bracket and the third point nearest the target, and falls back to an Illinois step. Loop 1 reaches 1.815 ns at ff in five runs, and at tt the two loops take 5 and 4 runs in place of 7 and 6 (ampmux bench, --samples 0, commit c6d548f).
- The ampmux bench's copy of the sampler's input still had 7.5 and 10.6 µm attenuator arms and no capacitor, from before the quarter-current attenuator. It now has the sampler's 30 and 42.4 µm arms and 6 fF capacitor, and DOUT's duty at tt moved from 54.42 to 54.43 %.
- A maximum step of 33 ps (T/50) in place of 20 ps in the ampmux deck moved FCLK's duty at tt by 0.01 %, but the period averages of the corrector's control scattered more, so the control settled in 70 ns in place of 60 ns and the bench took 186 s of CPU against 176 s. The deck keeps 20 ps.
- The select bench's first search for the VBP of each loop's highest lock point read the first LCLK or LCLKB rise after the release, as the delay curve does. Near the top of the window at ff the held line left LCLK and LCLKB both high through the reset at some levels (0.781 and 0.786 V for loop 1 at 510 MHz and code 63, 0.790 V for loop 2 at 300 MHz and code 0) but not at others in between, so the first input rise passed no LCLK rise and those levels read as stalled. The first edge after the reset also ran slower than the next (2.032 against 1.952 ns at 0.776 V in loop 1, 9 ps in loop 2), so it overstates the delay that a running loop sees. The search now reads the input's second cycle and counts LCLK's rises from one later when LCLK is high at the release (select bench at ff on the schematic, first version of the search).
- A copy of the output mux's input devices on DCLK and DCLKB in place of the mux, the duty corrector and the driver did not make the select deck faster (16.8 against 15.9 s of CPU for one 300 MHz case at code 32, hand runs of the deck at tt), so the time of a run is spread over the whole chain and the deck keeps those blocks. The first such copy left FCLK's wire load on a floating node, and its operating point failed.
- A maximum step of T/25 in place of T/50 in the recovery deck, with the hold from 45 ns and the stop at 122 ns, took 446 s of CPU at ss for the two cases, 1.83 s per simulated ns against 1.93 s at T/50 in the one-process deck (signoff sim of the recovery bench and a hand run of the one-process deck at ss, both from 86e986a), because the clock edges and not the maximum step set most time points. The deck keeps T/50. Each case spent about 37 % of its time points before its hold (tt, ss and ff), in the start from reset, so both cases now run in one process and the second hold starts once the first restart has shown its edges.
- The select deck's load copy of the window's ceiling, as four separate 6u/0.13u gates on VBP, made the code-32 run of case_300_50 at tt fail at 7.9 ns with a time step too small at IRESET, and the same deck with one device of the same gate area (24u/0.13u, eight fingers) or with the four gates in series ran through (hand runs of the deck at tt). The deck keeps the single device.
- A maximum step of T/25 in the power deck read 6.307 against 6.299 mW at code 32 at tt, over the bench's 0.005 mW tolerance, for 15 % fewer time points. A lock run that ended at 116 ns in place of 128 ns read 6.377 mW, because the power still falls after lock. Both were taken back (hand runs of the power bench on 1dbf628).
- A curve step of T/50 in the model's fit moved the loop bench's tt curve by up to 1.3 % (cd1 from 904.35 to 915.97 ps), and at 300 MHz it left 8 ps of scatter from edge to edge, so only one level settled over 7 edges. Seven edges a level in the loop bench's curve moved the tt lock point by up to 1.5 ps. The fit keeps T/100, and the loop bench's curve takes 8 edges, which keep every settled delay near the lock point within 0.5 ps of 11 edges at tt, ss and ff (hand fit runs on 8cda795).
- Maximum steps of 33 and 50 ps in the ampmux deck moved the corrector's settling from 60 to 70 ns at tt, and at 50 ps loop 2's control still moved 0.26 mV over its last 16 periods against the 0.25 mV allowed. A 15 ps step read within one period of the 20 ps one, which the deck keeps (hand runs at tt on 8cda795).
- A step of T/25 in the select deck took 5 to 15 % fewer time points but no less CPU (31.1 against 31.8 s for case_300_50 at tt), because each point then takes more Newton iterations.
- The pdcp deck's second reference cycle is not settled yet (250 to 310 fC of net charge whatever the offset), so the charge runs stay three cycles long. A crossing interpolated between two runs at ±20 ps lay 1.2 to 2.2 ps off the three-run answer, because the charge curve bends there. Each level after the first now starts at the crossing of the level below and takes two runs.
- The trim bench's 600 MHz run with one period a code in place of two, the code changing 0.6 of a period before the measured edge as at 300 MHz, took 74 s of CPU in place of 129 s at tt but read step_min 0.41 ps against 3.84 ps and step_max 9.85 against 8.77 ps, because one period leaves too little time around the measured edge: the code changed 1.0 ns before that DCLK edge and again 0.67 ns after it, while the replica alone takes 1.16 ns at tt. It was taken back (hand run of the bench's 600 MHz deck at tt).
- A maximum step of 25 points a period in place of 50 in the reset controller deck, whose small circuit takes about one time point a maximum step, cut the bench from 139 to 110 s of CPU at tt and kept held_min_cycles within 0.006 cycle and the detection times within 0.03 ns at tt, ss and ff. It was taken back because clock decisions moved by a whole cycle: at ss the release after RSTN at 300 MHz came 3.35 ns later, and at ff three of the pauses' hold counts grew from 17.65 or 17.15 to 18.65 or 18.16 cycles (signoff sim of the reset bench, one core a run).
- In the first clean-clone run with the drawn line (45b4716) the pump bench failed at every corner, because its pdcp_static deck read a cell's tail current from a device inside the schematic replica bias, which the flat extraction does not have. The guard cell now sits on a supply of its own and that supply's current is the cell's tail current.

Controller and model
--------------------

- With a 75 MHz CLK and a 300 MHz host, HACK arrived before TRIM had changed, because the acknowledge left on the same CLK edge that issued the write. The acknowledge now leaves one CLK cycle later.
- A calibration from +120 ps first ended at code 49 with +6.5 ps left, because EARLY was sampled at once after LOCKED, while the loop's error was still decaying inside the lock window. The search now waits 16 CLK cycles after LOCKED and ends at code 50 with -0.2 ps left.
- The first co-simulation wrapper of dll_ctrl had 8 inputs where the deck passed 15, and d_cosim dropped the extra bits without a warning, so every sweep case ran at code 32. The wrapper takes the fuse bits, and a sweep case whose final TRIM differs from its fuse code now fails the model bench.
- The model's trim offsets taken on the first edge after the operating point read code 0 at -192 ps at tt against -236 ps in the trim bench, and the -120 ps calibration ended 23 ps off. The offsets now come from the second edge of a running clock, and the residual is 3.2 ps.
- A time step of 0.15 or 0.3 of a line stage in the model's line collapsed the delay after lock, so the step stays at 0.07 of a stage.
- With the filter ten times too large, a model run stopped on a time step too small. 1 TΩ node shunts (rshunt) let it through, and the nominal tt run gave the same figures with them.
- Icarus ran the co-simulated controller 2.5 times slower than Verilator for the same edges, so the model uses Verilator. vlnggen names its library ".so" for a .sv top file, so the build renames it.
- Reading whole model waveforms of up to a million rows took minutes. ngspice now measures the status values itself, the deck writes five columns, and they are read line by line.
- The planted filter fault was meant to fail the lock-time row, but with the filter's plates ten times too long (101 pF) the model locks at tt in 1.37 µs, under the 1.5 µs limit. Its sweep cases then lock in none of their run times, so the fault is held to row range_low, which it fails at every corner.
- The first phase-step comparison of the model with the transistors (the model's pump on its steady currents, its curve from the first edge after the release at 300 MHz, straight lines between eight points) could not read the response at tt, where the model never reached the 533 MHz target, and read 74 % off at ff. Four causes were found in block runs: the pump's net charge per picosecond of detector offset is 1.4 to 2.4 times its steady current for the first tens of picoseconds (pdcp deck at offsets of 30 to 600 ps, tt), the first edge after the release runs 40 to 180 ps later than the settled one, the settled delay at one VBP falls by about 4 % from 300 to 600 MHz (ss), and eight points over the window put the slope at the ss lock point a fifth low. The model now takes settled delays at the frequency of its case, a monotone cubic through twelve points with two of them 4 mV either side of the lock point, and a pump whose sources carry a fitted excess while they run alone.
- An excess that started at each source's switch-on left the model's net charge at zero offset 4 fC off the transistors', because two offsets on a side fix the excess only beyond the pulse both sources share, and the loop then sat where the excess was spent. The excess now runs only while one source runs alone.
- The transistor loop at T/50 carried about 3 ps of cycle-to-cycle scatter in lock at tt, the size of a tenth of the step response. Runs at T/100 and T/200 read the same kick and decay within 2 %, so the loop bench runs at T/100. Changing the tolerance in mid-run by stop and resume in ngspice worked, but the lock point moved by 1.3 mV with the tolerance and took about ten cycles to settle again, and the tighter tolerance cost more time than T/100.
- A step at 150 ns read a kick 15 % larger at tt than one at 210 ns, because the pump's references, behind their 28 ns pole, were still settling after the lock. The step comes at 210 ns, once the slowest corner has held lock for 50 cycles.
- A 100 ps step on the model's 60 ps input edges moved its REFCLK by about 94 ps, because the adc_bridge passes a crossing only at a time point. The model's input edges are 2 ps.
- With 2 ps time steps through the line's output edges, the model's feedback reached its detectors through an adc_bridge with a dead band of about 1.6 ps, and at ff the loop stopped 0.5 mV short of its settled VBP. The phase-step case runs 0.2 ps steps there.
- A model detector armed on an FB edge 10 ps after EN while UP, cleared one gate later, missed that edge. Its first comparison then began with REFCLK, and the loop ran VBP to the floor on DN alone (model bench, 550 MHz, 47 % duty, code 32, tt). The detector now arms on UP's own rise.
- The model's line followed VBP over its whole chain, so the feedback edge in flight took most of the last pump action, where on transistors the cells are passed within the first 70 % of the edge's flight, before the comparison that moves VBP. The tt model settled 30 % slower than the transistors. The chain now begins with the cells and their own delay, fitted from the line's input and output in the curve runs, and REFCLK leaves the model's clock buffer as far behind the line's input as it does on transistors (868 ps at tt). With six stages for the rest of the path those stages still held the previous edge at ss, and the error alternated by 5 ps from cycle to cycle; that part has twelve.
- Near the ceiling at 533 MHz and tt a held level did not settle within 7 edges (a ±4 ps wobble at 0.698 V, 10 ns and still falling at 0.733 V), so the model's curve stopped short of the tt lock point. The loop bench's curve runs take 11 edges, and a level whose last four edges spread over more than 12 ps ends the curve there.
- A model run at ss and 500 MHz with trap integration fell to steps of 1e-16 s at the start of an LCLKB edge and took twenty times as long, and a calibration run at tt with 1 ps pump edges stalled the same way after CAL_DONE. The model uses Gear integration and 5 ps pump edges. A run that ended on its own stop condition was first failed by the bench runner, which took the interruption for a fault; the runner now passes it once ngspice reports the condition met.
- The model's loop gain did not settle with its time step: at ss the cycles to a tenth read 10.4, 11.0, 11.7, 13.3 and 13.3 at 0.07, 0.03, 0.02, 0.01 and 0.005 of a line stage, and at 0.07 the tt case had looked in agreement (4.7 %) by that error alone. The phase-step case runs at 0.01. At that step tt reads 24.4 % against 20 %, which stays pending: on transistors a low phase 100 ps longer delays the next LCLK edge by 23 ps at tt with VBP held, which drains a quarter of the kick in the first cycle, and the model has no memory of the input.
- The model's lock monitor first had one fixed ±60 ps window. Its edges now come from short runs of the lock_monitor bench at the corner, one for each loop; the first sweep of that bench, from -100 ps, missed the early edge at ss, which lies near -95 ps, and the sweep now runs from -160 to +150 ps in 4 ps steps.
- The first clock stop and restart case stopped the clock before the slow corner had locked, so it showed only a detection. The clock now stops at 0.5 µs, about 0.2 µs after LOCKED at tt and ss, for 20 ns.
- With the filter ten times too large, model runs stalled for good at one time point, in two ways. At tt a run repeated a step at 141.286 ns without end (in the project's CI run of 2b4ba67 the faulted model bench at tt ran past its 40 minutes); the same deck with the bound through the line's output edges at 1 or 3 ps instead of 2 ps, trap instead of Gear, or without the node shunts each ran through in under a minute. At ss a calibration run printed d_cosim's "XSPICE time is behind vtime" without end, at 1.97 µs with the edge bound at 1 ps and at 1.91 to 2.34 µs with the controller's output delay at 0.9, 1 or 1.1 ns, and ran through in 19 s with that delay at 20 ps (or 10 ps, or 5 ns; 100 ps stalled). Each model run now stops at a CPU limit (120 s in the model bench, more than four times the longest run seen, 300 s for the loop bench's step case) and runs again, first with half the edge bound, then with the controller's outputs 20 ps after their cause instead of 1 ns; a run that stalls on all three fails the bench. The cause inside d_cosim was not found.
- In the project's CI run of c79e075 the same fault's calibration run at ss stopped on a time step too small at 4.41 µs ("trouble with node vdd#branch"), which the runner took for a fault, so the faulted model bench printed no range. With half the edge bound it stopped so at 2.47 µs, and with the controller's outputs 20 ps after their cause it ran past 400 s; with reltol 1e-4 it ran through in 46 s (with trap integration in 41 s, without the node shunts in 226 s, each to the same trim code). A run that stops on a time step too small now runs again like a stalled one, and the third attempt is the first deck with reltol 1e-4; the faulted model bench at ss then printed a lock range of 600 to 300 MHz, which fails row range_low as the fault should.
- Under the same fault no swept frequency locked in every case, so the bench printed no range at all, and the sign-off read that as a row without a figure rather than a failed one. A case that did not relock after the clock stop also ended the bench with an error, so every other figure of that corner was lost. An empty range now prints its ends as bounds that fail both rows (the low end no lower than the highest frequency swept, the high end no higher than the lowest), and the restart case prints restart_533_relocked, judged by row model_restart, without failing the bench.
- On one core with SPICE_JOBS=1 the model bench took 15.9 minutes of CPU at tt (284e7cc), against the plan's 5. Seven curve levels in place of ten, gain runs at four of the eight pump levels with the excess interpolated between them, the lock monitor's sweep in 8 ps steps, lock cases that end 8 reference cycles after LOCKED in place of 24, and waveforms read in blocks brought it to 13.1 minutes (fc98174, same setting), so the budget is still not met. The curve runs take about 4 minutes and the 53 cases about 5, and every sweep case is judged by the range rows.
- The first case that pushes the model's VBP past the window's ceiling (533 MHz, model bench at tt on the schematic, in the run that added the case) read its relock one period off its target (1875 ps), because the line lost the edge that IRESET cut short in flight while REFCLK kept its own, and the total delay pairs edges by count. The delay and target are now taken from the edges after the last IRESET release.
- With seven curve levels the model bench at ss missed row range_low (400 MHz): at 300 MHz, 53 % duty and code 63 loop 1 was picked and never locked, 317 ps off its target. The levels run from VBP0 to the ceiling, the top one did not settle within the run, and the next one down, 40 mV under the ceiling, gave a settled total of only 2.76 ns, so the fitted curve stopped short of loop 1's 3.33 ns (model bench at ss on the schematic, run of f503fe7 outside CI). The curve keeps ten levels.
- After the pump's cascode-bias diodes were lengthened, the loop bench at tt read 8.32 cycles to a tenth of the step's kick on the model against 5.46 on transistors (row model_agree 52.5 %, loop bench on c8c27ec, schematic, outside CI), where the run of 86e986a with the older pump had read 8.6 %. The fit then ran the pump's gain at four of its eight levels, but with every level run again the clean-clone sign-off run of 346047d still read 8.18 against 5.46 cycles (50.0 %), so the interpolation is not the cause, and the model's pump transient no longer follows the transistors' at tt. ss read 12.8 % and ff 2.8 % in the same run. Open.

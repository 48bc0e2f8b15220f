# bedrockdeskew

bedrockdeskew is a wide-range dual-loop analog DLL in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C). It is the read and write clock deskew block of a DDR-class PHY at 300 to 600 MHz: it aligns the driven output clock DOUT with the external clock CLKP/CLKN.

A six-cell symmetric-load delay line delays the received clock. After reset the control voltage VBP is preset to the minimum delay d0, and the first edges choose the loop. Loop 1 locks LCLK, so line plus replica equals the period T. Loop 2 locks LCLKB and drives DCLKB out, so line plus replica equals the clock's low time. The selector makes the choice by arbitrating LCLKB's first rise, delayed by a guard δs, against REFCLK's second rise, so the loop whose target lies within reach is chosen at any input duty from 47 to 53 %. The output mux sets FCLK on the selected clock's rising edge and resets it on the other clock's rising edge, through a pull-down whose current a duty corrector sets so that FCLK's duty settles to half the period. A replica of the REFCLK path, the output mux's set path and the driver closes the loop, and a 6-bit replica trim removes the residual skew. The technique is that of "A Wide-Range Dual-Loop DLL with Programmable Skew-Calibration Circuitry for Post-Package" (Choi, Moon and Wee), sections III and IV, ported as described in doc/porting.rst.

```
CLKP/N ─► clock_buffer ─┬─ ICLK/ICLKB ─► vcdl (6 × delay_cell, replica_bias) ─► swing_amplifier ×2 ─┬─ DCLK ──┐
            ▲ IRESET    │                  ▲ VBP                                                    └─ DCLKB ─┴► output_mux ─ FCLK ─► output_driver ─► DOUT
                                                                                                                 ▲ RESET ◄─ duty_corrector ◄─ FCLK, IRESET
 RSTN ─► reset_controller (missing-clock detect)                                      DCLK/DCLKB ─► replica_delay ◄─ TRIM[5:0]
            │           ├─ CKFREE ─► clock_divider (÷4, reset by RST_N) ─► CLK
            │           └─ REFCLK ──┬──► phase_detector ×2 ◄── LCLK, LCLKB ◄──────────────────────┘
            │                       ├──► loop_selector (LSEL, EN1, EN2) ◄── LCLK, LCLKB
            │                       │    charge_pump ─► loop_filter (VBP, preset)
            │                       ├──► lock_monitor ◄── LCLK/LCLKB (selected) ─► INWIN
            │                       └──► skew_sampler ◄── DOUT (through a copy of the REFCLK path) ─► EARLY
            └────────────────────────────────────────────► IRESET (status)
```

## Results

The figures are those of the benches named in each row in the clean-clone sign-off run of commit 45b4716 (.ci/run: `signoff run` of signoff/vcdl.toml, SIGNOFF PASS, and of signoff/dll.toml, 48 of 57 spec items, both configurations' planted faults caught, 409 tests passed), the first run with the drawn line, or of the run named in the row. The vcdl is drawn, and every bench that holds it simulates its extraction (capacitance only, the reduced netlist that `make layout` writes), while every other block is the transistor schematic with the kit's models, junction areas and estimated wire loads between blocks. Rows marked "schematic line" name an earlier run of the whole schematic. Hand runs of the Tcl benches (`make select`, `make power`) simulate the schematic line, so they differ from the sign-off by the line's wiring. The line's supply sensitivity comes from signoff/vcdl.toml, on the extracted line alone. The lock time, lock range, residual skew and clock-stop restart come from the behavioural model, fitted at each corner to the block runs, and the model's agreement row compares it with the transistors on a reference step. doc/datasheet.rst has the block figures.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Loop chosen at 533 MHz (schematic line, run of 346047d) | 1 | 1 | 2 | | loop |
| Largest phase error over 50 reference cycles before the step, ps | 5.22 | 10.5 | 1.24 | 30 | loop |
| DOUT against the CLKP/CLKN crossing in lock, code 32, ps | -11.3 | -31.9 | -1.6 | ±50 (project row) | loop |
| Supply power in lock at 533 MHz, mW (schematic line, run of 346047d) | 5.72 | 4.90 | 8.66 | | loop |
| Model against transistors on a 100 ps reference step, worse of kick and decay, % | 43.0 | 5.7 | 34.3 | 20 | loop |
| Minimum total delay at code 32 (dmin), ns | 0.99 | 1.35 | 0.76 | at most 1.667 | select |
| Total delay at the window's ceiling (dmax), first edge after the release, ns | 3.90 | 7.83 | 3.05 | at least 1.67 | select |
| Span dmax/dmin | 3.92 | 5.80 | 4.02 | at least 2 | select |
| Curve rises monotonically from VBP0 to the ceiling | yes | yes | yes | yes (project row) | select |
| Correct loop at 300 MHz, 600 MHz and the boundary frequency | yes | yes | yes | yes | select |
| VBP window, floor to ceiling, V (VBP0) (schematic line, run of 346047d) | 0.288 to 0.743 (0.494) | 0.268 to 0.703 (0.448) | 0.323 to 0.813 (0.550) | | select |
| Highest lock point's margin under the ceiling after 10 % drift, mV | 23.8 | 21.5 | 26.8 | at least 9 (project row) | select |
| Window ceiling's sigma over 20 mismatch samples, mV | 1.88 | 1.82 | 1.96 | at most 3 (project row) | window |
| Window ceiling under the line's stall at ss and -40 °C, mV | | 13.7 (unmet, pending) | | at least 20 (project row) | window_margin |
| Line delay change per mV of a 20 mV supply step, extracted line alone, ps/mV | 0.217 | 0.160 | 0.069 | at most 0.3 | supply (signoff/vcdl.toml) |
| Drawn vcdl: DRC violations, LVS, area | 0, match, 3837 µm² | | | 0, match | vcdl configuration |
| Drawn vcdl: largest distance from any part of the N+ active to a substrate tie, µm (make layout on 949e7d5) | 7.02 | | | at most 20 (the kit's latch-up rule LU.b) | make layout (scripts/latchup.py) |
| Static phase error, worst over the window, ps | +5.6 | +10.6 | +6.3 | ±30 | pdcp |
| Static phase error, 3σ of 20 mismatch samples, ps | -24.1 to +25.3 | | | ±30 | pdcp |
| FCLK duty at 600 MHz after the duty corrector settles, loop 1 and loop 2, % | 50.77, 50.76 | 51.18, 51.15 | 50.24, 50.30 | 47 to 53 | ampmux |
| Duty corrector, release to settled, loop 1 and loop 2, ns | 56.7, 58.3 | 88.3, 86.7 | 53.3, 50.0 | 150 (project rows) | ampmux |
| FCLK duty, 3σ of 20 mismatch samples, loop 1 and loop 2, % | 48.72 to 53.34 (unmet, pending), 49.76 to 51.84 | | | 47 to 53 | ampmux |
| FCLK duty in lock at 533 MHz, % (schematic line, run of 346047d) | 50.64 | 51.04 | 50.21 | | loop |
| Reach of the reset about the set, fast and slow end of the control, ps | -54.1, +140.0 | -82.1, +177.5 | -35.8, +125.1 | -60, +150 (project rows) | corrector |
| Power at 600 MHz in lock, largest of codes 32, 0 and the last loop-2 code (8), mW | 7.95 | | | 8 | power |
| Lock time from RST_N at 300 MHz, µs (model) | 0.51 | 0.49 | 0.51 | 1.5 | model |
| Lock range, MHz (model) | 300 to 600 | 300 to 600 | 300 to 633 | 300 to 600 | model |
| Residual skew after calibration from ±120 ps, ps (model) | 2.4 | 17.7 | 6.5 | 8 (stretch) | model |
| Lock again after a 20 ns clock stop, and after VBP is pushed past the ceiling, at 533 MHz (model) | yes | yes | yes | yes (project rows) | model |
| Controller benches, failures in cases | 0 in 26 | | | 0, at least 6 cases | logic |
| Controller flow: route violations, worst setup and hold slack, ns | 0, 0.40, 0.05 | | | 0, ≥ 0, ≥ 0 | flow |

The loop locks from preset at every corner. With the trim's code-32 counterpart in the REFCLK path the minimum delay at ss fell from 2.40 to about 1.27 ns, the replica bias regulates over the whole window, and a window detector in the reset controller restarts the loop whenever VBP leaves the window. Its ceiling is a stack of four load copies with a few millivolts of hysteresis, whose sigma under mismatch is under 2 mV at every corner, and it sits high enough that the highest lock point of either loop keeps at least 13 mV after a 10 % drift. VBP0 comes from a follower that tracks the corners, so at tt and 600 MHz codes 9 and above lock in loop 1 and the supply power stays under 8 mW. The pdcp bench drives the detector through copies of the core's clock drivers and loads, and the pump's mirrors keep their headroom at the top of the window, so the static error's 3σ band under mismatch is -24.2 to +25.5 ps. With the edge-combining mux and the duty corrector FCLK's duty under mismatch is met in both loops, while the corrector's reach, DOUT's duty behind FCLK's slow fall, the model's step agreement at tt and the skew sampler at ss and -40 °C stay open. The vcdl is drawn from the kit's PCells with VBP and VBN between grounded shields and a substrate tie in each gap between cells, passes DRC and LVS, and its extraction runs in every bench that holds the line. The extracted line is 4 to 9 % slower than its schematic, which moved dmin at ss to 1.35 ns and raised the lock margins, but it stalls at a lower VBP, so the window's ceiling at ss and -40 °C now sits only 13.7 mV under the stall, and FCLK's duty spread in loop 1 widened past its limit. A start-state pull-down in the replica mux keeps the extracted line's operating point from swallowing the first LCLK edge. dmax at ff now reads 3.05 ns where the schematic line read 6.05 ns, about one period at 300 MHz more, which a swallowed first edge would explain, although the schematic run was not repeated to show it. Every unmet row is listed with its reason in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which judges the benches against the locked limits in signoff/dll.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints with the reason for each row.

## Use

The commands do all their own set-up on a machine with ngspice, a python3 with the klayout module, OpenVAF, KLayout, Magic, Netgen, Icarus Verilog, Verilator, yosys with read_slang, OpenROAD and its flow scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT and `signoff`:

| command | what it does |
|---|---|
| `make lock` | closed loop on transistors at 533 MHz, typical corner, from preset and through a 100 ps reference step once locked, with the model fitted at the corner through the same step, about 27 minutes of CPU on two threads; prints hold_err_ps, lock_ns, the loop chosen, CLK edges while DLL_RSTN is low, INWIN in lock and the step's kick and decay on both |
| `make test` | the behavioural loop, the layout, the whole sign-off of both configurations (`signoff run signoff/vcdl.toml`, then `signoff/dll.toml`), then the measurement tests, 52 to 61 minutes and 343 to 398 CPU-minutes on 8 cores in the clean-clone runs of 45b4716, 7dfdde1 and 95195a5, against the plan's 240 CPU-minutes (pending row ci_time) |
| `make select CORNER=ss` | open-loop delay curve and loop selection at one corner (SPICE_JOBS ngspice processes at once, 4 by default) |
| `make power` | the whole core locked at 600 MHz, typical corner, at codes 32 and 0 and the last code that picks loop 2 |
| `make behavioural` | the behavioural loop (Verilog-A line and pump, XSPICE detectors, dll_ctrl co-simulated through Verilator) |
| `make logic` | the controller's benches: yosys synthesis check, Icarus reset and port benches, Verilator bench around a model of the loop; prints failures and cases, about 15 seconds |
| `make logic-synth` | the controller read and synthesised by yosys, latches refused |
| `make flow` | the controller through the OpenROAD flow on sg13g2_stdcell, slow and fast Liberty corners with a 5 % derate; prints route violations, setup and hold slack, area and power, about 7 minutes on two threads |
| `make layout` | the drawn vcdl into build/gds/vcdl.gds (`make gds` alone), Magic's extraction of it and the reduced netlist build/vcdl/vcdl.spice that every bench listing the vcdl simulates, then every part of its N+ active against the kit's latch-up rule LU.b (scripts/latchup.py, which fails the target), a few seconds |
| `make plots` | doc/lock_transient.png, doc/step_response.png and doc/delay_curve.png from the run folders of `make lock` and `make select` at tt, ss and ff |

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one block a file, named as its subcircuit; spice/dll_core.sp is the structural level that decks include |
| benches/ | ngspice benches and their Tcl drivers |
| scripts/ | run folders, waveform measurements, the extraction reduction, the latch-up measurement, plots |
| rtl/ | the controller dll_ctrl, one module a file |
| flow/ | the controller's OpenROAD flow configuration and constraints |
| model/ | the behavioural loop |
| tests/ | tests of the measurement code; tests/cases/ holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, design review, porting note, failures log and plots |

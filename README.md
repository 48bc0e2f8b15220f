# bedrockdeskew

bedrockdeskew is a wide-range dual-loop analog DLL in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C). It is the read and write clock deskew block of a DDR-class PHY at 300 to 600 MHz: it aligns the driven output clock DOUT with the external clock CLKP/CLKN.

A six-cell symmetric-load delay line delays the received clock. After reset the control voltage VBP is preset to the minimum delay d0, and the first edges choose the loop. Loop 1 locks LCLK, so line plus replica equals the period T. Loop 2 locks LCLKB and drives DCLKB out, so line plus replica equals the clock's low time. The selector makes the choice by arbitrating LCLKB's first rise, delayed by a guard δs, against REFCLK's second rise, so the loop whose target lies within reach is chosen at any input duty from 47 to 53 %. A replica of the REFCLK path, output mux and driver closes the loop, and a 6-bit replica trim removes the residual skew. The technique is that of "A Wide-Range Dual-Loop DLL with Programmable Skew-Calibration Circuitry for Post-Package" (Choi, Moon and Wee), sections III and IV, ported as described in doc/porting.rst.

```
CLKP/N ─► clock_buffer ─┬─ ICLK/ICLKB ─► vcdl (6 × delay_cell, replica_bias) ─► swing_amplifier ×2 ─┬─ DCLK ──┐
            ▲ IRESET    │                  ▲ VBP                                                    └─ DCLKB ─┴► output_mux ─ FCLK ─► output_driver ─► DOUT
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

The figures are those of the sign-off run, `signoff run signoff/dll.toml`, unless the row names another run. All come from the transistor schematic (no block is drawn yet) with the kit's models, junction areas and estimated wire loads. None comes from an extracted layout, and none is from the behavioural model unless the row says so. The bench and corner are named in each row. doc/datasheet.rst has the block figures.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Loop chosen at 533 MHz | loop 1 | | loop bench, tt |
| Lock from preset, largest phase error over the last 50 reference cycles | 14.5 ps | 30 ps (lock_tt) | loop bench, tt |
| Lock time from IRESET release to within 30 ps | 77 ns | | loop bench, tt |
| DOUT against the CLKP/CLKN crossing in lock, code 32 | -1.1 ps | ±50 ps (project row dout_skew) | loop bench, tt |
| CLK edges while DLL_RSTN is low | 2 | at least 2 | loop bench, tt |
| INWIN high over the last 50 cycles | 100 % | | loop bench, tt |
| Supply power at 533 MHz in lock | 6.7 mW | 8 mW at 600 MHz | loop bench, tt |
| Lock at ss and ff | not at the target (ss: 5.7 ns of error, ff: VBP at 1.22 V) | 30 ps | loop bench, ss and ff |
| Minimum total delay at code 32 (dmin) | 1.62 ns tt, 2.40 ns ss, 1.25 ns ff | 1.667 ns | select bench |
| Longest total delay before the line stalls (dmax) | 3.51 ns tt, 4.48 ns ss, 2.21 ns ff | 1.67 ns | select bench |
| Span dmax/dmin | 2.16 tt, 1.87 ss, 1.77 ff | 2 | select bench |
| Correct loop at 300 MHz, every duty and code | no at tt, yes at ss, yes at ff | yes | select bench |
| Correct loop at 600 MHz, every duty and code | no at tt and ss, yes at ff | yes | select bench |
| Guard δs and arbiter offset | 115 and 0.5 ps tt, 162 and 4.2 ps ss | | select bench |
| Static phase error at the detector inputs | 16.0 ps tt, 22.0 ps ss, 16.7 ps ff | ±30 ps | pdcp bench |
| Static phase error, 3σ of 20 mismatch samples | 40 ps | ±30 ps | pdcp bench, tt |
| FCLK duty at 600 MHz, loop 1 and loop 2 | 49.7 to 50.2 % over the corners | 47 to 53 % | ampmux bench |
| FCLK duty, 3σ of 20 mismatch samples | 46.1 % (loop 1), 53.2 % (loop 2) | 47 to 53 % | ampmux bench, tt |
| Trim step, largest and smallest | 13.0 ps (ss) and 3.7 ps (tt) | at most 15 ps, above 0 | trim bench, 300 and 600 MHz |
| Trim range above and below code 32 | at least 173 and 188 ps (ff) | 150 ps | trim bench, 300 and 600 MHz |
| Shortest IRESET after a clock pause | 17.2 input cycles (ff) | 16 (project row) | reset bench |
| Missing-clock detection | 4.6 to 7.1 ns | 3.5 to 10 ns (project rows) | reset bench |
| Behavioural loop at 533 MHz (model, budget parameters) | loop 1, 2.8 ps, lock in 100 ns | | make behavioural |

The loop locks at the typical corner. At ss the replica path makes the minimum delay longer than the 533 MHz period, so no lock at T exists there, and the select bench shows the same shortfall at 600 MHz. At ff the loop drove VBP past the line's stall and did not recover. The replica's fixed delay, the line's stall above VBP 0.75 V, the replica bias's slew, the ff run-away and offset under mismatch are the open design items. Every unmet row is listed with its reason in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which judges the benches against the locked limits in signoff/dll.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints with the reason for each row.

## Use

Both commands do all their own set-up on a machine with ngspice, the IHP SG13G2 kit under PDK_ROOT and `signoff`:

| command | what it does |
|---|---|
| `make lock` | closed loop on transistors at 533 MHz, typical corner, from preset; prints hold_err_ps, lock_ns, the loop chosen, CLK edges while DLL_RSTN is low and INWIN in lock |
| `make test` | the whole sign-off, `signoff run signoff/dll.toml`, then the measurement tests |
| `make select CORNER=ss` | open-loop delay curve and loop selection at one corner |
| `make behavioural` | the behavioural loop (Verilog-A line and pump, XSPICE detectors) |
| `make plots` | doc/lock_transient.png and doc/delay_curve.png from the run folders of `make lock` and `make select` at tt, ss and ff |

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one block a file, named as its subcircuit; spice/dll_core.sp is the structural level that decks include |
| benches/ | ngspice benches and their Tcl drivers |
| scripts/ | run folders, waveform measurements, plots |
| model/ | the behavioural loop |
| tests/ | tests of the measurement code; tests/cases/ holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, design review, porting note, failures log and plots |

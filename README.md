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

@RESULTS@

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

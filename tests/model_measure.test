package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. model measure.tcl]
source [file join $here .. model loop.tcl]

set cases [file join $here cases]

# errors that shrink by gain every cycle towards offset
proc decay {first gain offset count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$offset + $first * pow(1.0 - $gain, $k)}]
    }
    return $errors
}

proc near {a b {tolerance 1e-13}} {
    expr {abs($a - $b) < $tolerance}
}

# loop gain
test gain-known {a geometric decay gives its own gain} -body {
    near [model::loop_gain [decay 400e-12 0.25 0.0 60] 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-slow {a slower loop gives the smaller gain, not one minus it} -body {
    near [model::loop_gain [decay 400e-12 0.1 0.0 200] 10e-12 100e-12] 0.1 1e-4
} -result 1

test gain-offset {a static offset is removed before the ratio} -body {
    list [near [model::loop_gain [decay 400e-12 0.25 20e-12 60] 10e-12 100e-12] 0.25 1e-4] \
        [near [model::loop_gain [decay 400e-12 0.25 -35e-12 60] 10e-12 100e-12] 0.25 1e-4]
} -result {1 1}

test gain-negative {a decay from an early feedback edge gives the same gain} -body {
    near [model::loop_gain [decay -400e-12 0.25 5e-12 60] 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-first-edge {an unpaired first reference edge is ignored} -body {
    set errors [linsert [decay -400e-12 0.25 0.0 60] 0 1e-9]
    near [model::loop_gain $errors 10e-12 100e-12] 0.25 1e-4
} -result 1

test gain-ringing {errors that change sign every cycle give no gain} -body {
    model::loop_gain [decay 400e-12 1.5 0.0 60] 10e-12 100e-12
} -returnCodes error -match glob -result {only 0 cycles between*}

test gain-too-few {fewer than 20 errors fail} -body {
    model::loop_gain [decay 400e-12 0.25 0.0 10] 10e-12 100e-12
} -returnCodes error -result {only 10 phase errors}

test gain-empty {no errors fail} -body {
    model::loop_gain {} 10e-12 100e-12
} -returnCodes error -result {only 0 phase errors}

test gain-garbled {a garbled error fails} -body {
    model::loop_gain [lreplace [decay 400e-12 0.25 0.0 60] 30 30 4.2ps] 10e-12 100e-12
} -returnCodes error -result {errors: '4.2ps' is not a number}

# final delay
test delay-short {a delay below one period is read directly} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.4e-9 1.4e-9 2.4e-9 3.4e-9 4.4e-9}] 0.4e-9
} -result 1

test delay-beyond-period {a delay above one period is not folded back by a period} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9 4e-9 5e-9} {1.6e-9 2.6e-9 3.6e-9 4.6e-9}] 1.6e-9
} -result 1

test delay-last-pair {the last output edge is used, not the first} -body {
    near [model::final_delay {0 1e-9 2e-9 3e-9} {1.0e-9 2.1e-9 3.2e-9}] 1.2e-9
} -result 1

test delay-no-output {no output edge fails} -body {
    model::final_delay {0 1e-9} {}
} -returnCodes error -result {no output edges}

test delay-extra-output {more output edges than input edges fail} -body {
    model::final_delay {0} {0.5e-9 1.5e-9}
} -returnCodes error -result {more output edges than input edges}

test delay-garbled {a garbled input edge fails} -body {
    model::final_delay {0 x 2e-9} {0.5e-9}
} -returnCodes error -result {inputs: 'x' is not a number}

# low time
test low-long-high {a 70 % clock is low for 30 % of the period} -body {
    near [model::low_time {0.5e-9 2.5e-9 4.5e-9} {1.9e-9 3.9e-9}] 0.6e-9
} -result 1

test low-short-high {a 30 % clock is low for 70 % of the period} -body {
    near [model::low_time {0.5e-9 2.5e-9 4.5e-9} {1.1e-9 3.1e-9}] 1.4e-9
} -result 1

test low-fall-order {the latest fall before the last rise is used in either order} -body {
    list [near [model::low_time {0.5e-9 2.5e-9} {0.9e-9 2.1e-9}] 0.4e-9] \
        [near [model::low_time {0.5e-9 2.5e-9} {2.1e-9 0.9e-9}] 0.4e-9]
} -result {1 1}

test low-late-fall {a fall after the last rise is ignored} -body {
    near [model::low_time {0.5e-9 2.5e-9} {1.1e-9 3.1e-9}] 1.4e-9
} -result 1

test low-no-rise {no rising edge fails} -body {
    model::low_time {} {1e-9}
} -returnCodes error -result {no rising edge}

test low-no-fall {no fall before the last rise fails} -body {
    model::low_time {1e-9} {1.5e-9}
} -returnCodes error -result {no falling edge before the last rise}

test low-garbled {a garbled fall fails} -body {
    model::low_time {1e-9 3e-9} {2e-9 {}}
} -returnCodes error -result {falls: '' is not a number}

# from a waveform file
test wave-delay-and-low {a 30 % clock delayed by 1.3 periods read from wrdata} -body {
    set wave [measure::read_wave [file join $cases model_delay.txt]]
    set time [measure::column $wave time]
    set input [measure::column $wave v(iclk)]
    set rises [measure::crossings $time $input 0.6 rise]
    set falls [measure::crossings $time $input 0.6 fall]
    set outputs [measure::crossings $time [measure::column $wave v(lclk)] 0.6 rise]
    list [near [model::final_delay $rises $outputs] 1.3e-9] [near [model::low_time $rises $falls] 0.7e-9]
} -result {1 1}

# lock verdict
proc case {settled hold delay target} {
    dict create settled $settled hold_err $hold delay $delay target $target
}

test locked-known {a held error at the target locks} -body {
    model::locked [case 200e-9 5e-12 3.333e-9 3.3333e-9] 30e-12
} -result 1

test locked-harmonic {a delay one period above the target does not count} -body {
    model::locked [case 200e-9 5e-12 6.667e-9 3.333e-9] 30e-12
} -result 0

test locked-off-target {a delay 40 ps off the target does not count, above or below} -body {
    list [model::locked [case 200e-9 5e-12 1.707e-9 1.667e-9] 30e-12] \
        [model::locked [case 200e-9 5e-12 1.627e-9 1.667e-9] 30e-12]
} -result {0 0}

test locked-unsettled {an error never held does not lock} -body {
    model::locked [case {} 5e-12 3.333e-9 3.333e-9] 30e-12
} -result 0

test locked-hold {a hold error above the tolerance does not lock} -body {
    model::locked [case 200e-9 45e-12 3.333e-9 3.333e-9] 30e-12
} -result 0

test locked-missing {a missing figure fails} -body {
    model::locked [dict create settled 1e-9 delay 1e-9 target 1e-9] 30e-12
} -returnCodes error -result {no hold_err among the figures}

test locked-garbled {a garbled figure fails} -body {
    model::locked [case 200e-9 5e-12 abc 3.333e-9] 30e-12
} -returnCodes error -result {figures: 'abc' is not a number}

# lock range
test range-known {the ends of the locked frequencies} -body {
    model::lock_range {300e6 1 350e6 1 400e6 1 450e6 1}
} -result {300e6 450e6}

test range-order {the same cases in reverse order give the same ends} -body {
    model::lock_range {450e6 1 400e6 1 350e6 1 300e6 1}
} -result {300e6 450e6}

test range-one-case {one failed case fails its frequency, in either order} -body {
    list [model::lock_range {300e6 1 300e6 0 350e6 1 400e6 1}] \
        [model::lock_range {300e6 0 300e6 1 350e6 1 400e6 1}]
} -result {{350e6 400e6} {350e6 400e6}}

test range-hole {a hole keeps the longer run} -body {
    model::lock_range {300e6 1 350e6 0 400e6 1 450e6 1 500e6 1 600e6 0 550e6 1}
} -result {400e6 550e6}

test range-none {no locked frequency fails} -body {
    model::lock_range {300e6 0 350e6 0}
} -returnCodes error -result {no swept frequency locked in every case}

test range-odd {an odd list fails} -body {
    model::lock_range {300e6 1 350e6}
} -returnCodes error -result {verdicts come in pairs of frequency and 0 or 1}

test range-garbled {a garbled verdict fails} -body {
    model::lock_range {300e6 1 350e6 yes}
} -returnCodes error -result {verdict 'yes' at 350e6 is not 0 or 1}

# tables
test table-pick {ten points give eight with both ends kept} -body {
    model::table {0 0 1 10 2 20 3 30 4 40 5 50 6 60 7 70 8 80 9 90} 8
} -result {0 0 1 10 3 30 4 40 5 50 6 60 8 80 9 90}

test table-pad {three points are padded with the last} -body {
    model::table {0.4 1e-9 0.5 2e-9 0.6 4e-9} 5
} -result {0.4 1e-9 0.5 2e-9 0.6 4e-9 0.6 4e-9 0.6 4e-9}

test table-falling {a falling x fails} -body {
    model::table {0.5 1e-9 0.4 2e-9} 8
} -returnCodes error -result {x falls or repeats at 0.4}

test table-garbled {a garbled point fails} -body {
    model::table {0.4 1e-9 0.5 {}} 8
} -returnCodes error -result {pairs: '' is not a number}

# trim codes and guard
test code-between {a code between two measured ones, given in either order} -body {
    list [near [model::at_code {0 100e-12 16 200e-12 32 300e-12} 8] 150e-12] \
        [near [model::at_code {32 300e-12 16 200e-12 0 100e-12} 24] 250e-12]
} -result {1 1}

test code-outside {a code outside the measured ones fails} -body {
    model::at_code {0 100e-12 32 300e-12} 63
} -returnCodes error -result {code 63 lies outside the measured codes}

test guard-between {linear in the period, held outside} -body {
    set slow {3.3333e-9 130e-12}
    set fast {1.6667e-9 110e-12}
    list [near [model::guard_at 2.5e-9 $slow $fast] 120e-12 1e-15] \
        [near [model::guard_at 1.5e-9 $slow $fast] 110e-12 1e-15] \
        [near [model::guard_at 2.5e-9 $fast $slow] 120e-12 1e-15]
} -result {1 1 1}

test guard-one-period {one measured period fails} -body {
    model::guard_at 2e-9 {2e-9 100e-12} {2e-9 120e-12}
} -returnCodes error -result {the guard was measured at one period only}

# output skew
test skew-known {a DOUT 12 ps late on a 1.6 ns clock, with an earlier 100 ps skew ignored} -body {
    set references {}
    set outputs {}
    for {set k 0} {$k < 40} {incr k} {
        set time [expr {1e-9 + $k * 1.6e-9}]
        lappend references $time
        lappend outputs [expr {$time + ($k < 20 ? 100e-12 : 12e-12)}]
    }
    near [model::skew $references $outputs 35e-9 70e-9 15] 12e-12 1e-15
} -result 1

test skew-sign {an early DOUT reads negative} -body {
    set references {1e-9 2e-9 3e-9 4e-9}
    set outputs {0.99e-9 1.99e-9 2.99e-9 3.99e-9}
    near [model::skew $references $outputs 0 5e-9 3] -10e-12 1e-15
} -result 1

test skew-short {too few edges in the interval fail} -body {
    model::skew {1e-9 2e-9 3e-9} {1e-9 2e-9 3e-9} 1.5e-9 5e-9 3
} -returnCodes error -result {only 2 reference edges between 1.5e-9 and 5e-9, 3 wanted}

test skew-garbled {a garbled edge fails} -body {
    model::skew {1e-9 x} {1e-9 2e-9} 0 5e-9 1
} -returnCodes error -result {references: 'x' is not a number}

# streamed edges from a fixed-width wrdata file
proc wrdata {path names rows} {
    set f [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $f $line
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %15.8e" $value]
        }
        puts $f $line
    }
    close $f
}

test edges-known {a 1 ns clock read against its own crossings, both directions} -body {
    set path [makeFile {} edges.txt]
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 10e-12}]
        set phase [expr {fmod($time, 1e-9)}]
        lappend rows [list $time [expr {$phase < 0.5e-9 ? 1.2 * $phase / 0.5e-9 : 1.2 * (1e-9 - $phase) / 0.5e-9}] 0.3]
    }
    wrdata $path {time v(a) v(b)} $rows
    set edges [model::read_edges $path {v(a) v(b)} 0.6]
    list [llength [dict get $edges v(a) rise]] [near [lindex [dict get $edges v(a) rise] 1] 1.25e-9 1e-15] \
        [near [lindex [dict get $edges v(a) fall] 0] 0.75e-9 1e-15] [dict get $edges v(b) rise] \
        [dict get $edges v(b) last]
} -result {4 1 1 {} 3.00000000e-01}

test edges-columns {columns asked in another order than the file's keep their own edges} -body {
    set path [makeFile {} edges.txt]
    wrdata $path {time v(a) v(b) v(c)} {{0 0 1.2 0} {1e-9 1.2 1.2 0} {2e-9 1.2 0 0.3} {3e-9 1.2 0 1.2}}
    set edges [model::read_edges $path {v(c) v(a)} 0.6]
    list [near [lindex [dict get $edges v(c) rise] 0] [expr {2e-9 + 1e-9 / 3}] 1e-15] [near [lindex [dict get $edges v(a) rise] 0] 0.5e-9 1e-15] \
        [dict get $edges v(c) fall] [llength [dict get $edges v(a) rise]]
} -result {1 1 {} 1}

test edges-missing {a column that is not there fails} -body {
    set path [makeFile {} edges.txt]
    wrdata $path {time v(a)} {{0 0} {1e-9 1}}
    model::read_edges $path {v(b)} 0.6
} -returnCodes error -match glob -result {*has no column v(b)}

test edges-garbled {a garbled value fails} -body {
    set path [makeFile {} edges.txt]
    wrdata $path {time v(a)} {{0 0} {1e-9 1}}
    set f [open $path a]
    puts $f "  2.00000000e-09  nan            "
    close $f
    model::read_edges $path {v(a)} 0.6
} -returnCodes error -match glob -result {*line 4: '2.00000000e-09  nan' holds more than numbers}

test edges-empty {a file without data fails} -body {
    set path [makeFile " time            v(a)" edges.txt]
    model::read_edges $path {v(a)} 0.6
} -returnCodes error -match glob -result {*holds no fixed-width data}

# settled delay of a curve run
proc curve_wave {delays delaysb period count {lead 0.8e-9} {line 1.3e-9}} {
    # REFCLK from 2 ns; the line's input lead before each REFCLK edge and its output line
    # after that; LCLK edge k at REFCLK edge k plus delays(k), LCLKB rising the high time
    # plus delaysb(k) after REFCLK edge k
    set times {}
    # the complements start high, as IRESET holds the line's input
    set edges [dict create v(refclk) {} v(lclk) {} v(lclkb) {} v(iclk) {} \
        v(iclkb) [expr {2e-9 - $lead - $period / 2}] v(linep) {} v(linen) [expr {2e-9 - $lead + $line - $period / 2}]]
    for {set k 0} {$k < $count} {incr k} {
        set reference [expr {2e-9 + $k * $period}]
        dict lappend edges v(refclk) $reference
        dict lappend edges v(lclk) [expr {$reference + [lindex $delays [expr {min($k, [llength $delays] - 1)}]]}]
        dict lappend edges v(lclkb) [expr {$reference + $period / 2 + [lindex $delaysb [expr {min($k, [llength $delaysb] - 1)}]]}]
        dict lappend edges v(iclk) [expr {$reference - $lead}]
        dict lappend edges v(iclkb) [expr {$reference - $lead + $period / 2}]
        dict lappend edges v(linep) [expr {$reference - $lead + $line}]
        dict lappend edges v(linen) [expr {$reference - $lead + $line + $period / 2}]
    }
    # 20 ps ramps, so a single-ended signal crosses mid-swing 10 ps after its edge and a
    # pair at its edge, where one side starts to rise as the other ends its fall
    set stop [expr {2e-9 + ($count + 4) * $period}]
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    set wave [dict create time $times]
    foreach name [dict keys $edges] {
        set values {}
        foreach t $times {
            set level 0.0
            foreach edge [dict get $edges $name] {
                set since [expr {$t - $edge}]
                if {$since >= 0 && $since < $period / 2} {
                    set level [expr {max($level, 1.2 * min($since / 20e-12, 1.0, ($period / 2 - $since) / 20e-12))}]
                }
            }
            lappend values $level
        }
        dict set wave $name $values
    }
    return $wave
}

test steady-known {first and settled delays of both loops and the cells, a first edge 90 ps late} -body {
    set period 1.876e-9
    set wave [curve_wave {1.99e-9 1.91e-9 1.90e-9 1.90e-9 1.90e-9 1.90e-9 1.90e-9 1.90e-9} \
        {1.80e-9 1.71e-9 1.70e-9} $period 10 0.85e-9 1.35e-9]
    set delays [model::steady_delay $wave 0.6 0.5e-9 [expr {$period / 2}] 8]
    list [near [dict get $delays loop1_first] 1.99e-9 3e-12] [near [dict get $delays loop1_settled] 1.90e-9 3e-12] \
        [near [dict get $delays loop2_first] 1.80e-9 3e-12] [near [dict get $delays loop2_settled] 1.70e-9 3e-12] \
        [near [dict get $delays line1_settled] 1.35e-9 3e-12] [near [dict get $delays line2_settled] 1.35e-9 3e-12] \
        [near [dict get $delays lead_settled] 0.86e-9 3e-12]
} -result {1 1 1 1 1 1 1}

test steady-lead-sign {REFCLK behind the line's input reads a positive lead, not the line} -body {
    set period 1.876e-9
    set wave [curve_wave {1.9e-9} {1.7e-9} $period 10 0.3e-9 1.5e-9]
    set delays [model::steady_delay $wave 0.6 0.5e-9 [expr {$period / 2}] 8]
    list [near [dict get $delays lead_settled] 0.31e-9 3e-12] [near [dict get $delays line1_settled] 1.5e-9 3e-12]
} -result {1 1}

test steady-unsettled {a delay still moving 5 ps an edge gives nothing, and 2 ps does} -body {
    set period 1.876e-9
    set moving [curve_wave {1.90e-9 1.905e-9 1.91e-9 1.915e-9 1.92e-9 1.925e-9 1.93e-9 1.935e-9} {1.7e-9} $period 10]
    set slow [curve_wave {1.90e-9 1.902e-9 1.904e-9 1.906e-9 1.908e-9 1.910e-9 1.912e-9 1.914e-9} {1.7e-9} $period 10]
    list [model::steady_delay $moving 0.6 0.5e-9 [expr {$period / 2}] 8] \
        [near [dict get [model::steady_delay $slow 0.6 0.5e-9 [expr {$period / 2}] 8] loop1_settled] 1.911e-9 3e-12]
} -result {{} 1}

test steady-stalled {a line that passes too few edges gives nothing} -body {
    set period 1.876e-9
    set wave [curve_wave {1.9e-9} {1.7e-9} $period 5]
    model::steady_delay $wave 0.6 0.5e-9 [expr {$period / 2}] 8
} -result {}

test steady-missing {a wave without the line's output fails} -body {
    set period 1.876e-9
    set wave [curve_wave {1.9e-9} {1.7e-9} $period 10]
    dict unset wave v(linen)
    model::steady_delay $wave 0.6 0.5e-9 [expr {$period / 2}] 8
} -returnCodes error -result {no waveform named v(linen)}

# switch-on excess of the pump from net charges
proc gain_values {points} {
    set values {}
    set tag 0
    foreach level $points {
        set slot 0
        foreach {offset charge} $level {
            dict set values gain_offset_ps_[expr {10 * $tag + $slot}] $offset
            dict set values gain_charge_fc_[expr {10 * $tag + $slot}] $charge
            incr slot
        }
        incr tag
    }
    return $values
}

# net charge at offset d (ps) in fC of a pump with steady currents iu, id (A) behind pulses
# of width w (s), and excesses xu, xd (A) with time constants tu, td (s) while one side
# runs alone
proc pump_charge {d iu id xu xd tu td w} {
    set t [expr {abs($d) * 1e-12}]
    set charge [expr {($iu - $id) * $w}]
    if {$d > 0} {
        set charge [expr {$charge + $iu * $t + $xu * $tu * (1 - exp(-$t / $tu))}]
    } else {
        set charge [expr {$charge - $id * $t - $xd * $td * (1 - exp(-$t / $td))}]
    }
    expr {$charge * 1e15}
}

proc pump_points {iu id xu xd tu td w} {
    set points {}
    foreach d {-100 -30 0 30 100} {
        lappend points $d [pump_charge $d $iu $id $xu $xd $tu $td $w]
    }
    return $points
}

test excess-known {excess and time constant of both sides come back} -body {
    set values [gain_values [list [pump_points 100e-6 80e-6 2e-3 1e-3 50e-12 70e-12 90e-12]]]
    set steady {up {0.6 100e-6} down {0.6 80e-6}}
    set r [model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} $steady]
    lassign [dict get $r up 0.6] xu tu
    lassign [dict get $r down 0.6] xd td
    list [near $xu 2e-3 1e-6] [near $tu 50e-12 1e-14] [near $xd 1e-3 1e-6] [near $td 70e-12 1e-14]
} -result {1 1 1 1}

test excess-sides {UP and DN are not swapped when they differ} -body {
    set values [gain_values [list [pump_points 100e-6 100e-6 3e-3 0.5e-3 60e-12 60e-12 80e-12]]]
    set steady {up {0.6 100e-6} down {0.6 100e-6}}
    set r [model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} $steady]
    list [near [lindex [dict get $r up 0.6] 0] 3e-3 1e-6] [near [lindex [dict get $r down 0.6] 0] 0.5e-3 1e-6]
} -result {1 1}

test excess-order {offsets in another order and two levels give the same} -body {
    set one [pump_points 100e-6 80e-6 2e-3 1e-3 50e-12 70e-12 90e-12]
    set two [pump_points 200e-6 160e-6 4e-3 2e-3 50e-12 70e-12 90e-12]
    set shuffled {}
    foreach index {4 2 0 3 1} {
        lappend shuffled {*}[lrange $one [expr {2 * $index}] [expr {2 * $index + 1}]]
    }
    set values [gain_values [list $shuffled $two]]
    set steady {up {0.5 100e-6 0.6 200e-6} down {0.5 80e-6 0.6 160e-6}}
    set r [model::pump_transient $values {0.5 0.6} {100p 0 -100p 30p -30p} $steady]
    list [near [lindex [dict get $r up 0.5] 0] 2e-3 1e-6] [near [lindex [dict get $r up 0.6] 0] 4e-3 1e-6] \
        [near [lindex [dict get $r down 0.6] 1] 70e-12 1e-14]
} -result {1 1 1}

test excess-none {a pump that draws only its steady current has no excess} -body {
    set values [gain_values [list [pump_points 100e-6 80e-6 0 0 50e-12 50e-12 90e-12]]]
    set r [model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} {up {0.6 100e-6} down {0.6 80e-6}}]
    list [lindex [dict get $r up 0.6] 0] [lindex [dict get $r down 0.6] 0]
} -result {0.0 0.0}

test excess-one-side {offsets on one side only fail} -body {
    set values [gain_values {{0 0 30 4 100 14 200 25 300 36}}]
    model::pump_transient $values {0.6} {0 30p 100p 200p 300p} {up {0.6 100e-6} down {0.6 80e-6}}
} -returnCodes error -result {fewer than two gain offsets on the down side at 0.6 V}

test excess-missing {a missing charge fails} -body {
    set values [gain_values [list [pump_points 100e-6 80e-6 2e-3 1e-3 50e-12 70e-12 90e-12]]]
    dict unset values gain_charge_fc_3
    model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} {up {0.6 100e-6} down {0.6 80e-6}}
} -returnCodes error -result {the gain run printed no gain_charge_fc_3}

test excess-no-steady {a level without its steady current fails} -body {
    set values [gain_values [list [pump_points 100e-6 80e-6 2e-3 1e-3 50e-12 70e-12 90e-12]]]
    model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} {up {0.5 100e-6} down {0.6 80e-6}}
} -returnCodes error -result {no steady up current at 0.6 V}

test excess-garbled {a garbled offset fails} -body {
    set values [gain_values [list [pump_points 100e-6 80e-6 2e-3 1e-3 50e-12 70e-12 90e-12]]]
    dict set values gain_offset_ps_1 nan
    model::pump_transient $values {0.6} {-100p -30p 0 30p 100p} {up {0.6 100e-6} down {0.6 80e-6}}
} -returnCodes error -result {gain point at 0.6 V: 'nan' is not a number}

# excess spread from the levels with a gain run to every level
test excess-between {shares and time constants are linear between gain levels and held beyond} -body {
    set excess {up {0.5 {200e-6 60e-12} 0.7 {60e-6 80e-12}} down {0.5 {100e-6 40e-12} 0.7 {40e-6 40e-12}}}
    set steady {up {0.4 100e-6 0.5 100e-6 0.6 80e-6 0.7 40e-6 0.8 20e-6}
        down {0.4 100e-6 0.5 100e-6 0.6 80e-6 0.7 40e-6 0.8 20e-6}}
    set r [model::excess_at $excess $steady {0.4 0.5 0.6 0.7 0.8}]
    lassign [dict get $r up 0.6] current tau
    lassign [dict get $r up 0.4] low_current low_tau
    lassign [dict get $r up 0.8] high_current high_tau
    lassign [dict get $r down 0.6] down_current
    list [near $current 140e-6 1e-12] [near $tau 70e-12 1e-18] [near $low_current 200e-6 1e-12] \
        [near $low_tau 60e-12 1e-18] [near $high_current 30e-6 1e-12] [near $high_tau 80e-12 1e-18] \
        [near $down_current 80e-6 1e-12]
} -result {1 1 1 1 1 1 1}

test excess-between-order {gain levels given high first give the same} -body {
    set excess {up {0.7 {60e-6 80e-12} 0.5 {200e-6 60e-12}} down {0.7 {40e-6 40e-12} 0.5 {100e-6 40e-12}}}
    set steady {up {0.5 100e-6 0.6 80e-6 0.7 40e-6} down {0.5 100e-6 0.6 80e-6 0.7 40e-6}}
    set r [model::excess_at $excess $steady {0.5 0.6 0.7}]
    list [near [lindex [dict get $r up 0.6] 0] 140e-6 1e-12] [near [lindex [dict get $r up 0.6] 1] 70e-12 1e-18]
} -result {1 1}

test excess-between-missing {a level without its steady current fails} -body {
    set excess {up {0.5 {200e-6 60e-12}} down {0.5 {100e-6 40e-12}}}
    model::excess_at $excess {up {0.5 100e-6} down {0.5 100e-6}} {0.5 0.6}
} -returnCodes error -result {no steady up current at 0.6 V}

test excess-between-garbled {a garbled excess fails} -body {
    set excess {up {0.5 {2x0e-6 60e-12}} down {0.5 {100e-6 40e-12}}}
    model::excess_at $excess {up {0.5 100e-6} down {0.5 100e-6}} {0.5}
} -returnCodes error -match glob -result {up excess at 0.5 V: *not a number}

test excess-between-empty {no gain level fails} -body {
    model::excess_at {up {} down {}} {up {0.5 100e-6} down {0.5 100e-6}} {0.5}
} -returnCodes error -result {no up excess to interpolate}

# a model run's wave and log: REFCLK rising every 1 ns with LCLK 990 ps later, both
# stopped from 15 to 20 ns by an IRESET released at back (-1 for none); lost drops the
# last LCLK edge before the stop, as a line edge cut short in flight
proc restart_run {back lost {compact 0} {calibrate 0} {columns {}}} {
    set references {}
    foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44} {
        lappend references [expr {$k * 1e-9 + 0.305e-9}]
    }
    set feedbacks [lmap edge $references {expr {$edge + 0.99e-9}}]
    if {$lost} {
        set feedbacks [lreplace $feedbacks 14 14]
    }
    set rows {}
    for {set n 0} {$n <= 4600} {incr n} {
        set time [expr {$n * 10e-12}]
        set row [list $time]
        foreach edges [list $references $feedbacks] {
            set high 0
            foreach edge $edges {
                if {$time >= $edge && $time < $edge + 0.5e-9} {
                    set high 1
                    break
                }
            }
            lappend row [expr {1.2 * $high}]
        }
        lappend rows [list {*}$row 0.0 [lindex $row 2] 0.6]
    }
    set path [makeFile {} restart.txt]
    set names {time v(refclk) v(lclk) v(lclkb) v(dout) v(vbp)}
    if {$columns ne {}} {
        set indices [lmap name $columns {lsearch -exact $names $name}]
        set rows [lmap row $rows {lmap index $indices {lindex $row $index}}]
        set names $columns
    }
    wrdata $path $names $rows
    set log {}
    foreach {name value} [list rst_n_at 0.05e-9 rstn_at 0.1e-9 ireset_at 0.2e-9 locked_at 10e-9 done_at -1 \
            ireset_pause_at [expr {$back < 0 ? -1 : 15e-9}] ireset_back_at $back relocked_at -1 \
            vbp_kick_peak -1 lol_end 0 lsel_end 0 vbp_end 0.6 locked_end 1.2 done_end 0 oor_end 0 \
            t5_end 1.2 t4_end 0 t3_end 0 t2_end 0 t1_end 0 t0_end 0] {
        append log "$name = $value\n"
    }
    list $path $log ".param vdd=1.2\n.param compact=$compact\n.param calibrate=$calibrate\n"
}

test figures-restart {the delay pairs edges by count from the last IRESET release} -body {
    lassign [restart_run 19.9e-9 1] path log deck
    set after [model::figures $path $log $deck 30e-12]
    lassign [restart_run -1 1] path log deck
    set whole [model::figures $path $log $deck 30e-12]
    list [near [dict get $after delay] 0.99e-9 1e-14] [near [dict get $after target] 1e-9 1e-14] \
        [model::locked $after 30e-12] [near [dict get $whole delay] 1.99e-9 1e-14] [model::locked $whole 30e-12] \
        [dict get $after code]
} -result {1 1 1 1 0 32}

test figures-compact {a compact file with REFCLK and LCLK alone gives the same figures and no DOUT} -body {
    lassign [restart_run 19.9e-9 1 1 0 {time v(refclk) v(lclk)}] path log deck
    set compact [model::figures $path $log $deck 30e-12]
    lassign [restart_run 19.9e-9 1] path log deck
    set full [model::figures $path $log $deck 30e-12]
    list [expr {[dict get $compact delay] == [dict get $full delay]}] \
        [expr {[dict get $compact references] eq [dict get $full references]}] \
        [model::locked $compact 30e-12] [dict get $compact douts] [llength [dict get $full douts]]
} -result {1 1 1 {} 39}

test figures-compact-calibration {a compact calibration file reads DOUT, and fails without it} -body {
    lassign [restart_run 19.9e-9 1 1 1 {time v(refclk) v(lclk) v(dout)}] path log deck
    set with [llength [dict get [model::figures $path $log $deck 30e-12] douts]]
    lassign [restart_run 19.9e-9 1 1 1 {time v(refclk) v(lclk)}] path log deck
    list $with [catch {model::figures $path $log $deck 30e-12} message] [string match {*has no column v(dout)} $message]
} -result {39 1 1}

test figures-no-log {a log without a status value fails} -body {
    lassign [restart_run 19.9e-9 0] path log deck
    model::figures $path [regsub {ireset_back_at = \S+\n} $log {}] $deck 30e-12
} -returnCodes error -result {the run printed no ireset_back_at}

# a column sampled at given times
test sample-known {a ramp read between rows} -body {
    set path [makeFile {} sample.txt]
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * 10e-12}] 0.0 [expr {0.5 + $k * 1e-3}]]
    }
    wrdata $path {time v(a) v(vbp)} $rows
    set values [model::sample_column $path v(vbp) {105e-12 500e-12 995e-12}]
    list [near [lindex $values 0] 0.5105 1e-9] [near [lindex $values 1] 0.55 1e-9] [near [lindex $values 2] 0.5995 1e-9]
} -result {1 1 1}

test sample-after {a time after the last row fails} -body {
    set path [makeFile {} sample.txt]
    wrdata $path {time v(vbp)} {{0 0.5} {1e-9 0.6}}
    model::sample_column $path v(vbp) {0.5e-9 2e-9}
} -returnCodes error -result {time 2e-9 lies after the waveform}

test sample-falling {times that fall fail} -body {
    set path [makeFile {} sample.txt]
    wrdata $path {time v(vbp)} {{0 0.5} {1e-9 0.6}}
    model::sample_column $path v(vbp) {0.6e-9 0.5e-9}
} -returnCodes error -result {sample times must rise}

test sample-garbled {a garbled row fails} -body {
    set path [makeFile {} sample.txt]
    wrdata $path {time v(vbp)} {{0 0.5} {1e-9 0.6}}
    set f [open $path a]
    puts $f "  2.00000000e-09  nan            "
    close $f
    model::sample_column $path v(vbp) {1.5e-9}
} -returnCodes error -match glob -result {*line 4: '2.00000000e-09  nan' holds more than numbers}

test sample-no-column {a column that is not there fails} -body {
    set path [makeFile {} sample.txt]
    wrdata $path {time v(a)} {{0 0.5} {1e-9 0.6}}
    model::sample_column $path v(vbp) {0.5e-9}
} -returnCodes error -match glob -result {*has no time column or no column v(vbp)}

# lock monitor window edges
proc monitor_values {early late earlyb lateb {ends 1} {endsb 1}} {
    dict create win_early_ps $early win_late_ps $late win_ends_low $ends \
        win_early_lclkb_ps $earlyb win_late_lclkb_ps $lateb win_ends_low_lclkb $endsb
}

test window-known {each loop's edges come back in seconds, LCLK and LCLKB kept apart} -body {
    set edges [model::window_edges [monitor_values -62.2 73.1 -67.3 67.0]]
    list [near [dict get $edges early_lclk] -62.2e-12 1e-15] [near [dict get $edges late_lclk] 73.1e-12 1e-15] \
        [near [dict get $edges early_lclkb] -67.3e-12 1e-15] [near [dict get $edges late_lclkb] 67.0e-12 1e-15]
} -result {1 1 1 1}

test window-swapped {edges given the wrong way round fail, on either loop} -body {
    list [catch {model::window_edges [monitor_values 73.1 -62.2 -67.3 67.0]} message] $message \
        [catch {model::window_edges [monitor_values -62.2 73.1 67.0 -67.3]} message] $message
} -result {1 {the lclk window from 73.1 to -62.2 ps does not hold zero offset} 1 {the lclkb window from 67.0 to -67.3 ps does not hold zero offset}}

test window-off-zero {a window wholly late of REFCLK fails} -body {
    model::window_edges [monitor_values 10.0 73.1 -67.3 67.0]
} -returnCodes error -result {the lclk window from 10.0 to 73.1 ps does not hold zero offset}

test window-open-sweep {a sweep that does not end outside the window fails} -body {
    model::window_edges [monitor_values -62.2 73.1 -67.3 67.0 1 0]
} -returnCodes error -result {the lclkb sweep does not start and end outside the window}

test window-missing {a missing edge fails} -body {
    set values [monitor_values -62.2 73.1 -67.3 67.0]
    dict unset values win_late_lclkb_ps
    model::window_edges $values
} -returnCodes error -result {the lock monitor run printed no win_late_lclkb_ps}

test window-garbled {a garbled edge fails} -body {
    model::window_edges [monitor_values -62.2 7a3.1 -67.3 67.0]
} -returnCodes error -result {win_late_ps: '7a3.1' is not a number}

# skew sampler balance
test balance-known {a positive and a negative balance keep their signs} -body {
    list [near [model::balance {balance_ps 4.4 ends_ok 1}] 4.4e-12 1e-16] \
        [near [model::balance {balance_ps -0.54 ends_ok 1}] -0.54e-12 1e-16]
} -result {1 1}

test balance-open-sweep {a sweep in which EARLY never flips fails} -body {
    model::balance {balance_ps 4.4 ends_ok 0}
} -returnCodes error -result {EARLY does not start high and end low over the sampler's sweep}

test balance-missing {a missing balance fails} -body {
    model::balance {ends_ok 1}
} -returnCodes error -result {the skew sampler run printed no balance_ps}

test balance-garbled {a garbled balance fails} -body {
    model::balance {balance_ps nan ends_ok 1}
} -returnCodes error -result {balance_ps: 'nan' is not a number}

# missing-clock detection
proc reset_values {high low {armed_high 1.2} {armed_low 1.2}} {
    dict create detect_high_ns $high detect_low_ns $low armed_high_v $armed_high armed_low_v $armed_low
}

test detect-known {the clock stopped high and low give their own times} -body {
    set detection [model::detection [reset_values 5.80 4.71] 1.2]
    list [near [dict get $detection high] 5.80e-9 1e-14] [near [dict get $detection low] 4.71e-9 1e-14]
} -result {1 1}

test detect-none {a pause that never clears the counter fails} -body {
    model::detection [reset_values 5.80 -1] 1.2
} -returnCodes error -result {no missing-clock detection with the clock stopped low}

test detect-unarmed {a clear still held when the clock stops fails} -body {
    model::detection [reset_values 5.80 5.71 0.02] 1.2
} -returnCodes error -result {the reset controller's clear was not released before the clock stopped high}

test detect-missing {a missing time fails} -body {
    set values [reset_values 5.80 5.71]
    dict unset values detect_low_ns
    model::detection $values 1.2
} -returnCodes error -result {the reset controller run printed no detect_low_ns}

test detect-garbled {a garbled time fails} -body {
    model::detection [reset_values 5.8ns 5.71] 1.2
} -returnCodes error -result {detect_high_ns: '5.8ns' is not a number}

# compliance
proc falling_current {from to step start scale {floor 0.0}} {
    set pairs {}
    for {set level $from} {$level <= $to + 1e-9} {set level [expr {$level + $step}]} {
        lappend pairs $level [expr {$floor + ($start - $floor) * exp(-($level - $from) / $scale)}]
    }
    return $pairs
}

test half-known {an exponential fall reaches half at its own ln 2 scale} -body {
    set vbp [model::half_current [falling_current 0.73 0.93 0.01 40e-6 0.075]]
    near $vbp [expr {0.73 + 0.075 * log(2)}] 1e-3
} -result 1

test half-floor {a floor under the fall moves the point up, not to a quarter} -body {
    set vbp [model::half_current [falling_current 0.73 0.93 0.01 40e-6 0.075 8e-6]]
    near $vbp [expr {0.73 + 0.075 * log(32.0 / 12.0)}] 2e-3
} -result 1

test half-first {the first fall below half is taken, not a later one} -body {
    model::half_current {0.70 40e-6 0.71 30e-6 0.72 10e-6 0.73 30e-6 0.74 5e-6}
} -result 0.715

test half-never {a current that stays above half fails} -body {
    model::half_current {0.70 40e-6 0.75 30e-6 0.80 25e-6}
} -returnCodes error -result {the current stays above half its value at 0.70 V up to 0.80 V}

test half-falling-vbp {levels that fall fail} -body {
    model::half_current {0.80 40e-6 0.75 10e-6}
} -returnCodes error -result {VBP falls or repeats at 0.75}

test half-garbled {a garbled current fails} -body {
    model::half_current {0.70 40e-6 0.75 x}
} -returnCodes error -result {pairs: 'x' is not a number}

test half-no-current {no current at the ceiling fails} -body {
    model::half_current {0.70 0 0.75 0}
} -returnCodes error -result {no current at 0.70 V}

# .param lines of a deck
test params-set {named settings are replaced and the rest kept} -body {
    model::set_params ".param start=-150p\n.param stop=190n\n.param step=3p\n" {start -100p stop 131n} deck.sp
} -result ".param start=-100p\n.param stop=131n\n.param step=3p\n"

test params-missing {a setting the deck does not have fails} -body {
    model::set_params ".param start=-150p\n" {stop 131n} deck.sp
} -returnCodes error -result {deck.sp has no .param stop}

test params-garbled {a value that is not a number fails} -body {
    model::set_params ".param start=-150p\n" {start -1x0p} deck.sp
} -returnCodes error -result {not a number: -1x0p}

test retry-halves-edge-step {a stalled deck runs again with half its edge bound and nothing else changed} -body {
    set text "title\n.param linestep=0.07\n.param edgestep=2p\n.param cosimdelay=1n\n"
    set again [model::retry loop $text 1]
    list [model::parameter $again edgestep] [string map {1e-12 2p} $again]
} -result [list 1e-12 "title\n.param linestep=0.07\n.param edgestep=2p\n.param cosimdelay=1n\n"]

test retry-controller-delay {the second attempt keeps the edge bound and moves the controller's output delay} -body {
    set text "title\n.param edgestep=2p\n.param cosimdelay=1n\n"
    set again [model::retry loop $text 2]
    list [model::parameter $again edgestep] [model::parameter $again cosimdelay]
} -result {2e-12 2e-11}

test retry-reltol {the third attempt is the first deck with reltol 1e-4 and its parameters unchanged} -body {
    set text "title\n.param edgestep=2p\n.param cosimdelay=1n\n.options method=gear rshunt=1e12\n.end\n"
    set again [model::retry loop $text 3]
    list [model::parameter $again edgestep] [model::parameter $again cosimdelay] \
        [regexp -line {^\.options method=gear rshunt=1e12 reltol=1e-4$} $again] [regexp -all reltol $again]
} -result {2e-12 1e-9 1 1}

test retry-reltol-no-options {a deck without a Gear options line cannot be run a third time} -body {
    model::retry loop "title\n.param edgestep=2p\n.options method=trap\n" 3
} -returnCodes error -result {loop has no .options line with Gear integration}

test retry-ends {after three attempts there is none} -body {
    model::retry loop "title\n.param edgestep=2p\n.param cosimdelay=1n\n.options method=gear\n" 4
} -result {}

test retry-no-edge-step {a deck without an edge bound cannot be run again} -body {
    model::retry loop "title\n.param linestep=0.07\n" 1
} -returnCodes error -result {loop.sp has no .param edgestep}

test retry-garbled-edge-step {a garbled edge bound fails} -body {
    model::retry loop "title\n.param edgestep=2x\n" 1
} -returnCodes error -result {not a number: 2x}

test range-ends-run {the longest locked run gives the ends, unbounded} -body {
    model::range_ends {300e6 1 350e6 1 400e6 0 450e6 1 500e6 1 550e6 1 600e6 1}
} -result {450e6 600e6 0}

test range-ends-case-fails {one failed case of a frequency breaks the run, in either order} -body {
    list [model::range_ends {300e6 1 300e6 0 350e6 1 400e6 1}] [model::range_ends {300e6 0 300e6 1 350e6 1 400e6 1}]
} -result {{350e6 400e6 0} {350e6 400e6 0}}

test range-ends-empty {with no frequency locked the ends are bounds that fail both rows} -body {
    model::range_ends {600e6 0 300e6 0 450e6 0 484e6 0}
} -result {600e6 300e6 1}

test range-ends-garbled {a verdict that is not 0 or 1 fails} -body {
    model::range_ends {300e6 1 350e6 yes}
} -returnCodes error -result {verdict 'yes' at 350e6 is not 0 or 1}

test range-ends-missing {no verdicts fail} -body {
    model::range_ends {}
} -returnCodes error -result {verdicts come in pairs of frequency and 0 or 1}

cleanupTests

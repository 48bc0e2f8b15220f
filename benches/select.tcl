# loop selection at 300 and 600 MHz and the open-loop delay curve
#   tclsh benches/select.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

set frequencies {300e6 600e6}
set duties {0.47 0.50 0.53}
set codes {0 32 63}
set curve_frequency 300e6
set curve_levels {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85}
set vbp_top 0.80

proc release_time {period duty} {
    expr {$duty * $period + 0.3 * (1 - $duty) * $period}
}

proc bits {code} {
    set result {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend result b$bit [expr {($code >> $bit) & 1}]
    }
    return $result
}

set probes "v(refclk) v(lclk) v(lclkb) v(lsel) v(en1) v(en2) v(vbp) v(ireset)"

# one ngspice session for every case
set runs {}
set index 0
set cases {}
foreach frequency $frequencies {
    set period [expr {1.0 / $frequency}]
    foreach duty $duties {
        foreach code $codes {
            set stop [expr {[release_time $period $duty] + 4.5 * $period + 3e-9}]
            lappend runs "alterparam period=$period" "alterparam duty=$duty" "alterparam rsweep=1e12"
            foreach {name value} [bits $code] {
                lappend runs "alterparam $name=$value"
            }
            lappend runs reset "tran [expr {$period / 50}] $stop" "wrdata select_$index.wave $probes" "destroy all"
            lappend cases [list $index $frequency $duty $code]
            incr index
        }
    }
}
# one run a VBP level for the curve, code 32 and 50 % duty
set period [expr {1.0 / $curve_frequency}]
set curve_stop [expr {[release_time $period 0.5] + 3 * $period + 5e-9}]
foreach level $curve_levels {
    lappend runs "alterparam period=$period" "alterparam duty=0.5" "alterparam rsweep=100" \
        "alterparam vbp_level=$level"
    foreach {name value} [bits 32] {
        lappend runs "alterparam $name=$value"
    }
    lappend runs reset "tran [expr {$period / 50}] $curve_stop" \
        "wrdata curve_[expr {round($level * 1000)}].wave $probes" "destroy all"
}

set dir [spicerun::prepare select]
set deck [spicerun::slurp [file join $here select.sp]]
if {[catch {
    spicerun::run $dir select $deck [list RUNS [join $runs \n]]
} out]} {
    puts stderr $out
    exit 1
}

set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]

# selection cases
set results {}
foreach case $cases {
    lassign $case index frequency duty code
    set wave [measure::read_wave [file join $dir select_$index.wave]]
    set result [selection::case $wave $half [release_time [expr {1.0 / $frequency}] $duty]]
    dict set result frequency $frequency
    dict set result duty $duty
    dict set result code $code
    lappend results $result
}

# delay curve at code 32, up to the first level where the line passes no edge
set curve {}
foreach level $curve_levels {
    set wave [measure::read_wave [file join $dir curve_[expr {round($level * 1000)}].wave]]
    set delay [dict get [selection::case $wave $half [release_time $period 0.5]] d0]
    if {$delay eq {}} {
        break
    }
    lappend curve $level $delay
}
if {[llength $curve] == 0} {
    puts stderr "the line passed no edge at the lowest VBP"
    exit 1
}
set dmax [selection::reach $curve $vbp_top]

set reference {}
foreach result $results {
    if {[dict get $result frequency] == $curve_frequency && [dict get $result code] == 32 \
            && [dict get $result duty] == 0.50} {
        set reference $result
    }
}
if {$reference eq {}} {
    puts stderr "no reference case at code 32 and 50 %"
    exit 1
}
set dmin [dict get $reference d0]
if {$dmin eq {}} {
    puts stderr "the line passed no edge at code 32, 50 % and 300 MHz"
    exit 1
}

foreach frequency $frequencies {
    set correct 1
    foreach result $results {
        if {[dict get $result frequency] != $frequency} {
            continue
        }
        set label [format "case_%d_%d_%d" [expr {int($frequency / 1e6)}] \
            [expr {round([dict get $result duty] * 100)}] [dict get $result code]]
        puts "${label}_loop = [dict get $result loop]"
        set d0 [dict get $result d0]
        if {$d0 eq {}} {
            puts "${label}_stalled = 1"
            set correct 0
            continue
        }
        set reach [expr {$dmax + $d0 - $dmin}]
        set verdict [selection::judge [expr {1.0 / $frequency}] [dict get $result duty] \
            [dict get $result loop] $d0 $reach]
        puts [format "%s_d0_ns = %.4f" $label [expr {$d0 * 1e9}]]
        if {!$verdict || ![dict get $result enable_ok]} {
            set correct 0
        }
    }
    puts "correct_[expr {int($frequency / 1e6)}] = $correct"
}
set f [open [file join $dir curve.csv] w]
puts $f "vbp_v,delay_ns"
foreach {level delay} $curve {
    puts $f [format "%.3f,%.4f" $level [expr {$delay * 1e9}]]
}
close $f
foreach {level delay} $curve {
    puts [format "curve_%03d_ns = %.4f" [expr {round($level * 1000)}] [expr {$delay * 1e9}]]
}
puts [format "dmin_ns = %.4f" [expr {$dmin * 1e9}]]
puts [format "dmax_ns = %.4f" [expr {$dmax * 1e9}]]
puts [format "span = %.3f" [expr {$dmax / $dmin}]]
puts [format "vbp0_v = %.4f" [dict get $reference vbp0]]

# guard delay and arbiter offset from the selector's own bisection bench
set guard_dir [spicerun::prepare select_guard]
if {[catch {
    spicerun::run $guard_dir loop_selector [spicerun::slurp [file join $here loop_selector.sp]]
} out]} {
    puts stderr $out
    exit 1
}
set guard [spicerun::values $out]
foreach name {delta_s_ps offset_ps en_ok} {
    if {![dict exists $guard $name]} {
        puts stderr "the selector bench printed no $name"
        exit 1
    }
}
puts "delta_s_ps = [dict get $guard delta_s_ps]"
puts "offset_ps = [dict get $guard offset_ps]"
puts "selector_en_ok = [dict get $guard en_ok]"

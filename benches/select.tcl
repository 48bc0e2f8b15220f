# loop selection and the open-loop delay curve
#   tclsh benches/select.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

set frequencies {300e6 600e6}
set duties {0.47 0.50 0.53}
set codes {0 32 63}
set curve_frequency 300e6
set curve_step 0.05
# a delay beyond this counts as a stalled line, well above any top the window allows
set curve_limit 8e-9
# curve runs end once a delay of up to curve_reach has shown its second LCLK rise, and
# a level whose line is slower is run again to the full limit
set curve_reach 4.5e-9
# REFCLK trails the pins by 1.3 ns at ss and the enables follow its third rise by
# 0.56 ns, so a selection run ends 2.4 ns after the input's fourth rise. The bench fails
# if a run ends less than 0.8 ns after REFCLK's third rise or LSEL or an enable moves
# in its last 0.4 ns.
set settle_time 2.4e-9
set enable_time 0.8e-9
set quiet_time 0.4e-9
set edge_time [expr {60e-12 / 0.6}]

set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]
set probes "v(refclk) v(lclk) v(lclkb) v(lsel) v(en1) v(en2) v(vbp) v(vbn) v(ireset)"

proc release_time {period duty} {
    expr {$duty * $period + 0.3 * (1 - $duty) * $period}
}

proc bits {code} {
    set result {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend result "b$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $result]
}

proc fail {message} {
    puts stderr $message
    exit 1
}

set dir [spicerun::prepare select]
set deck [spicerun::slurp [file join $here select.sp]]

proc deck_job {name period duty code hold level filter_reset control} {
    set fields [list PERIOD $period DUTY $duty BITS [bits $code] HOLD $hold VBP_LEVEL $level \
        FILTER_RESET $filter_reset CONTROL $control]
    list [spicerun::subfolder $::dir $name] $name $::deck $fields
}

# every source is set again before each transient, so the runs of one session do not
# depend on each other
proc run_lines {name frequency duty code level stop} {
    set period [expr {1.0 / $frequency}]
    set release [release_time $period $duty]
    set width [expr {$duty * $period - $::edge_time}]
    set lines [list \
        "alter @vclkp\[pulse\] = \[ 0.35 0.85 0 $::edge_time $::edge_time $width $period \]" \
        "alter @vclkn\[pulse\] = \[ 0.85 0.35 0 $::edge_time $::edge_time $width $period \]" \
        "alter @vireset\[pwl\] = \[ 0 $::vdd $release $::vdd [expr {$release + 100e-12}] 0 \]" \
        "alter @vhold\[dc\] = $level"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "alter @vt$bit\[dc\] = [expr {(($code >> $bit) & 1) * $::vdd}]"
    }
    lappend lines "tran [expr {$period / 50}] $stop" "wrdata $name.wave $::probes" "destroy all"
    return $lines
}

# the input's second rise starts REFCLK, and the enables follow REFCLK's third rise
proc selection_stop {frequency} {
    expr {3.0 / $frequency + $::settle_time}
}

# cases as {name frequency duty code}, all in one ngspice session
proc selection_job {name cases} {
    set control [list "save $::probes"]
    foreach case $cases {
        lassign $case case_name frequency duty code
        lappend control {*}[run_lines $case_name $frequency $duty $code 0.35 [selection_stop $frequency]]
    }
    dict set ::pending $name $cases
    lassign [lindex $cases 0] case_name frequency duty code
    deck_job $name [expr {1.0 / $frequency}] $duty $code 1e12 0.35 ireset [join $control \n]
}

# two LCLK rises show that the line still passes edges at the held level
proc curve_job {name levels reach} {
    set period [expr {1.0 / $::curve_frequency}]
    set stop [expr {2.2 * $period + $reach + 0.5e-9}]
    set control [list "save $::probes"]
    foreach level $levels {
        lappend control {*}[run_lines [curve_name $level] $::curve_frequency 0.5 32 $level $stop]
    }
    deck_job $name $period 0.5 32 100 [lindex $levels 0] preset_off [join $control \n]
}

proc curve_wave {level} {
    set folder [expr {$level in $::curve_rerun ? "curve_full" : "curve"}]
    measure::read_wave [file join $::dir $folder [curve_name $level].wave]
}

proc curve_done {} {
    global curve_rerun
    set release [release_time [expr {1.0 / $::curve_frequency}] 0.5]
    set slow {}
    foreach level $::levels {
        if {![selection::curve_complete [curve_wave $level] $::half $release]} {
            lappend slow $level
        }
    }
    set curve_rerun $slow
    if {[llength $slow] == 0} {
        return {}
    }
    list [curve_job curve_full $slow $::curve_limit]
}

# VBP0 from the preset and the detector swept on its own, because nothing else
# on VBP draws current at DC
proc window_job {} {
    list [spicerun::subfolder $::dir window] window [spicerun::slurp [file join $::here window.sp]] {}
}

proc label {frequency duty code} {
    format "%d_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}] $code
}

proc measure_case {folder name frequency duty code} {
    set period [expr {1.0 / $frequency}]
    set release [release_time $period $duty]
    set wave [measure::read_wave [file join $::dir $folder $name.wave]]
    selection::settled $wave $::half $release $::enable_time $::quiet_time
    set result [selection::case $wave $::half $release [expr {$duty * $period}]]
    dict set result frequency $frequency
    dict set result duty $duty
    dict set result code $code
    dict set result name $name
    return $result
}

proc find_case {frequency duty code} {
    dict for {name result} $::results {
        if {abs([dict get $result frequency] - $frequency) < 1e3 && [dict get $result duty] == $duty
                && [dict get $result code] == $code} {
            return $result
        }
    }
    return {}
}

proc known {frequency duty code} {
    expr {[find_case $frequency $duty $code] ne {}}
}

proc curve_name {level} {
    format curve_%03d [expr {round($level * 1000)}]
}

# window ends and VBP0, then the curve from VBP0 to the ceiling
proc window_done {log} {
    global vbp0 floor ceiling levels
    set values [spicerun::values $log]
    if {![dict exists $values vbp0]} {
        error "the window run printed no vbp0"
    }
    set vbp0 [dict get $values vbp0]
    set sweep [selection::read_sweep [file join $::dir window window.wave]]
    lassign [selection::window [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)] \
        $::half] floor ceiling
    if {$vbp0 >= $ceiling - $::curve_step / 2} {
        error "VBP0 of $vbp0 V lies at or above the window's ceiling of $ceiling V"
    }
    set levels {}
    for {set level $vbp0} {$level < $ceiling - $::curve_step / 2} {set level [expr {$level + $::curve_step}]} {
        lappend levels $level
    }
    lappend levels $ceiling
    list [curve_job curve $levels $::curve_reach]
}

# boundary frequency from the loop-2 preset delay and the guard at code 32 and 50 %
proc boundary_jobs {} {
    global guard boundary_frequency
    set leads {}
    foreach frequency $::frequencies {
        set d0 [dict get [find_case $frequency 0.50 32] d0_loop2]
        if {$d0 eq {}} {
            error "the line passed no edge at [label $frequency 0.50 32]"
        }
        set guard_s [expr {[dict get $guard guard_ps_[expr {round($frequency / 1e6)}]] * 1e-12}]
        lappend leads [list [expr {1.0 / $frequency}] [expr {$d0 + $guard_s}]]
    }
    set boundary_frequency [expr {1.0 / [selection::boundary_period {*}$leads]}]
    set jobs {}
    foreach duty $::duties {
        set cases {}
        foreach code $::codes {
            lappend cases [list boundary_[expr {round($duty * 100)}]_$code $boundary_frequency $duty $code]
        }
        lappend jobs [selection_job boundary_[expr {round($duty * 100)}] $cases]
    }
    return $jobs
}

# the code boundary is bisected at 50 % duty between two measured codes that pick
# different loops, at 600 or 300 MHz, or else at the boundary frequency
proc bisection_start {} {
    global bisection
    set candidates [lreverse $::frequencies]
    if {$::boundary_frequency ne {}} {
        lappend candidates $::boundary_frequency
    }
    foreach frequency $candidates {
        set picks {}
        foreach code $::codes {
            set result [find_case $frequency 0.50 $code]
            if {$result eq {}} {
                return {}
            }
            lappend picks $code [dict get $result loop]
        }
        foreach {low low_loop} [lrange $picks 0 end-2] {high high_loop} [lrange $picks 2 end] {
            if {$low_loop != $high_loop} {
                set bisection [list $frequency $low $low_loop $high]
                return [bisection_step]
            }
        }
    }
    if {$::boundary_frequency ne {}} {
        error "no frequency picks its loop by code at 50 % duty"
    }
    return {}
}

# bisection runs go ahead of the queue because each one waits for the last
proc bisection_step {} {
    global bisection code_pair
    lassign $bisection frequency low low_loop high
    if {$high - $low <= 1} {
        set code_pair [list $frequency $low $high]
        return {}
    }
    set middle [expr {($low + $high) / 2}]
    set name code_[label $frequency 0.50 $middle]
    list [concat [selection_job $name [list [list $name $frequency 0.50 $middle]]] first]
}

proc bisection_next {result} {
    global bisection
    lassign $bisection frequency low low_loop high
    if {[dict get $result loop] == $low_loop} {
        set low [dict get $result code]
    } else {
        set high [dict get $result code]
    }
    set bisection [list $frequency $low $low_loop $high]
    bisection_step
}

proc follow {deckname log} {
    global guard bisection
    if {$deckname eq "window"} {
        return [window_done $log]
    }
    if {$deckname eq "curve"} {
        return [curve_done]
    }
    if {$deckname eq "loop_selector"} {
        set guard [spicerun::values $log]
        foreach name {delta_s_ps offset_ps en_ok guard_ps_300 guard_ps_600} {
            if {![dict exists $guard $name]} {
                error "the selector bench printed no $name"
            }
        }
    }
    set jobs {}
    if {[dict exists $::pending $deckname]} {
        foreach case [dict get $::pending $deckname] {
            set name [lindex $case 0]
            set result [measure_case $deckname {*}$case]
            dict set ::results $name $result
            if {[string match code_* $name]} {
                set jobs [bisection_next $result]
            }
        }
    }
    if {$::boundary_frequency eq {} && $guard ne {}
            && [known [lindex $::frequencies 0] 0.50 32] && [known [lindex $::frequencies 1] 0.50 32]} {
        lappend jobs {*}[boundary_jobs]
    }
    if {$bisection eq {}} {
        lappend jobs {*}[bisection_start]
    }
    return $jobs
}

# window and guard first, then the cases at 50 % that later runs depend on,
# one session for each frequency and duty
set results {}
set pending {}
set guard {}
set boundary_frequency {}
set bisection {}
set code_pair {}
set curve_rerun {}
set jobs [list [window_job]]
lappend jobs [list [spicerun::subfolder $dir guard] loop_selector [spicerun::slurp [file join $here loop_selector.sp]] {}]
set ordered {}
foreach frequency $frequencies {
    lappend ordered [list $frequency 0.50]
}
foreach frequency $frequencies {
    foreach duty $duties {
        if {$duty != 0.50} {
            lappend ordered [list $frequency $duty]
        }
    }
}
foreach pair $ordered {
    lassign $pair frequency duty
    set cases {}
    foreach code $codes {
        lappend cases [list case_[label $frequency $duty $code] $frequency $duty $code]
    }
    lappend jobs [selection_job [format "case_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}]] $cases]
}
if {[catch {spicerun::parallel $jobs {} follow} out]} {
    fail $out
}
if {$code_pair eq {}} {
    fail "the code boundary was not found"
}

# delay curve at code 32 and 50 %, each level from its first LCLK rise
set curve {}
set stall {}
set curve_period [expr {1.0 / $curve_frequency}]
foreach level $levels {
    set name [curve_name $level]
    set wave [curve_wave $level]
    if {[catch {
        selection::curve_point $wave $half [release_time $curve_period 0.5] $curve_period $curve_limit
    } point]} {
        fail "$name: $point"
    }
    if {[dict get $point delay] eq {}} {
        set stall $level
        break
    }
    lappend curve $level [dict get $point delay]
    puts [format "%s_ns = %.4f" $name [expr {[dict get $point delay] * 1e9}]]
    puts [format "%s_vbp_v = %.4f" $name [dict get $point vbp]]
    puts [format "%s_vbn_v = %.4f" $name [dict get $point vbn]]
}
if {[llength $curve] == 0} {
    fail "the line passed no edge at VBP0"
}
if {$stall ne {}} {
    set monotonic 0
    puts [format "curve_stall_v = %.4f" $stall]
} else {
    set monotonic [selection::monotonic $curve]
}
set dmax [lindex $curve end]

set f [open [file join $dir curve.csv] w]
puts $f "vbp_v,delay_ns"
foreach {level delay} $curve {
    puts $f [format "%.4f,%.4f" $level [expr {$delay * 1e9}]]
}
close $f

# verdicts on the chosen loop's own edge pair. The curve was taken on LCLK at code 32,
# so a case's reach moves by its preset delay less that of code 32 at the same
# frequency and duty.
set verdicts {}
dict for {name result} $results {
    set frequency [dict get $result frequency]
    set duty [dict get $result duty]
    set loop [dict get $result loop]
    puts "${name}_loop = $loop"
    set d0 [dict get $result [expr {$loop == 2 ? "d0_loop2" : "d0"}]]
    set partner [dict get [find_case $frequency $duty 32] d0]
    if {$d0 eq {} || $partner eq {}} {
        puts "${name}_stalled = 1"
        set verdict 0
    } else {
        set reach [selection::reach_at_code $dmax $d0 $partner]
        set verdict [selection::judge [expr {1.0 / $frequency}] $duty $loop $d0 $reach]
        set verdict [expr {$verdict && [dict get $result enable_ok]}]
        puts [format "%s_d0_ns = %.4f" $name [expr {$d0 * 1e9}]]
    }
    puts "${name}_correct = $verdict"
    dict set verdicts $name $verdict
}

lassign $code_pair code_frequency code_low code_high
set boundary_names [list [dict get [find_case $code_frequency 0.50 $code_low] name] \
    [dict get [find_case $code_frequency 0.50 $code_high] name]]
set correct_boundary 1
foreach frequency $frequencies {
    set correct 1
    dict for {name result} $results {
        if {abs([dict get $result frequency] - $frequency) < 1e3 && ![dict get $verdicts $name]} {
            set correct 0
        }
    }
    puts "correct_[expr {round($frequency / 1e6)}] = $correct"
}
dict for {name verdict} $verdicts {
    if {([string match boundary_* $name] || [string match code_* $name] || $name in $boundary_names)
            && !$verdict} {
        set correct_boundary 0
    }
}
puts "correct_boundary = $correct_boundary"

set dmin [dict get [find_case $curve_frequency 0.50 32] d0]
puts [format "boundary_mhz = %.1f" [expr {$boundary_frequency / 1e6}]]
puts [format "code_boundary_mhz = %.1f" [expr {$code_frequency / 1e6}]]
puts "code_boundary_low = $code_low"
puts "code_boundary_high = $code_high"

# the guard in place lies between the low-time margins of the two boundary codes
foreach side {low high} code [list $code_low $code_high] {
    set d0 [dict get [find_case $code_frequency 0.50 $code] d0_loop2]
    if {$d0 ne {}} {
        puts [format "code_%s_margin_ps = %.1f" $side [expr {(0.5 / $code_frequency - $d0) * 1e12}]]
    }
}
puts [format "window_floor_v = %.4f" $floor]
puts [format "window_ceiling_v = %.4f" $ceiling]
puts [format "vbp0_v = %.4f" $vbp0]
puts "curve_monotonic = $monotonic"
puts [format "dmin_ns = %.4f" [expr {$dmin * 1e9}]]
puts [format "dmax_ns = %.4f" [expr {$dmax * 1e9}]]
puts [format "span = %.3f" [expr {$dmax / $dmin}]]
puts "delta_s_ps = [dict get $guard delta_s_ps]"
puts "offset_ps = [dict get $guard offset_ps]"
puts "selector_en_ok = [dict get $guard en_ok]"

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
set sweep_step 0.005
# a delay beyond this counts as a stalled line, well above any top the window allows
set curve_limit 8e-9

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

# the enables settle after REFCLK's third rise, which trails the pins by up to 1.2 ns
# at ss, and the first LCLK rise must fit as well
proc selection_job {name frequency duty code} {
    set period [expr {1.0 / $frequency}]
    set stop [expr {max(3.5 * $period + 2.5e-9, $period + 4.5e-9)}]
    set control "tran [expr {$period / 50}] $stop\nwrdata $name.wave $::probes"
    deck_job $name $period $duty $code 1e12 0.35 ireset $control
}

# two LCLK rises show that the line still passes edges at the held level
proc curve_job {name level} {
    set period [expr {1.0 / $::curve_frequency}]
    set stop [expr {2.2 * $period + $::curve_limit + 0.5e-9}]
    set control "tran [expr {$period / 50}] $stop\nwrdata $name.wave $::probes"
    deck_job $name $period 0.5 32 100 $level preset_off $control
}

# VBP0 from the preset, then VBP forced hard enough to override it for the sweep
proc window_job {} {
    set control [join [list op "let vbp0 = v(vbp)" {echo "vbp0 = $&vbp0"} \
        "alterparam hold=1m" reset "dc vhold 0 $::vdd $::sweep_step" \
        "wrdata window.wave v(vbp) v(xwindow.vbp_ok)"] \n]
    deck_job window [expr {1.0 / $::curve_frequency}] 0.5 32 1e12 0.35 ireset $control
}

proc label {frequency duty code} {
    format "%d_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}] $code
}

proc measure_case {name frequency duty code} {
    set period [expr {1.0 / $frequency}]
    set wave [measure::read_wave [file join $::dir $name $name.wave]]
    set result [selection::case $wave $::half [release_time $period $duty] [expr {$duty * $period}]]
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
    set jobs {}
    foreach level $levels {
        lappend jobs [curve_job [curve_name $level] $level]
    }
    return $jobs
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
        foreach code $::codes {
            set name boundary_[expr {round($duty * 100)}]_$code
            lappend jobs [selection_job $name $boundary_frequency $duty $code]
            dict set ::pending $name [list $boundary_frequency $duty $code]
        }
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
    dict set ::pending $name [list $frequency 0.50 $middle]
    list [concat [selection_job $name $frequency 0.50 $middle] first]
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
        set result [measure_case $deckname {*}[dict get $::pending $deckname]]
        dict set ::results $deckname $result
        if {[string match code_* $deckname]} {
            set jobs [bisection_next $result]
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

# window and guard first, then the cases at 50 % that later runs depend on
set results {}
set pending {}
set guard {}
set boundary_frequency {}
set bisection {}
set code_pair {}
set jobs [list [window_job]]
lappend jobs [list [spicerun::subfolder $dir guard] loop_selector [spicerun::slurp [file join $here loop_selector.sp]] {}]
set ordered {}
foreach frequency $frequencies {
    foreach code $codes {
        lappend ordered [list $frequency 0.50 $code]
    }
}
foreach frequency $frequencies {
    foreach duty $duties {
        foreach code $codes {
            if {$duty != 0.50} {
                lappend ordered [list $frequency $duty $code]
            }
        }
    }
}
foreach case $ordered {
    set name case_[label {*}$case]
    lappend jobs [selection_job $name {*}$case]
    dict set pending $name $case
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
    set wave [measure::read_wave [file join $dir $name $name.wave]]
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

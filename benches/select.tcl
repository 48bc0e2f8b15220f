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

# jobs
set dir [spicerun::prepare select]
set deck [spicerun::slurp [file join $here select.sp]]

proc deck_job {name period duty code hold level filter_reset control} {
    set fields [list PERIOD $period DUTY $duty BITS [bits $code] HOLD $hold VBP_LEVEL $level \
        FILTER_RESET $filter_reset CONTROL $control]
    list [spicerun::subfolder $::dir $name] $name $::deck $fields
}

# the first REFCLK rise comes one period after the start, the enables settle after
# its third rise, and the first LCLK rise must fit as well
proc selection_job {name frequency duty code} {
    set period [expr {1.0 / $frequency}]
    set stop [expr {max(3 * $period + 1.5e-9, $period + 4.5e-9)}]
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

proc run_jobs {jobs} {
    if {[catch {spicerun::parallel $jobs} out]} {
        fail $out
    }
    return $out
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

# first stage: window, guard bench and the cases at 300 and 600 MHz
set jobs [list [window_job]]
set guard_dir [spicerun::subfolder $dir guard]
lappend jobs [list $guard_dir loop_selector [spicerun::slurp [file join $here loop_selector.sp]] {}]
set cases {}
foreach frequency $frequencies {
    foreach duty $duties {
        foreach code $codes {
            set name case_[label $frequency $duty $code]
            lappend jobs [selection_job $name $frequency $duty $code]
            lappend cases [list $name $frequency $duty $code]
        }
    }
}
set logs [run_jobs $jobs]

set window_values [spicerun::values [lindex $logs 0]]
if {![dict exists $window_values vbp0]} {
    fail "the window run printed no vbp0"
}
set vbp0 [dict get $window_values vbp0]
if {[catch {
    set sweep [selection::read_sweep [file join $dir window window.wave]]
    lassign [selection::window [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)] $half] \
        floor ceiling
} out]} {
    fail "window: $out"
}
if {$vbp0 >= $ceiling - $curve_step / 2} {
    fail "VBP0 of $vbp0 V lies at or above the window's ceiling of $ceiling V"
}

set guard [spicerun::values [lindex $logs 1]]
foreach name {delta_s_ps offset_ps en_ok guard_ps_300 guard_ps_600} {
    if {![dict exists $guard $name]} {
        fail "the selector bench printed no $name"
    }
}

set results {}
foreach case $cases {
    lappend results [measure_case {*}$case]
}

proc find_case {frequency duty code} {
    foreach result $::results {
        if {abs([dict get $result frequency] - $frequency) < 1e3 && [dict get $result duty] == $duty
                && [dict get $result code] == $code} {
            return $result
        }
    }
    error "no case at [label $frequency $duty $code]"
}

# boundary frequency from the loop-2 preset delay and the guard at code 32 and 50 %
set leads {}
foreach frequency $frequencies {
    set d0 [dict get [find_case $frequency 0.50 32] d0_loop2]
    if {$d0 eq {}} {
        fail "the line passed no edge at [label $frequency 0.50 32]"
    }
    set guard_s [expr {[dict get $guard guard_ps_[expr {round($frequency / 1e6)}]] * 1e-12}]
    lappend leads [list [expr {1.0 / $frequency}] [expr {$d0 + $guard_s}]]
}
if {[catch {selection::boundary_period {*}$leads} boundary_period]} {
    fail "boundary frequency: $boundary_period"
}
set boundary_frequency [expr {1.0 / $boundary_period}]

# codes on both sides of the loop boundary, where 50 % duty picks by code
set code_frequency {}
set code_pair {}
foreach frequency [lreverse $frequencies] {
    if {[dict get [find_case $frequency 0.50 0] loop] != [dict get [find_case $frequency 0.50 63] loop]} {
        set pairs {}
        foreach code $codes {
            lappend pairs $code [dict get [find_case $frequency 0.50 $code] d0_loop2]
        }
        set period [expr {1.0 / $frequency}]
        set lead [lindex $leads [lsearch $frequencies $frequency]]
        set guard_s [expr {[lindex $lead 1] - [dict get [find_case $frequency 0.50 32] d0_loop2]}]
        if {![catch {selection::boundary_codes $pairs [expr {$period / 2 - $guard_s}]} code_pair]} {
            set code_frequency $frequency
            break
        }
        puts stderr "no code boundary at [expr {round($frequency / 1e6)}] MHz: $code_pair"
    }
}
if {$code_frequency eq {}} {
    set code_frequency $boundary_frequency
    set code_pair {31 33}
}

# second stage: the curve from VBP0 to the ceiling, boundary and code cases
set levels {}
for {set level $vbp0} {$level < $ceiling - $curve_step / 2} {set level [expr {$level + $curve_step}]} {
    lappend levels $level
}
lappend levels $ceiling
set jobs {}
foreach level $levels {
    lappend jobs [curve_job curve_[format %03d [expr {round($level * 1000)}]] $level]
}
set extra {}
foreach duty $duties {
    foreach code $codes {
        lappend extra [list boundary_[expr {round($duty * 100)}]_$code $boundary_frequency $duty $code]
    }
}
foreach code $code_pair {
    lappend extra [list code_[label $code_frequency 0.50 $code] $code_frequency 0.50 $code]
}
foreach case $extra {
    lappend jobs [selection_job {*}$case]
}
run_jobs $jobs

# delay curve at code 32 and 50 %, each level from its first LCLK rise
set curve {}
set stall {}
set curve_period [expr {1.0 / $curve_frequency}]
foreach level $levels {
    set name curve_[format %03d [expr {round($level * 1000)}]]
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
if {[llength $curve] == 2} {
    set monotonic 0
} else {
    set monotonic [selection::monotonic $curve]
}
if {$stall ne {}} {
    set monotonic 0
    puts [format "curve_stall_v = %.4f" $stall]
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
foreach case $extra {
    lappend results [measure_case {*}$case]
}
set verdicts {}
foreach result $results {
    set name [dict get $result name]
    set frequency [dict get $result frequency]
    set duty [dict get $result duty]
    puts "${name}_loop = [dict get $result loop]"
    set loop [dict get $result loop]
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
    dict set verdicts $name $verdict
}

proc all_correct {pattern} {
    set correct 1
    dict for {name verdict} $::verdicts {
        if {[string match $pattern $name] && !$verdict} {
            set correct 0
        }
    }
    return $correct
}
foreach frequency $frequencies {
    set mhz [expr {round($frequency / 1e6)}]
    puts "correct_$mhz = [expr {[all_correct case_${mhz}_*] && [all_correct code_${mhz}_*]}]"
}
puts "correct_boundary = [expr {[all_correct boundary_*] && [all_correct code_*]}]"

set dmin [dict get [find_case $curve_frequency 0.50 32] d0]
puts [format "boundary_mhz = %.1f" [expr {$boundary_frequency / 1e6}]]
puts [format "code_boundary_mhz = %.1f" [expr {$code_frequency / 1e6}]]
puts "code_boundary_low = [lindex $code_pair 0]"
puts "code_boundary_high = [lindex $code_pair 1]"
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

# behavioural loop fitted from block simulations at the corner, then its lock time and range
#   tclsh benches/model.tcl      (SPICE_JOBS sets the processes run at once, 2 by default)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts selection.tcl]
source [file join $root model measure.tcl]
source [file join $root model loop.tcl]

set curve_frequency 300e6
set curve_points 8
set curve_reach 5e-9
set trim_codes {0 16 32 48 63}
set sweep_frequencies {300e6 350e6 400e6 450e6 500e6 550e6 600e6}
set sweep_codes {0 32 63}
set sweep_duties {0.47 0.53}
set sweep_cycles 300
# The line's time step stays at 0.07 of a stage. At 0.15 a 500 MHz case's step collapsed
# after lock, and at 0.3 a 300 MHz one did.
set line_step 0.07
# the lock case runs 1.8 us at 300 MHz, past the 1.5 us limit, so a slow lock still reads
set lock_cycles 540
# calibration at 533 MHz from DOUT 120 ps late and 120 ps early at code 32: seven trials
# of about 280 cycles each after the first lock
set calibration_frequency 533e6
set calibration_skews {120e-12 -120e-12}
set calibration_start 0.6e-6
set calibration_cycles 2700
# phase error held in lock, half the lock monitor's window
set tolerance 30e-12

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[info exists ::env(SPICE_JOBS)] && $::env(SPICE_JOBS) ne ""} {
    set limit [spicerun::job_limit]
} else {
    set limit 2
}
set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]
set dir [spicerun::prepare model]

proc format_time {value} {
    format %.4g $value
}

# block simulations
proc curve_job {levels} {
    set period [expr {1.0 / $::curve_frequency}]
    set stop [expr {2.2 * $period + $::curve_reach + 0.5e-9}]
    set control {}
    foreach level $levels {
        lappend control "alter @vhold\[dc\] = $level" "tran [format_time [expr {$period / 100}]] [format_time $stop]" \
            "wrdata [curve_name $level].wave v(refclk) v(lclk) v(lclkb) v(vbp) v(vbn)" "destroy all"
    }
    list [spicerun::subfolder $::dir curve] curve [spicerun::slurp [file join $::here model_curve.sp]] \
        [list PERIOD $period CONTROL [join $control \n]]
}

proc curve_name {level} {
    format curve_%03d [expr {round($level * 1000)}]
}

proc pump_job {levels} {
    set control {}
    set index 0
    foreach level $levels {
        lappend control "alter @vforce\[dc\] = $level" "op" \
            "let up = -i(vqup)*1e6" "let dn = i(vqdn)*1e6" \
            "echo \"pump_vbp_$index = $level\"" "echo \"pump_up_ua_$index = \$&up\"" \
            "echo \"pump_dn_ua_$index = \$&dn\"" "destroy all"
        incr index
    }
    lappend control "alter @vforce\[dc\] = [lindex $levels 0]" "ac lin 1 1meg 1meg" \
        "let filter = abs(imag(i(vfilter)))/(2*pi*1e6)*1e12" "echo \"filter_pf = \$&filter\"" "destroy all"
    lappend control "tran 10p 8n" \
        "meas tran up_on when v(up)=$::half rise=3" "meas tran dn_on when v(dn)=$::half rise=3" \
        "let up_from = up_on + 1p" "let dn_from = dn_on + 1p" \
        "meas tran up_off when v(up)=$::half fall=1 td=\$&up_from" \
        "meas tran dn_off when v(dn)=$::half fall=1 td=\$&dn_from" \
        "let up_width = (up_off - up_on)*1e12" "let dn_width = (dn_off - dn_on)*1e12" \
        "echo \"reset_up_ps = \$&up_width\"" "echo \"reset_dn_ps = \$&dn_width\""
    list [spicerun::subfolder $::dir pump] pump [spicerun::slurp [file join $::here model_pump.sp]] \
        [list CONTROL [join $control \n]]
}

proc trim_job {} {
    set control {}
    foreach code $::trim_codes {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend control "alter @vt$bit\[dc\] = [expr {(($code >> $bit) & 1) * $::vdd}]"
        }
        lappend control "tran 10p 5.4n" \
            "meas tran rise trig v(dclk) val=$::half rise=2 targ v(lclk) val=$::half rise=2" \
            "meas tran fall trig v(dclkb) val=$::half rise=2 targ v(lclkb) val=$::half rise=2" \
            "let rise_ps = rise*1e12" "let fall_ps = fall*1e12" \
            "echo \"trim_rise_ps_$code = \$&rise_ps\"" "echo \"trim_fall_ps_$code = \$&fall_ps\"" "destroy all"
    }
    list [spicerun::subfolder $::dir trim] trim [spicerun::slurp [file join $::here model_trim.sp]] \
        [list CONTROL [join $control \n]]
}

proc follow {deckname log} {
    global window levels
    if {$deckname ne "window"} {
        return {}
    }
    set values [spicerun::values $log]
    if {![dict exists $values vbp0]} {
        error "the window run printed no vbp0"
    }
    set sweep [selection::read_sweep [file join $::dir window window.wave]]
    lassign [selection::window [measure::column $sweep v(vbp)] [measure::column $sweep v(xwindow.vbp_ok)] \
        $::half] floor ceiling
    set vbp0 [dict get $values vbp0]
    if {!($floor < $vbp0 && $vbp0 < $ceiling)} {
        error "VBP0 of $vbp0 V lies outside the window $floor to $ceiling V"
    }
    set window [list $vbp0 $ceiling]
    set levels {}
    for {set k 0} {$k < $::curve_points} {incr k} {
        lappend levels [format %.4f [expr {$vbp0 + ($ceiling - $vbp0) * $k / ($::curve_points - 1)}]]
    }
    list [curve_job $levels] [pump_job $levels]
}

set jobs [list \
    [list [spicerun::subfolder $dir window] window [spicerun::slurp [file join $here window.sp]] {}] \
    [list [spicerun::subfolder $dir guard] loop_selector [spicerun::slurp [file join $here loop_selector.sp]] {}] \
    [trim_job]]
set window {}
set levels {}
if {[catch {spicerun::parallel $jobs $limit follow} logs]} {
    fail $logs
}
lassign $logs window_log guard_log trim_log curve_log pump_log

# fit
if {[catch {
    # The pump's compliance is not measured. It is put 0.1 V above the window's ceiling,
    # where the line's curve is held flat, and the model has no window detector.
    lassign $window vbp0 ceiling
    set fit [dict create vdd $vdd vbp0 $vbp0 vhigh [format %.4f [expr {$ceiling + 0.1}]]]

    # loop 2's delay is the lclkb rise after the first lclk rise, less the high time,
    # as the select bench takes it
    set curve {}
    set curveb {}
    set period [expr {1.0 / $curve_frequency}]
    set release [expr {0.65 * $period}]
    foreach level $levels {
        set wave [measure::read_wave [file join $dir curve [curve_name $level].wave]]
        set point [selection::curve_point $wave $half $release $period 8e-9]
        if {[dict get $point delay] eq {}} {
            break
        }
        set delayb [model::loop2_delay $wave $half $release [expr {0.5 * $period}]]
        lappend curve [dict get $point vbp] [dict get $point delay]
        lappend curveb [dict get $point vbp] $delayb
    }
    if {[llength $curve] < 6} {
        error "the line passed edges at only [expr {[llength $curve] / 2}] levels"
    }
    if {![selection::monotonic $curve] || ![selection::monotonic $curveb]} {
        error "a delay curve does not rise with VBP"
    }
    set index 1
    foreach {level delay} [model::table $curve 8] {level delayb} [model::table $curveb 8] {
        dict set fit cv$index [format %.4f $level]
        dict set fit cd$index [format %.5g $delay]
        dict set fit ce$index [format %.5g $delayb]
        incr index
    }

    set values [spicerun::values $pump_log]
    set pump {}
    set index 0
    while {[dict exists $values pump_vbp_$index]} {
        lappend pump [dict get $values pump_vbp_$index] \
            [list [dict get $values pump_up_ua_$index] [dict get $values pump_dn_ua_$index]]
        incr index
    }
    if {[llength $pump] < 4} {
        error "the pump run printed fewer than two levels"
    }
    set index 1
    set ups {}
    set downs {}
    foreach {level currents} $pump {
        lappend ups $level [lindex $currents 0]
        lappend downs $level [lindex $currents 1]
    }
    foreach {level up} [model::table $ups 8] {level down} [model::table $downs 8] {
        model::numbers pump [list $up $down]
        if {$up <= 0 || $down <= 0} {
            error "pump current of $up and $down uA at $level V"
        }
        dict set fit pv$index $level
        dict set fit pu$index [format %.4gu $up]
        dict set fit pn$index [format %.4gu $down]
        incr index
    }
    foreach name {filter_pf reset_up_ps reset_dn_ps} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "the pump run printed no $name"
        }
    }
    dict set fit cf [format %.4gp [dict get $values filter_pf]]
    # the model's detector adds two gate delays after its clear
    set pulse [expr {min([dict get $values reset_up_ps], [dict get $values reset_dn_ps])}]
    if {$pulse <= 20} {
        error "detector reset pulse of $pulse ps"
    }
    dict set fit treset [format %.4gp [expr {$pulse - 20}]]

    set values [spicerun::values $guard_log]
    foreach name {guard_ps_300 guard_ps_600 delta_s_ps offset_ps} {
        if {![dict exists $values $name]} {
            error "the selector bench printed no $name"
        }
    }
    set guards [list [list [expr {1 / 300e6}] [expr {[dict get $values guard_ps_300] * 1e-12}]] \
        [list [expr {1 / 600e6}] [expr {[dict get $values guard_ps_600] * 1e-12}]]]
    set delta_s [dict get $values delta_s_ps]
    set arbiter [dict get $values offset_ps]

    set values [spicerun::values $trim_log]
    set rises {}
    set falls {}
    foreach code $trim_codes {
        foreach name [list trim_rise_ps_$code trim_fall_ps_$code] {
            if {![dict exists $values $name] || [dict get $values $name] <= 0} {
                error "the trim run gave no delay for $name"
            }
        }
        lappend rises $code [expr {[dict get $values trim_rise_ps_$code] * 1e-12}]
        lappend falls $code [expr {[dict get $values trim_fall_ps_$code] * 1e-12}]
    }
} message]} {
    fail $message
}

# trim offsets from code 32, against the code
foreach {pairs letter} [list $rises r $falls f] {
    set offsets {}
    set middle [model::at_code $pairs 32]
    foreach {code delay} $pairs {
        lappend offsets $code [expr {$delay - $middle}]
    }
    set index 1
    foreach {code offset} [model::table $offsets 8] {
        dict set fit tc$index $code
        dict set fit t$letter$index [format %.4gp [expr {$offset * 1e12}]]
        incr index
    }
}

# fitted parameters
set boundary [expr {1.0 / (2.0 * ([dict get $fit ce1] + [model::guard_at [expr {1 / 500e6}] {*}$guards]))}]
set f [open [file join $dir fit.txt] w]
dict for {name value} $fit {
    puts $f "$name = $value"
}
puts $f "guard_ps_300 = [expr {[lindex $guards 0 1] * 1e12}]"
puts $f "guard_ps_600 = [expr {[lindex $guards 1 1] * 1e12}]"
foreach {code delay} $rises {
    puts $f [format "trim_rise_ps_%d = %.2f" $code [expr {$delay * 1e12}]]
}
foreach {code delay} $falls {
    puts $f [format "trim_fall_ps_%d = %.2f" $code [expr {$delay * 1e12}]]
}
close $f

puts [format "fit_vbp0_v = %.4f" $vbp0]
puts [format "fit_ceiling_v = %.4f" $ceiling]
puts [format "fit_d0_ns = %.4f" [expr {[dict get $fit cd1] * 1e9}]]
puts [format "fit_dmax_ns = %.4f" [expr {[dict get $fit cd8] * 1e9}]]
puts [format "fit_d0_loop2_ns = %.4f" [expr {[dict get $fit ce1] * 1e9}]]
puts [format "fit_dmax_loop2_ns = %.4f" [expr {[dict get $fit ce8] * 1e9}]]
puts [format "fit_up_vbp0_ua = %.2f" [expr {[model::number [dict get $fit pu1]] * 1e6}]]
puts [format "fit_dn_vbp0_ua = %.2f" [expr {[model::number [dict get $fit pn1]] * 1e6}]]
puts [format "fit_up_ceiling_ua = %.2f" [expr {[model::number [dict get $fit pu8]] * 1e6}]]
puts [format "fit_dn_ceiling_ua = %.2f" [expr {[model::number [dict get $fit pn8]] * 1e6}]]
puts [format "fit_cf_pf = %.3f" [expr {[model::number [dict get $fit cf]] * 1e12}]]
puts [format "fit_treset_ps = %.1f" [expr {[model::number [dict get $fit treset]] * 1e12}]]
puts [format "fit_guard_300_ps = %.1f" [expr {[lindex $guards 0 1] * 1e12}]]
puts [format "fit_guard_600_ps = %.1f" [expr {[lindex $guards 1 1] * 1e12}]]
puts "fit_delta_s_ps = $delta_s"
puts "fit_arbiter_offset_ps = $arbiter"
foreach code {0 63} {
    puts [format "fit_trim_%d_ps = %.1f" $code \
        [expr {([model::at_code $rises $code] - [model::at_code $rises 32]) * 1e12}]]
}
puts [format "fit_boundary_mhz = %.1f" [expr {$boundary / 1e6}]]

# model runs
if {[catch {
    set osdi [model::build [file join $dir osdi]]
    set controller [model::controller [file join $dir controller]]
} message]} {
    fail $message
}

# a sweep case takes its code from the fuses, the others start at the controller's 32
proc case_job {name frequency duty code cycles step {extra {}}} {
    set values [dict merge $::fit $extra]
    dict set values linestep $step
    dict set values freq [format %.6g $frequency]
    dict set values duty $duty
    dict set values cycles $cycles
    dict set values ds [format %.4gp [expr {[model::guard_at [expr {1.0 / $frequency}] {*}$::guards] * 1e12}]]
    if {$code ne {}} {
        dict set values fuse 1
        dict set values code $code
    }
    set deck [model::deck $values $::controller]
    dict set ::cases $name [list $frequency $duty $code $deck]
    list [model::folder [file join $::dir cases $name] $::osdi $deck] loop $deck {}
}

set cases {}
set jobs {}
foreach skew $calibration_skews {
    set name [format "calibrate_%+d" [expr {round($skew * 1e12)}]]
    lappend jobs [case_job $name $calibration_frequency 0.5 {} $calibration_cycles $line_step \
        [list skew [format %.4gp [expr {$skew * 1e12}]] calibrate 1 tcal $calibration_start]]
}
lappend jobs [case_job lock_300 300e6 0.5 {} $lock_cycles $line_step]
foreach frequency [concat $sweep_frequencies $boundary] {
    foreach duty $sweep_duties {
        foreach code $sweep_codes {
            set name [format "sweep_%d_%d_%d" [expr {round($frequency / 1e6)}] [expr {round($duty * 100)}] $code]
            lappend jobs [case_job $name $frequency $duty $code $sweep_cycles $line_step]
        }
    }
}
if {[catch {spicerun::parallel $jobs $limit} logs]} {
    fail $logs
}

# A case that cannot be measured fails the bench. A loop that does not lock or a
# calibration that does not finish leaves its figure out, so its row fails.
set verdicts {}
set failed 0
set residual {}
set calibrated 0
foreach log $logs {name case} $cases {
    lassign $case frequency duty code deck
    if {[catch {model::figures [file join $dir cases $name loop.txt] $log $deck $tolerance} figures]} {
        puts stderr "model: $name: $figures"
        set failed 1
        continue
    }
    set locked [model::locked $figures $tolerance]
    puts [format "%s_loop = %d" $name [dict get $figures loop]]
    puts [format "%s_off_target_ps = %.1f" $name [expr {([dict get $figures delay] - [dict get $figures target]) * 1e12}]]
    puts "${name}_locked = $locked"
    if {[string match calibrate_* $name]} {
        if {[catch {
            if {![dict get $figures done_end] || [dict get $figures oor_end] || ![dict get $figures locked_end]} {
                error "calibration not done, out of range or not locked at the end"
            }
            set references [dict get $figures references]
            set outputs [dict get $figures douts]
            set before [model::skew $references $outputs 0 $calibration_start 20]
            set after [model::skew $references $outputs [dict get $figures done_at] [lindex $references end] 20]
        } message]} {
            puts stderr "model: $name: $message"
            continue
        }
        incr calibrated
        puts [format "%s_before_ps = %.1f" $name [expr {$before * 1e12}]]
        puts [format "%s_after_ps = %.1f" $name [expr {$after * 1e12}]]
        puts "${name}_code = [dict get $figures code]"
        if {$residual eq {} || abs($after) > abs($residual)} {
            set residual $after
        }
    } elseif {$name eq "lock_300"} {
        # A run that ends before LOCKED gives its own length from RST_N, a lower bound
        # above the limit.
        if {[dict get $figures locked_at] eq {} || !$locked} {
            set lock_us [expr {([lindex [dict get $figures references] end] - [dict get $figures rst_n]) * 1e6}]
            puts stderr [format "model: no lock at 300 MHz within %.3f us of RST_N" $lock_us]
        } else {
            set lock_us [expr {([dict get $figures locked_at] - [dict get $figures rst_n]) * 1e6}]
            puts [format "lock_settled_us_300 = %.4f" \
                [expr {([dict get $figures settled] - [dict get $figures rst_n]) * 1e6}]]
        }
    } else {
        # a fuse code that did not reach TRIM would run the case at code 32
        if {[dict get $figures code] != $code} {
            puts stderr "model: $name ended at code [dict get $figures code], not $code"
            set failed 1
            continue
        }
        lappend verdicts $frequency $locked
    }
}
if {[info exists lock_us]} {
    puts [format "lock_us_300 = %.4f" $lock_us]
}
if {[catch {model::lock_range $verdicts} range]} {
    puts stderr "model: $range"
} else {
    puts [format "range_low_mhz = %.1f" [expr {[lindex $range 0] / 1e6}]]
    puts [format "range_high_mhz = %.1f" [expr {[lindex $range 1] / 1e6}]]
}

if {$calibrated == [llength $calibration_skews] && !$failed} {
    puts [format "residual_skew_ps = %.2f" [expr {abs($residual) * 1e12}]]
}
exit $failed

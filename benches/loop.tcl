# closed loop on transistors at 533 MHz from preset
#   tclsh benches/loop.tcl [--stop 300e-9]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]

set frequency 533e6
set stop 250e-9
set rstn_rise 16e-9
set hold_cycles 50
set reuse 0
foreach {option value} $argv {
    switch -- $option {
        --stop {set stop $value}
        --reuse {set reuse $value}
        --frequency {set frequency $value}
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}
set period [expr {1.0 / $frequency}]
set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]

set dir [spicerun::prepare loop]
set deck [spicerun::slurp [file join $here loop.sp]]
# --reuse 1 measures the waveform of an earlier run again, without simulating
if {$reuse && [file exists [file join $dir loop.wave]]} {
    set out ""
} elseif {[catch {
    spicerun::run $dir loop $deck [list PERIOD $period RSTN_RISE $rstn_rise \
        STEP [expr {$period / 50.0}] STOP $stop]
} out]} {
    puts stderr $out
    exit 1
}
set values [spicerun::values $out]
set wave [measure::read_wave [file join $dir loop.wave]]
set time [measure::column $wave time]
proc signal {name} {
    measure::column $::wave $name
}

# release and selection
set release {}
foreach t [measure::crossings $time [signal v(ireset)] $half fall] {
    if {$t > $rstn_rise} {
        set release $t
        break
    }
}
if {$release eq {}} {
    puts stderr "IRESET never fell after DLL_RSTN rose"
    exit 1
}
proc edges_after_release {name} {
    set result {}
    foreach t [measure::crossings $::time [signal $name] $::half rise] {
        if {$t > $::release} {
            lappend result $t
        }
    }
    return $result
}

set lsel [measure::value_at $time [signal v(lsel)] [lindex $time end]]
set loop [expr {$lsel > $half ? 2 : 1}]
set feedback_name [expr {$loop == 2 ? "v(xdut.lclkb)" : "v(xdut.lclk)"}]

# edges at the detector inputs, counted from the release; feedback edge k
# must land on reference edge k + 1 in either loop
set reference [edges_after_release v(xdut.refclk)]
set feedback [edges_after_release $feedback_name]
set errors [measure::paired_errors $reference $feedback 1]
set hold [measure::worst_last $errors $hold_cycles]
set settled [measure::settle_index $errors 30e-12]
set lock_ns [expr {$settled < 0 ? -1 : ([lindex $reference [expr {$settled + 1}]] - $release) * 1e9}]
set last [expr {[llength $errors] - 1}]
set delay_end [expr {[lindex $feedback $last] - [lindex $reference $last]}]

# DOUT against the pins' crossing over the last ten output edges, code 32
set pins [lmap p [signal v(clkp)] n [signal v(clkn)] {expr {$p - $n}}]
set crossings [measure::crossings $time $pins 0.0 rise]
set skews [measure::phase_errors [lrange $crossings end-10 end-1] [measure::crossings $time [signal v(dout)] $half rise]]
set skew_signed 0.0
foreach x $skews {
    if {abs($x) > abs($skew_signed)} {
        set skew_signed $x
    }
}

# controller clock during reset, window flag in lock
set clk_edges [measure::count_edges $time [signal v(clk)] $half 0 $rstn_rise]
set window_start [lindex $reference [expr {$last + 1 - $hold_cycles}]]
set inwin [measure::high_fraction $time [signal v(inwin)] $half $window_start [lindex $reference [expr {$last + 1}]]]
set vbp_end [measure::value_at $time [signal v(xdut.vbp)] [lindex $time end]]

# error and VBP at each reference edge, for the lock-transient plot
set f [open [file join $dir errors.csv] w]
puts $f "time_ns,error_ps,vbp_v"
foreach ref [lrange $reference 1 end] error $errors {
    if {$error eq {}} {
        break
    }
    puts $f [format "%.4f,%.2f,%.4f" [expr {$ref * 1e9}] [expr {$error * 1e12}] \
        [measure::value_at $time [signal v(xdut.vbp)] $ref]]
}
close $f

puts "loop = $loop"
puts [format "hold_err_ps = %.2f" [expr {$hold * 1e12}]]
puts [format "lock_ns = %.1f" $lock_ns]
puts [format "release_ns = %.2f" [expr {$release * 1e9}]]
puts "clk_edges_in_reset = $clk_edges"
puts [format "inwin_high_pct = %.1f" [expr {$inwin * 100}]]
puts [format "vbp_end_v = %.4f" $vbp_end]
puts [format "delay_end_ns = %.4f" [expr {$delay_end * 1e9}]]
# skew against the pins means something only in a lock at the loop's target
if {$hold <= 30e-12} {
    puts [format "dout_skew_ps = %.1f" [expr {$skew_signed * 1e12}]]
}
if {[dict exists $values supply_avg]} {
    puts [format "supply_mw_533 = %.3f" [expr {-[dict get $values supply_avg] * $vdd * 1e3}]]
}

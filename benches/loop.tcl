# closed loop on transistors at 533 MHz from preset
#   tclsh benches/loop.tcl [--stop 400e-9]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]

set frequency 533e6
set stop 400e-9
set rstn_rise 16e-9
set hold_cycles 50
foreach {option value} $argv {
    switch -- $option {
        --stop {set stop $value}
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
if {[catch {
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
set lsel [measure::value_at $time [signal v(lsel)] [lindex $time end]]
set loop [expr {$lsel > $half ? 2 : 1}]
set feedback_name [expr {$loop == 2 ? "v(xdut.lclkb)" : "v(xdut.lclk)"}]

# edges at the detector inputs
set reference {}
foreach t [measure::crossings $time [signal v(xdut.refclk)] $half rise] {
    if {$t > $release && $t < $stop - $period} {
        lappend reference $t
    }
}
set feedback [measure::crossings $time [signal $feedback_name] $half rise]
set hold [measure::hold_error $reference $feedback $hold_cycles]
set settled [measure::settle_time $reference $feedback 30e-12]
set lock_ns [expr {$settled < 0 ? -1 : ($settled - $release) * 1e9}]

# controller clock during reset, window flag in lock
set clk_edges [measure::count_edges $time [signal v(clk)] $half 0 $rstn_rise]
set window_start [lindex $reference end-[expr {$hold_cycles - 1}]]
set inwin [measure::high_fraction $time [signal v(inwin)] $half $window_start [lindex $reference end]]
set vbp_end [measure::value_at $time [signal v(xdut.vbp)] [lindex $time end]]

# error and VBP at each reference edge, for the lock-transient plot
set f [open [file join $dir errors.csv] w]
puts $f "time_ns,error_ps,vbp_v"
foreach ref $reference error [measure::phase_errors $reference $feedback] {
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
if {[dict exists $values supply_avg]} {
    puts [format "supply_mw_533 = %.3f" [expr {-[dict get $values supply_avg] * $vdd * 1e3}]]
}

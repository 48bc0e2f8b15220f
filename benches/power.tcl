# supply power in lock at 600 MHz, tt, at codes 32 and 0
#   tclsh benches/power.tcl [--stop 240e-9]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]

set frequency 600e6
set stop 200e-9
set rstn_rise 16e-9
set hold_cycles 50
set codes {32 0}
foreach {option value} $argv {
    switch -- $option {
        --stop {set stop $value}
        default {
            puts stderr "unknown option $option"
            exit 2
        }
    }
}
set period [expr {1.0 / $frequency}]
set vdd [spicerun::vdd]
set half [expr {$vdd / 2.0}]

proc bits {code} {
    set result {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend result "b$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $result]
}

# one process a code
set dir [spicerun::prepare power]
set deck [spicerun::slurp [file join $here power.sp]]
set jobs {}
foreach code $codes {
    set fields [list PERIOD $period RSTN_RISE $rstn_rise BITS [bits $code] \
        STEP [expr {$period / 50.0}] STOP $stop FROM [expr {$stop - $hold_cycles * $period}]]
    lappend jobs [list [spicerun::subfolder $dir code_$code] power $deck $fields]
}
if {[catch {spicerun::parallel $jobs} logs]} {
    puts stderr $logs
    exit 1
}

# lock as in the loop bench: feedback edge k on reference edge k + 1, within
# 30 ps from some edge on, and that edge at least 50 reference cycles before the end
set worst {}
set failed 0
foreach code $codes log $logs {
    set values [spicerun::values $log]
    if {![dict exists $values supply_avg]} {
        puts stderr "code $code: the run printed no supply_avg"
        exit 1
    }
    set wave [measure::read_wave [file join $dir code_$code power.wave]]
    set time [measure::column $wave time]
    set release {}
    foreach t [measure::crossings $time [measure::column $wave v(ireset)] $half fall] {
        if {$t > $rstn_rise} {
            set release $t
            break
        }
    }
    if {$release eq {}} {
        puts stderr "code $code: IRESET never fell after DLL_RSTN rose"
        exit 1
    }
    set loop [expr {[measure::value_at $time [measure::column $wave v(lsel)] [lindex $time end]] > $half ? 2 : 1}]
    set feedback_name [expr {$loop == 2 ? "v(xdut.lclkb)" : "v(xdut.lclk)"}]
    set edges {}
    foreach name [list v(xdut.refclk) $feedback_name] {
        set list {}
        foreach t [measure::crossings $time [measure::column $wave $name] $half rise] {
            if {$t > $release} {
                lappend list $t
            }
        }
        lappend edges $list
    }
    lassign $edges reference feedback
    if {[catch {
        set errors [measure::paired_errors $reference $feedback 1]
        set hold [measure::worst_last $errors $hold_cycles]
    } message]} {
        puts stderr "code $code: $message"
        exit 1
    }
    set settled [measure::settle_index $errors 30e-12]
    set locked [expr {$settled >= 0 && $settled <= [llength $errors] - $hold_cycles && $hold <= 30e-12}]
    set power [expr {-[dict get $values supply_avg] * $vdd * 1e3}]
    puts "code_${code}_loop = $loop"
    puts "code_${code}_locked = $locked"
    puts [format "code_%d_hold_err_ps = %.2f" $code [expr {$hold * 1e12}]]
    if {$settled >= 0} {
        puts [format "code_%d_lock_ns = %.1f" $code [expr {([lindex $reference [expr {$settled + 1}]] - $release) * 1e9}]]
    }
    puts [format "code_%d_mw = %.3f" $code $power]
    if {!$locked} {
        set failed 1
    }
    if {$worst eq {} || $power > $worst} {
        set worst $power
    }
}
if {$failed} {
    puts stderr "a run did not lock at its target 50 reference cycles before its end"
    exit 1
}
puts [format "total_mw = %.3f" $worst]

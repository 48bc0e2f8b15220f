# supply power in lock at 600 MHz, tt, at codes 32 and 0 and at the last code that picks loop 2
#   tclsh benches/power.tcl [--stop 240e-9]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

set frequency 600e6
set rstn_rise 16e-9

# IRESET falls near 46.5 ns and the loop locks within about 30 ns of it, so a lock run
# holds its lock for about 60 ns before it ends; the power is the mean of the last 24 cycles
set stop 140e-9
set hold_cycles 24
set codes {32 0}

# Loop 2 locks lowest above the preset at its last code, where the cells draw most.
# That code is bisected between codes 0 and 32 by short runs of the same deck, and the
# lock runs at both ends give their loops to the search.
set search_low 0
set search_high 32
# IRESET falls about 30.5 ns after DLL_RSTN at 600 MHz, REFCLK's third rise comes 4.5 ns
# later and the enables 0.4 ns after it, so a search run ends 38 ns after DLL_RSTN. It
# fails if it ends less than 0.8 ns after REFCLK's third rise or LSEL or an enable moves
# in its last 0.4 ns.
set search_time 38e-9
# A search run raises DLL_RSTN at 4 ns in place of 16 ns for 14 to 17 % less CPU. At codes
# 8 and 9 both gave the same LSEL and the same edges after the release to 0.1 ps.
set search_rstn_rise 4e-9
set enable_time 0.8e-9
set quiet_time 0.4e-9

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

proc fail {message} {
    puts stderr $message
    exit 1
}

set dir [spicerun::prepare power]
set deck [spicerun::slurp [file join $here power.sp]]

proc job {name code stop from {rise {}}} {
    if {$rise eq {}} {
        set rise $::rstn_rise
    }
    set fields [list PERIOD $::period RSTN_RISE $rise BITS [bits $code] \
        STEP [expr {$::period / 50.0}] STOP $stop FROM $from]
    list [spicerun::subfolder $::dir $name] $name $::deck $fields
}

proc lock_job {code} {
    job code_$code $code $::stop [expr {$::stop - $::hold_cycles * $::period}]
}

# search runs go ahead of the queue because each one waits for the last, and their
# supply average is not used
proc search_job {code} {
    set stop [expr {$::search_rstn_rise + $::search_time}]
    concat [job search_$code $code $stop [expr {$stop - $::period}] $::search_rstn_rise] first
}

# the core's nets under the names the selection figures read
proc core_wave {name} {
    set result {}
    dict for {net values} [measure::read_wave [file join $::dir $name power.wave]] {
        dict set result [string map {xdut. {}} $net] $values
    }
    return $result
}

proc release_time {wave rise} {
    set time [measure::column $wave time]
    foreach t [measure::crossings $time [measure::column $wave v(ireset)] $::half fall] {
        if {$t > $rise} {
            return $t
        }
    }
    error "IRESET never fell after DLL_RSTN rose"
}

# loop chosen in a search run, once LSEL and the enables have settled
proc search_loop {name} {
    set wave [core_wave $name]
    set release [release_time $wave $::search_rstn_rise]
    selection::settled $wave $::half $release $::enable_time $::quiet_time
    set result [selection::case $wave $::half $release [expr {$::period / 2.0}]]
    if {![dict get $result enable_ok]} {
        error "the enables do not match loop [dict get $result loop]"
    }
    dict get $result loop
}

proc end_loop {wave} {
    set time [measure::column $wave time]
    expr {[measure::value_at $time [measure::column $wave v(lsel)] [lindex $time end]] > $::half ? 2 : 1}
}

proc search_next {} {
    global seen started found
    lassign [selection::code_search $seen $::search_low $::search_high] state code
    switch -- $state {
        probe {
            if {![dict exists $started $code]} {
                dict set started $code 1
                return [list [search_job $code]]
            }
        }
        found {
            if {$found eq {}} {
                set found $code
                if {$code ni $::codes} {
                    return [list [lock_job $code]]
                }
            }
        }
    }
    return {}
}

# each run's loop goes to the search: a search run's once it has settled, a lock run's at its end
proc follow {deckname log} {
    global seen
    if {[regexp {^search_(\d+)$} $deckname -> code]} {
        dict set seen $code [search_loop $deckname]
    } elseif {[regexp {^code_(\d+)$} $deckname -> code]} {
        dict set seen $code [end_loop [core_wave $deckname]]
    }
    search_next
}

set seen {}
set started {}
set found {}
set jobs [search_next]
foreach code $codes {
    lappend jobs [lock_job $code]
}
if {[catch {spicerun::parallel $jobs {} follow} logs]} {
    fail $logs
}
if {$found eq {}} {
    fail "the search for the last loop-2 code did not end"
}
if {[selection::code_search $seen $search_low $search_high] ne [list found $found]} {
    fail "the search's runs no longer give code $found"
}
if {$found ni $codes} {
    lappend codes $found
}
puts "loop2_last_code = $found"

# lock as in the loop bench: feedback edge k on reference edge k + 1, within
# 30 ps from some edge on, and that edge at least hold_cycles reference cycles before the end
set worst {}
set failed 0
foreach code $codes {
    set log [spicerun::slurp [file join $dir code_$code code_$code.log]]
    set values [spicerun::values $log]
    if {![dict exists $values supply_avg]} {
        fail "code $code: the run printed no supply_avg"
    }
    set wave [core_wave code_$code]
    set time [measure::column $wave time]
    if {[catch {release_time $wave $rstn_rise} release]} {
        fail "code $code: $release"
    }
    set loop [end_loop $wave]
    if {$code == $found && $loop != 2} {
        fail "code $code: the lock run chose loop 1 where its search run chose loop 2"
    }
    set feedback_name [expr {$loop == 2 ? "v(lclkb)" : "v(lclk)"}]
    set edges {}
    foreach name [list v(refclk) $feedback_name] {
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
        fail "code $code: $message"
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
    fail "a run did not lock at its target $hold_cycles reference cycles before its end"
}
puts [format "total_mw = %.3f" $worst]

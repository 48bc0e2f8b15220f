# supply power in lock at 600 MHz, tt, at codes 32 and 0 and at the last code that picks loop 2
#   tclsh benches/power.tcl [--stop 240e-9]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts selection.tcl]

set frequency 600e6

# Every run raises DLL_RSTN at 4 ns. IRESET falls about 30.5 ns later at 600 MHz and the
# loop locks within about 30 ns of it. A lock run still ends 124 ns after DLL_RSTN, because
# the power falls slowly after lock: a stop at 116 ns read code 32 0.078 mW higher. Against
# runs from 16 to 140 ns, codes 32, 0 and 8 moved by +3.5, +0.8 and +0.3 uW.
set rstn_rise 4e-9
set stop 128e-9
set hold_cycles 24
set codes {32 0}

# Loop 2 locks lowest above the preset at its last code, where the cells draw most.
# The lock runs at codes 32 and 0 give the ends of the search and their preset delays,
# and the search starts where the loop-2 preset delay plus the guard meets the input's
# low time, with the delay taken as linear in the code. The guard in place reads 111 to
# 121 ps at tt (select bench), and a start one code off costs one more run.
set search_low 0
set search_high 32
set guard 116e-12
set guess_probes 3
# IRESET falls about 30.5 ns after DLL_RSTN at 600 MHz, REFCLK's third rise comes 4.5 ns
# later and the enables 0.4 ns after it, so a search run ends 38 ns after DLL_RSTN. It
# fails if it ends less than 0.8 ns after REFCLK's third rise or LSEL or an enable moves
# in its last 0.4 ns.
set search_time 38e-9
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

proc job {name code stop from} {
    set fields [list PERIOD $::period RSTN_RISE $::rstn_rise BITS [bits $code] \
        STEP [expr {$::period / 50.0}] STOP $stop FROM $from]
    list [spicerun::subfolder $::dir $name] $name $::deck $fields
}

proc lock_job {code} {
    job code_$code $code $::stop [expr {$::stop - $::hold_cycles * $::period}]
}

# search runs go ahead of the queue because each one waits for the last, and their
# supply average is not used
proc search_job {code} {
    set stop [expr {$::rstn_rise + $::search_time}]
    concat [job search_$code $code $stop [expr {$stop - $::period}]] first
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
    set release [release_time $wave $::rstn_rise]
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

# loop-2 preset delay of a lock run, read at its release as in a search run
proc preset_delay {wave} {
    set release [release_time $wave $::rstn_rise]
    set delay [dict get [selection::case $wave $::half $release [expr {$::period / 2.0}]] d0_loop2]
    if {$delay eq {}} {
        error "no LCLKB edge after the first LCLK rise"
    }
    return $delay
}

# first code to run: the last one whose loop-2 preset delay plus the guard comes
# before the input's low time, or the middle when the ends do not bracket that limit
proc search_guess {} {
    set pairs [list $::search_low [dict get $::presets $::search_low] \
        $::search_high [dict get $::presets $::search_high]]
    if {[catch {selection::boundary_codes $pairs [expr {$::period / 2.0 - $::guard}]} pair]} {
        return [expr {($::search_low + $::search_high) / 2}]
    }
    lindex $pair 0
}

# Codes are run outward from the guess, nearest first, for the first guess_probes runs and
# by bisection of the codes still open after that, until a loop-2 code lies next to a
# loop-1 code. The ends are read from their lock runs before the search starts.
proc search_next {} {
    global seen started found guess
    if {$found ne {}} {
        return {}
    }
    foreach code [list $::search_low $::search_high] {
        if {![dict exists $seen $code]} {
            return {}
        }
    }
    if {$guess eq {}} {
        set guess [search_guess]
    }
    set low {}
    set high {}
    dict for {code loop} $seen {
        if {$loop == 2 && ($low eq {} || $code > $low)} {
            set low $code
        }
        if {$loop == 1 && ($high eq {} || $code < $high)} {
            set high $code
        }
    }
    if {$low eq {} || $high eq {} || $low > $high} {
        error "the codes read do not bracket a last loop-2 code: $seen"
    }
    set code {}
    if {$high - $low > 1 && [dict size $started] < $::guess_probes} {
        set nearest {}
        for {set candidate [expr {$low + 1}]} {$candidate < $high} {incr candidate} {
            set distance [expr {abs($candidate - $guess - 0.5)}]
            if {![dict exists $started $candidate] && ($nearest eq {} || $distance < $nearest)} {
                set nearest $distance
                set code $candidate
            }
        }
        set state probe
    } else {
        lassign [selection::code_search $seen $low $high] state code
    }
    switch -- $state {
        probe {
            if {![dict exists $started $code]} {
                dict set started $code 1
                return [list [search_job $code]]
            }
        }
        found {
            set found $code
            if {$code ni $::codes} {
                return [list [lock_job $code]]
            }
        }
    }
    return {}
}

# each run's loop goes to the search: a search run's once it has settled, a lock run's at
# its end, with the ends' preset delays
proc follow {deckname log} {
    global seen presets
    if {[regexp {^search_(\d+)$} $deckname -> code]} {
        dict set seen $code [search_loop $deckname]
    } elseif {[regexp {^code_(\d+)$} $deckname -> code]} {
        set wave [core_wave $deckname]
        dict set seen $code [end_loop $wave]
        if {$code in [list $::search_low $::search_high]} {
            dict set presets $code [preset_delay $wave]
        }
    }
    search_next
}

set seen {}
set presets {}
set started {}
set found {}
set guess {}
set jobs {}
foreach code $codes {
    lappend jobs [lock_job $code]
}
if {[catch {spicerun::parallel $jobs {} follow} logs]} {
    fail $logs
}
if {$found eq {}} {
    fail "the search for the last loop-2 code did not end"
}
if {[selection::code_search $seen $found [expr {$found + 1}]] ne [list found $found]} {
    fail "the search's runs no longer give code $found"
}
if {$found ni $codes} {
    lappend codes $found
}
puts "loop2_search_start = $guess"
puts "loop2_search_runs = [dict size $started]"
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

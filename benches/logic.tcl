# dll_ctrl: synthesis check, Icarus reset and port benches, Verilator bench around the loop model
#   tclsh benches/logic.tcl      (writes run/logic/, or $SIGNOFF_DIR/logic under signoff)

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# failures and cases printed by one bench, each exactly once
proc logic::tally {name text} {
    set result {}
    foreach key {failures cases} {
        set found [regexp -all -inline -line "^$key = (\\S*)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "$name printed no $key"
        }
        if {[llength $found] > 2} {
            error "$name printed $key more than once"
        }
        set value [lindex $found 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name printed $key = '$value', not a count"
        }
        dict set result $key $value
    }
    if {[dict get $result cases] == 0} {
        error "$name ran no case"
    }
    return $result
}

# sums over the benches
proc logic::total {tallies} {
    if {[llength $tallies] == 0} {
        error "no bench results"
    }
    set failures 0
    set cases 0
    foreach tally $tallies {
        incr failures [dict get $tally failures]
        incr cases [dict get $tally cases]
    }
    dict create failures $failures cases $cases
}

# cell and latch counts from yosys's stat
proc logic::cells {text} {
    if {![regexp -line {^\s*(\d+)\s+cells\s*$} $text -> cells]} {
        error "the synthesis statistics hold no cell count"
    }
    set latches 0
    foreach {line count} [regexp -all -inline -line {^\s*(\d+)\s+\$_?[dD][lL][aA][tT][cC][hH]\S*\s*$} $text] {
        incr latches $count
    }
    dict create cells $cells latches $latches
}

if {[info script] ne $::argv0} {
    return
}

proc logic::run {log args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        set channel [open $log w]
        puts $channel $output
        close $channel
        error "[lindex $args 0] failed, see $log"
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return $output
}

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join $::env(SIGNOFF_DIR) logic]
    } else {
        set dir [file join $root run logic]
    }
    file delete -force $dir
    file mkdir $dir
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set benches [file join $root benches]

    # synthesis, as the flow reads it
    run [file join $dir yosys.log] yosys -q -p \
        "read_slang $sources; synth -top dll_ctrl; tee -q -o [file join $dir stat.txt] stat"
    set channel [open [file join $dir stat.txt]]
    set synthesis [cells [read $channel]]
    close $channel
    puts "synthesis: [dict get $synthesis cells] cells, [dict get $synthesis latches] latches"
    set tallies [list [dict create failures [expr {[dict get $synthesis latches] > 0}] cases 0]]

    # Icarus benches
    foreach bench {logic_reset logic_port} {
        set image [file join $dir $bench.vvp]
        run [file join $dir $bench.build.log] iverilog -g2012 -o $image {*}$sources \
            [file join $benches $bench.sv]
        set output [run [file join $dir $bench.log] vvp -n $image]
        lappend tallies [tally $bench $output]
    }

    # Verilator bench around the model
    set build [file join $dir verilator]
    run [file join $dir logic_loop.build.log] verilator --cc --exe --build --build-jobs 1 -Wno-fatal \
        -Mdir $build --top-module dll_ctrl -o logic_loop {*}$sources [file join $benches logic_loop.cpp]
    set output [run [file join $dir logic_loop.log] [file join $build logic_loop]]
    lappend tallies [tally logic_loop $output]

    foreach name {logic_reset logic_port logic_loop} tally [lrange $tallies 1 end] {
        puts "$name: [dict get $tally failures] failures in [dict get $tally cases] cases"
    }
    set sum [total $tallies]
    puts "failures = [dict get $sum failures]"
    puts "cases = [dict get $sum cases]"
}

if {[catch {logic::main} message]} {
    puts stderr $message
    exit 1
}

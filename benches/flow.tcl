# dll_ctrl through the OpenROAD flow, then its figures
#   tclsh benches/flow.tcl      (builds in run/flow/, or $SIGNOFF_DIR/flow under signoff)

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
}

# finite decimal numbers only, so INF and NaN fail too
proc flow::number {what value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# detailed-route violations, cross-checked against the route metrics where given
proc flow::violations {report {metrics {}}} {
    set count [regexp -all -line {^\s*violation type:} $report]
    if {$count == 0 && [string trim $report] ne ""} {
        error "the route DRC report holds text but no violation"
    }
    if {$metrics ne ""} {
        set logged [metric $metrics detailedroute__route__drc_errors]
        if {$logged != $count} {
            error "the route DRC report lists $count violations, its metrics $logged"
        }
    }
    return $count
}

# one value from a flow metrics file, which must appear exactly once
proc flow::metric {text key} {
    set found [regexp -all -inline "\"[string map {: \\:} $key]\"\\s*:\\s*(\[^,\}\\s\]+)" $text]
    if {[llength $found] == 0} {
        error "metric $key not found"
    }
    if {[llength $found] > 2} {
        error "metric $key found more than once"
    }
    number "metric $key" [string trim [lindex $found 1] \"]
}

# total power of one corner, in W, from report_power in the final report
proc flow::power {report corner} {
    set found {}
    set inside 0
    foreach line [split $report \n] {
        if {[regexp {^Corner: (\S+)} $line -> name]} {
            set inside [expr {$name eq $corner}]
        } elseif {$inside && [regexp {^Total\s} $line]} {
            lappend found [lindex $line 4]
            set inside 0
        }
    }
    if {[llength $found] == 0} {
        error "the final report holds no power for corner $corner"
    }
    if {[llength $found] > 1} {
        error "the final report holds the power of corner $corner more than once"
    }
    number "power of corner $corner" [lindex $found 0]
}

# one "name = value" line printed by a timing session
proc flow::figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "the timing log holds [expr {[llength $found] / 2}] lines for $name, not one"
    }
    number $name [lindex $found 1]
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set result {}
    foreach value $values {
        number "a slack" $value
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

proc flow::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::run {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status != 0} {
        error "[lindex $args 0] failed ($message), see $log"
    }
}

# One session a corner, with its own Liberty alone, on the final database and
# the flow's extracted parasitics.
proc flow::timing {dir corner library results} {
    set script [file join $dir sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $library]" \
        "read_sdc [file join $dir design constraint.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "report_checks -path_delay max -format full_clock_expanded -digits 3" \
        "report_checks -path_delay min -format full_clock_expanded -digits 3" \
        "puts \"setup_slack_ns = \[format %.4f \[worst_slack -max\]\]\"" \
        "puts \"hold_slack_ns = \[format %.4f \[worst_slack -min\]\]\""] \n]
    close $channel
    set log [file join $dir sta_$corner.log]
    run $log openroad -no_init -no_splash -threads 1 -exit $script
    set text [slurp $log]
    if {[regexp -line {^\[ERROR} $text]} {
        error "the $corner timing session reported an error, see $log"
    }
    set slack [dict create setup [figure $text setup_slack_ns] hold [figure $text hold_slack_ns]]
    dict for {check value} $slack {
        if {abs($value) > 1e6} {
            error "the $corner timing session found no constrained $check path"
        }
    }
    return $slack
}

proc flow::main {} {
    variable root
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set dir [file join $root run flow]
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set to the flow scripts"
    }
    file delete -force $dir
    file mkdir [file join $dir design rtl]
    file copy [file join $root flow config.mk] [file join $root flow constraint.sdc] [file join $dir design]
    file copy {*}[glob -directory [file join $root rtl] *.sv] [file join $dir design rtl]

    # flow
    set work [file join $dir work]
    set start [clock seconds]
    run [file join $dir flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $dir design config.mk] WORK_HOME=$work NUM_CORES=2
    set minutes [expr {([clock seconds] - $start) / 60.0}]
    set stage [file join ihp-sg13g2 dll_ctrl base]
    set results [file join $work results $stage]
    set logs [file join $work logs $stage]

    # figures
    set violations [violations [slurp [file join $work reports $stage 5_route_drc.rpt]] \
        [slurp [file join $logs 5_2_route.json]]]
    set final [slurp [file join $logs 6_report.json]]
    set area [metric $final finish__design__instance__area__stdcell]
    set cells [metric $final finish__design__instance__count__stdcell]
    set finish [slurp [file join $work reports $stage 6_finish.rpt]]
    set power {}
    set setup {}
    set hold {}
    foreach {corner library} $corners {
        lappend power [power $finish $corner]
        set slack [timing $dir $corner $library $results]
        puts "$corner: setup slack [dict get $slack setup] ns, hold slack [dict get $slack hold] ns"
        lappend setup [dict get $slack setup]
        lappend hold [dict get $slack hold]
    }

    puts "route_violations = $violations"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "area_um2 = [format %.1f $area]"
    puts "cells = [expr {int($cells)}]"
    foreach {corner library} $corners value $power {
        puts "power_${corner}_mw = [format %.2f [expr {$value * 1e3}]]"
    }
    puts "flow_minutes = [format %.1f $minutes]"
}

if {[info script] ne $::argv0} {
    return
}

if {[catch {flow::main} message]} {
    puts stderr $message
    exit 1
}

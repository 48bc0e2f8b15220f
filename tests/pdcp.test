package require tcltest
namespace import ::tcltest::*
set benches [file join [file dirname [file normalize [info script]]] .. benches]
source [file join $benches pdcp.tcl]

proc with_env {settings body} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name {}
        }
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $body} result]
    foreach {name value} $saved {
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    return -code $status $result
}

test window-tt {typical window from VBP0 to the top} -body {
    pdcp::window tt
} -result {0.350 0.80}

test window-order {slow window ends lowest, fast highest} -body {
    set tops {}
    foreach process {ss tt ff} {
        lappend tops [lindex [pdcp::window $process] 1]
    }
    expr {[lindex $tops 0] < [lindex $tops 1] && [lindex $tops 1] < [lindex $tops 2]}
} -result 1

test window-unknown {a process with no window fails} -body {
    pdcp::window nokit
} -returnCodes error -match glob -result {no VBP window*}

test window-empty {a window whose top is below its floor fails} -setup {
    set saved $pdcp::window
    set pdcp::window {tt {0.80 0.35}}
} -body {
    pdcp::window tt
} -cleanup {
    set pdcp::window $saved
} -returnCodes error -match glob -result {*empty}

test process-signoff {sign-off's process wins over the hand-run corner} -body {
    with_env {SIGNOFF_PROCESS ff SIGNOFF_CORNER {} CORNER ss} {pdcp::process}
} -result ff

test process-crossing {a range crossing takes its own process} -body {
    list [with_env {SIGNOFF_PROCESS {} SIGNOFF_CORNER {} CORNER ss_cold} {pdcp::process}] \
        [with_env {SIGNOFF_PROCESS {} SIGNOFF_CORNER {} CORNER ff_hot} {pdcp::process}]
} -result {ss ff}

test process-unknown {an unknown corner fails} -body {
    with_env {SIGNOFF_PROCESS {} SIGNOFF_CORNER {} CORNER nokit} {pdcp::process}
} -returnCodes error -match glob -result {unknown corner*}

cleanupTests

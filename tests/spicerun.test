package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spicerun.tcl]

test values-name-case {names are read in lower case} -body {
    spicerun::values "Step_Max_ps = 6.1\n"
} -result {step_max_ps 6.1}

test values-later-run {logs read as one, a later value replaces an earlier one} -body {
    spicerun::values [join [list "vbp0_v = 0.49\nduty_loop1_pct = 51.1" "vbp0_v = 0.48\nduty_loop2_pct = 49.8"] \n]
} -result {vbp0_v 0.48 duty_loop1_pct 51.1 duty_loop2_pct 49.8}

test values-none {a log without figures gives none} -body {
    spicerun::values "no DOUT edge for loop 2\nduty_loop2_pct = \n"
} -result {}

# a stand-in ngspice that sleeps for the seconds its deck names and then logs them
set fake [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spicerun-test-[pid]]
file mkdir [file join $fake bin]
set script [file join $fake bin ngspice]
set f [open $script w]
puts $f "#!/bin/sh\nseconds=\$(cat \"\$2\")\nsleep \$seconds || exit 1\necho \"slept = \$seconds\""
close $f
file attributes $script -permissions 0755
set env(PATH) "[file join $fake bin]:$env(PATH)"

proc sleep_job {name seconds} {
    set dir [file join $::fake $name]
    file mkdir $dir
    list $dir $name $seconds {}
}

proc follow_short {deckname log} {
    lappend ::followed [list $deckname [expr {[clock milliseconds] - $::start}]]
    if {$deckname eq "short"} {
        return [list [sleep_job added 1]]
    }
    return {}
}

test parallel-follow-early {a short run is followed up while a long one still runs} -body {
    set followed {}
    set start [clock milliseconds]
    set logs [spicerun::parallel [list [sleep_job short 1] [sleep_job long 3]] 2 follow_short]
    set elapsed [expr {[clock milliseconds] - $start}]
    set short [lindex [lsearch -inline -index 0 $followed short] 1]
    list [lmap log $logs {dict get [spicerun::values $log] slept}] [expr {$short < 2500}] [expr {$elapsed < 3900}]
} -result {{1 3 1} 1 1}

test parallel-failure {a run that fails makes the whole call fail} -body {
    spicerun::parallel [list [sleep_job good 0] [sleep_job bad x]] 2
} -returnCodes error -match glob -result {ngspice failed on bad *}

# a stand-in ngspice that spins until its CPU limit stops it
set spinner [file join $fake spin]
file mkdir [file join $spinner bin]
set f [open [file join $spinner bin ngspice] w]
puts $f "#!/bin/sh\nwhile :; do :; done"
close $f
file attributes [file join $spinner bin ngspice] -permissions 0755

test cpu-limit {a run that never ends fails once it has used its CPU seconds, in run and parallel} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $spinner bin]:$env(PATH)"
    set spicerun::cpu_limit 1
    set start [clock milliseconds]
    set serial [catch {spicerun::run $spinner stuck ""} message]
    set parallel [catch {spicerun::parallel [list [list $spinner stuck2 "" {}]] 1} message2]
    set elapsed [expr {[clock milliseconds] - $start}]
    set spicerun::cpu_limit {}
    set env(PATH) $saved
    list $serial [string match "ngspice failed on stuck *" $message] \
        $parallel [string match "ngspice reached the CPU limit of 1 s on stuck2 *" $message2] [expr {$elapsed < 6000}]
} -result {1 1 1 1 1}

test cpu-limit-short {a run within its CPU seconds passes} -body {
    set spicerun::cpu_limit 5
    set logs [spicerun::parallel [list [sleep_job quick 0]] 1]
    set spicerun::cpu_limit {}
    dict get [spicerun::values [lindex $logs 0]] slept
} -result 0

test cpu-limit-garbled {a limit that is not a number of seconds fails} -body {
    set spicerun::cpu_limit 5min
    set status [catch {spicerun::command /tmp deck} message]
    set spicerun::cpu_limit {}
    list $status $message
} -result {1 {the CPU limit must be a positive number of seconds, not '5min'}}

# a stand-in ngspice that spins while its deck says spin, and otherwise logs the deck
set spinonce [file join $fake spinonce]
file mkdir [file join $spinonce bin]
set f [open [file join $spinonce bin ngspice] w]
puts $f "#!/bin/sh\nif grep -q spin \"\$2\"; then while :; do :; done; fi\necho \"deck = \$(cat \"\$2\")\""
close $f
file attributes [file join $spinonce bin ngspice] -permissions 0755

proc unspin {deckname text attempt} {
    if {$attempt > 1} {
        return ""
    }
    string map {spin 7} $text
}
proc spin_again {deckname text attempt} {
    if {$attempt > 2} {
        return ""
    }
    return "spin $attempt $text"
}
# the second attempt runs, from the first text
proc second_runs {deckname text attempt} {
    if {$attempt == 1} {
        return "spin $text"
    }
    if {$attempt == 2} {
        return [string map [list spin $attempt] $text]
    }
    return ""
}

test cpu-limit-retry {a deck that reaches the CPU limit runs once more with the text retry gives, and is listed} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $spinonce bin]:$env(PATH)"
    set spicerun::cpu_limit 1
    file mkdir [file join $spinonce a] [file join $spinonce b]
    set logs [spicerun::parallel [list [list [file join $spinonce a] stuck spin {}] \
        [list [file join $spinonce b] fine 3 {}]] 2 {} unspin]
    set spicerun::cpu_limit {}
    set env(PATH) $saved
    list [lmap log $logs {dict get [spicerun::values $log] deck}] \
        [string equal $spicerun::retried [list [file join $spinonce a stuck.sp]]]
} -result {{7 3} 1}

test cpu-limit-retry-same-name {decks of one name in two folders are each run again} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $spinonce bin]:$env(PATH)"
    set spicerun::cpu_limit 1
    file mkdir [file join $spinonce e] [file join $spinonce f]
    set logs [spicerun::parallel [list [list [file join $spinonce e] loop spin {}] \
        [list [file join $spinonce f] loop "spin spin" {}]] 2 {} unspin]
    set spicerun::cpu_limit {}
    set env(PATH) $saved
    list [lmap log $logs {dict get [spicerun::values $log] deck}] [llength $spicerun::retried]
} -result {{7 7} 2}

test cpu-limit-retry-twice {a deck whose every run reaches the CPU limit fails the call once retry has no other} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $spinonce bin]:$env(PATH)"
    set spicerun::cpu_limit 1
    file mkdir [file join $spinonce c]
    set status [catch {spicerun::parallel [list [list [file join $spinonce c] stuck spin {}]] 1 {} spin_again} message]
    set spicerun::cpu_limit {}
    set env(PATH) $saved
    list $status [string match "ngspice reached the CPU limit of 1 s on stuck *, and again on each of its 2 other runs" $message] \
        [llength $spicerun::retried]
} -result {1 1 2}

test cpu-limit-retry-ladder {a later attempt starts from the first text, not the last} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $spinonce bin]:$env(PATH)"
    set spicerun::cpu_limit 1
    file mkdir [file join $spinonce g]
    set logs [spicerun::parallel [list [list [file join $spinonce g] stuck "spin 5" {}]] 1 {} second_runs]
    set spicerun::cpu_limit {}
    set env(PATH) $saved
    list [dict get [spicerun::values [lindex $logs 0]] deck] [llength $spicerun::retried]
} -result {2 2}

# a stand-in ngspice that stops as ngspice does on a time step too small while its deck says tiny
set tiny [file join $fake tiny]
file mkdir [file join $tiny bin]
set f [open [file join $tiny bin ngspice] w]
puts $f "#!/bin/sh\nif grep -q tiny \"\$2\"; then echo 'doAnalyses: TRAN:  Timestep too small; time = 4.41324e-06, timestep = 2.34521e-23: trouble with node \"vdd#branch\"' >&2; exit 1; fi\necho \"deck = \$(cat \"\$2\")\""
close $f
file attributes [file join $tiny bin ngspice] -permissions 0755
proc untiny {deckname text attempt} {
    if {$attempt > 1} {
        return ""
    }
    string map {tiny 9} $text
}

test timestep-retry {a deck that stops on a time step too small runs once more with the text retry gives} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $tiny bin]:$env(PATH)"
    file mkdir [file join $tiny a] [file join $tiny b]
    set logs [spicerun::parallel [list [list [file join $tiny a] small tiny {}] \
        [list [file join $tiny b] fine 4 {}]] 2 {} untiny]
    set env(PATH) $saved
    list [lmap log $logs {dict get [spicerun::values $log] deck}] \
        [string equal $spicerun::retried [list [file join $tiny a small.sp]]]
} -result {{9 4} 1}

test timestep-no-retry {without retry a time step too small fails the call and names the cause} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $tiny bin]:$env(PATH)"
    file mkdir [file join $tiny c]
    set status [catch {spicerun::parallel [list [list [file join $tiny c] small tiny {}]] 1} message]
    set env(PATH) $saved
    list $status [string match "ngspice stopped on a time step too small on small *" $message] $spicerun::retried
} -result {1 1 {}}

test timestep-retry-exhausted {a deck that stops so on every run fails once retry has no other} -body {
    set saved $env(PATH)
    set env(PATH) "[file join $tiny bin]:$env(PATH)"
    file mkdir [file join $tiny d]
    set status [catch {spicerun::parallel [list [list [file join $tiny d] small tiny {}]] 1 {} \
        {apply {{deckname text attempt} {expr {$attempt > 1 ? "" : "tiny again"}}}}} message]
    set env(PATH) $saved
    list $status [string match "ngspice stopped on a time step too small on small *, and again on each of its 1 other runs" $message]
} -result {1 1}

test cpu-limit-other-failure {a run that fails for another reason is not run again} -body {
    file mkdir [file join $fake d]
    set spicerun::cpu_limit 5
    set status [catch {spicerun::parallel [list [list [file join $fake d] bad x {}]] 1 {} unspin} message]
    set spicerun::cpu_limit {}
    list $status [string match "ngspice failed on bad *" $message] $spicerun::retried
} -result {1 1 {}}

test cpu-limit-no-limit {without a CPU limit no exit counts as the limit's} -body {
    spicerun::stalled {CHILDSTATUS 123 152}
} -result 0

file delete -force $fake

# a stand-in ngspice that prints a figure on stdout and what its deck says on stderr
set noisy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spicerun-noisy-[pid]]
file mkdir [file join $noisy bin]
set f [open [file join $noisy bin ngspice] w]
puts $f "#!/bin/sh\nprintf 'figure_ps = '\ncat \"\$2\" >&2\necho 1.5"
close $f
file attributes [file join $noisy bin ngspice] -permissions 0755
set plain_path $env(PATH)
set env(PATH) "[file join $noisy bin]:$env(PATH)"

test run-note-apart {a note on stderr does not split a printed figure} -body {
    spicerun::values [spicerun::run $noisy quiet "Note: Starting dynamic gmin stepping\n"]
} -result {figure_ps 1.5}

test run-error-on-stderr {an error that ngspice writes to stderr fails the run} -body {
    spicerun::run $noisy faulty "Error: no such vector v(lclk)\n"
} -returnCodes error -match glob -result {ngspice reported a fault in faulty*}

test parallel-error-on-stderr {the same holds for parallel runs} -body {
    spicerun::parallel [list [list $noisy faulty2 "Error: no such vector v(lclk)\n" {}]] 1
} -returnCodes error -match glob -result {ngspice reported a fault in faulty2*}

set env(PATH) $plain_path
file delete -force $noisy

test stop-condition {a run that its own stop condition ends passes, from run or tran} -body {
    list [spicerun::check_log deck "1 : condition met: stop  when v(finish) > 0.6\ndoAnalyses: pause requested\nrun simulation interrupted\n"] \
        [spicerun::check_log deck "1 : condition met: stop  when v(finish) > 0.6\ntran simulation interrupted\n"]
} -result {{} {}}

test stop-resumed {a run that stops again after a resume passes} -body {
    spicerun::check_log deck "1 : condition met: stop  when time > 9.5e-09\ndoAnalyses: pause requested\ntran simulation interrupted\n2 : condition met: stop  when time > 1.3e-08\ndoAnalyses: pause requested\nsimulation interrupted\n"
} -result {}

test stop-without-condition {an interruption with no condition met fails} -body {
    spicerun::check_log deck "doAnalyses: Too many iterations without convergence\nrun simulation interrupted\n"
} -returnCodes error -result {ngspice reported a fault in deck: run simulation interrupted}

test stop-other-error {a met condition does not excuse another fault} -body {
    spicerun::check_log deck "1 : condition met: stop  when v(finish) > 0.6\nrun simulation interrupted\nError: no such vector v(x)\n"
} -returnCodes error -result {ngspice reported a fault in deck: Error: no such vector v(x)}

cleanupTests

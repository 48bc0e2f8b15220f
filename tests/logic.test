package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]

set clean "case startup: passed\nchecks = 96\nfailures = 0\ncases = 14\n"
set failed "FAIL calibration_late: residual within one code\nchecks = 96\nfailures = 3\ncases = 14\n"

test tally-known {counts of a clean run} -body {
    logic::tally loop $clean
} -result {failures 0 cases 14}

test tally-failed {failures are read, not judged} -body {
    logic::tally loop $failed
} -result {failures 3 cases 14}

test tally-prefix {a longer name is not taken for a figure} -body {
    logic::tally loop "case_failures = 9\nfailures = 1\ncases = 2\n"
} -result {failures 1 cases 2}

test tally-missing {a run that stopped before its figures fails} -body {
    logic::tally loop "case startup: passed\nchecks = 4\n"
} -returnCodes error -result {loop printed no failures}

test tally-no-cases {a run without its case count fails} -body {
    logic::tally loop "failures = 0\n"
} -returnCodes error -result {loop printed no cases}

test tally-garbled {a count that is not a number fails} -body {
    logic::tally loop "failures = 0x\ncases = 14\n"
} -returnCodes error -result {loop printed failures = '0x', not a count}

test tally-negative {a negative count fails} -body {
    logic::tally loop "failures = -1\ncases = 14\n"
} -returnCodes error -result {loop printed failures = '-1', not a count}

test tally-twice {two runs in one log fail} -body {
    logic::tally loop "$clean$clean"
} -returnCodes error -result {loop printed failures more than once}

test tally-empty {a bench that ran no case fails} -body {
    logic::tally loop "failures = 0\ncases = 0\n"
} -returnCodes error -result {loop ran no case}

test total-known {sums over the benches} -body {
    logic::total [list {failures 0 cases 2} {failures 3 cases 10} {failures 1 cases 14}]
} -result {failures 4 cases 26}

test total-order {the order of the benches does not matter} -body {
    logic::total [list {failures 1 cases 14} {failures 0 cases 2} {failures 3 cases 10}]
} -result {failures 4 cases 26}

test total-none {no bench results fails} -body {
    logic::total {}
} -returnCodes error -result {no bench results}

set stat {
=== dll_ctrl ===

      534 wires
       23 ports
      527 cells
       40   $_ANDNOT_
       98   $_DFFE_PN0P_
}

test cells-known {cell count and no latches} -body {
    logic::cells $stat
} -result {cells 527 latches 0}

test cells-latches {both kinds of latch are counted} -body {
    logic::cells "$stat        2   \$_DLATCH_P_\n        1   \$dlatch\n"
} -result {cells 527 latches 3}

test cells-garbled {statistics without a cell count fail} -body {
    logic::cells "=== dll_ctrl ===\n      534 wires\n"
} -returnCodes error -result {the synthesis statistics hold no cell count}

cleanupTests

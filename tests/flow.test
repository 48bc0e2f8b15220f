package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set drc [flow::slurp [file join $cases flow_route_drc.rpt]]
set report [flow::slurp [file join $cases flow_report.json]]
set finish [flow::slurp [file join $cases flow_finish.rpt]]

test violations-known {three violations in a known report} -body {
    flow::violations $drc
} -result 3

test violations-clean {an empty report is a clean route} -body {
    flow::violations ""
} -result 0

test violations-metrics {the count agrees with the route metrics} -body {
    flow::violations $drc "{\"detailedroute__route__drc_errors\": 3}"
} -result 3

test violations-disagree {a count that the metrics contradict fails} -body {
    flow::violations $drc "{\"detailedroute__route__drc_errors\": 6}"
} -returnCodes error -result {the route DRC report lists 3 violations, its metrics 6}

test violations-garbled {a report with text but no violation fails} -body {
    flow::violations "viol@tion tpye Short\n"
} -returnCodes error -result {the route DRC report holds text but no violation}

test violations-missing {a missing report fails} -body {
    flow::slurp [file join $cases flow_no_such.rpt]
} -returnCodes error -match glob -result {*flow_no_such.rpt is missing}

test metric-area {cell area without the fill} -body {
    flow::metric $report finish__design__instance__area__stdcell
} -result 14304.7

test metric-twice {a key given once a corner fails} -body {
    flow::metric $report finish__power__total
} -returnCodes error -result {metric finish__power__total found more than once}

test metric-missing {an absent metric fails} -body {
    flow::metric $report finish__timing__drv__max_slew
} -returnCodes error -result {metric finish__timing__drv__max_slew not found}

test metric-garbled {a metric that is not a number fails} -body {
    flow::metric "{\"finish__design__instance__count__stdcell\": \"N/A\"}" finish__design__instance__count__stdcell
} -returnCodes error -result {metric finish__design__instance__count__stdcell is 'N/A', not a number}

test power-corners {each corner its own total} -body {
    list [flow::power $finish slow] [flow::power $finish fast]
} -result {2.91e-03 4.45e-03}

test power-order {the corners read alike when listed in the other order} -body {
    set lines [split [string trimright $finish \n] \n]
    set swapped [join [concat [lrange $lines 0 2] [lrange $lines 15 end] [lrange $lines 3 14]] \n]
    list [flow::power $swapped slow] [flow::power $swapped fast]
} -result {2.91e-03 4.45e-03}

test power-missing-corner {a corner the report lacks fails} -body {
    flow::power $finish typical
} -returnCodes error -result {the final report holds no power for corner typical}

test power-garbled {a total that is not a number fails} -body {
    flow::power [string map {"2.91e-03 100.0%" "-nan 100.0%"} $finish] slow
} -returnCodes error -result {power of corner slow is '-nan', not a number}

test figure-known {slack printed by a timing session} -body {
    list [flow::figure "setup_slack_ns = 1.2345\nhold_slack_ns = -0.0210\n" setup_slack_ns] \
        [flow::figure "setup_slack_ns = 1.2345\nhold_slack_ns = -0.0210\n" hold_slack_ns]
} -result {1.2345 -0.0210}

test figure-missing {a session that stopped early fails} -body {
    flow::figure "setup_slack_ns = 1.2345\n" hold_slack_ns
} -returnCodes error -result {the timing log holds 0 lines for hold_slack_ns, not one}

test figure-garbled {a slack that is not a number fails} -body {
    flow::figure "setup_slack_ns = INF\n" setup_slack_ns
} -returnCodes error -result {setup_slack_ns is 'INF', not a number}

test worst-both-orders {the worst of two corners, in either order} -body {
    list [flow::worst {0.412 -0.037}] [flow::worst {-0.037 0.412}]
} -result {-0.037 -0.037}

test worst-garbled {a corner that gave no number fails} -body {
    flow::worst {0.412 {}}
} -returnCodes error -result {a slack is '', not a number}

test worst-empty {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no value to take the worst of}

cleanupTests

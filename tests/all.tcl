# run every test file and close with the totals
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $here *.test]] {
    set out [exec tclsh $path 2>@1]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total p s f]} {
        puts "[file tail $path]: no totals found"
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]

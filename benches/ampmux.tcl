# receiver to pad through the line, both amplifiers, mux and driver
#   tclsh benches/ampmux.tcl      (SPICE_JOBS sets the ngspice processes run at once, 4 by default)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spicerun.tcl]

# each loop's lock point search runs as a process of its own
set loops {1 2}
set dir [spicerun::prepare ampmux]
set deck [spicerun::slurp [file join $here ampmux.sp]]
set jobs {}
foreach loop $loops {
    lappend jobs [list [spicerun::subfolder $dir loop$loop] ampmux $deck [list LOOP $loop]]
}
if {[catch {spicerun::parallel $jobs} logs]} {
    puts stderr $logs
    exit 1
}
set values [spicerun::values [join $logs \n]]
foreach loop $loops {
    if {![dict exists $values duty_loop${loop}_pct]} {
        puts stderr "the loop $loop run printed no duty_loop${loop}_pct"
        exit 1
    }
}
dict for {key value} $values {
    puts "$key = $value"
}

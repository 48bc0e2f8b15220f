# run one plain bench deck at a corner and print its figures
#   tclsh scripts/bench.tcl benches/NAME.sp [tt|ss|ff]

source [file join [file dirname [info script]] spicerun.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/bench.tcl DECK ?CORNER?"
    exit 2
}
lassign $argv deck corner
if {$corner ne ""} {
    set env(CORNER) $corner
}
set name [file rootname [file tail $deck]]
set dir [spicerun::prepare $name]
if {[catch {spicerun::run $dir $name [spicerun::slurp $deck]} out]} {
    puts stderr $out
    exit 1
}
dict for {key value} [spicerun::values $out] {
    puts "$key = $value"
}

# ngspice run folders for the benches
#
# A run folder holds .spiceinit, header.spice (models, temperature, vdd),
# stdcells.spice (the kit's cells), cells.spice (the project's blocks) and
# the deck. Under signoff the header and netlist come from SIGNOFF_HEADER and
# SIGNOFF_NETLIST; by hand they are written here for the named corner.

namespace eval spicerun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # sign-off corners first, then the range crossings that are run by hand
    variable corners {
        tt {process tt vdd 1.2  temp 25  rc typ}
        ss {process ss vdd 1.14 temp 125 rc wcs}
        ff {process ff vdd 1.26 temp -40 rc bcs}
        ss_cold {process ss vdd 1.14 temp -40 rc wcs}
        ff_hot {process ff vdd 1.14 temp 125 rc bcs}
        ff_rcslow {process ff vdd 1.26 temp -40 rc wcs}
        ss_rcfast {process ss vdd 1.14 temp 125 rc bcs}
    }

    # CPU seconds that one ngspice run may take, or none when empty
    variable cpu_limit {}

    # folder and deck name of each job of a parallel call, and the decks it ran again
    variable decks {}
    variable retried {}
}

proc spicerun::pdk {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 kit under $::env(PDK_ROOT)"
    }
    return $kit
}

proc spicerun::corner {} {
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        return $::env(SIGNOFF_CORNER)
    }
    if {[info exists ::env(CORNER)] && $::env(CORNER) ne ""} {
        return $::env(CORNER)
    }
    return tt
}

proc spicerun::vdd {} {
    variable corners
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        return $::env(SIGNOFF_VDD)
    }
    set name [corner]
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name vdd]
}

proc spicerun::header_text {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    set models [file join [pdk] libs.tech ngspice models]
    dict with corners $name {}
    set process [dict get $corners $name process]
    set rc [dict get $corners $name rc]
    set lines [list "* $name"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$rc"
    lappend lines ".lib $models/cornerCAP.lib cap_$rc"
    lappend lines ".lib $models/cornerHBT.lib hbt_$rc"
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".temp [dict get $corners $name temp]"
    lappend lines ".param vdd=[dict get $corners $name vdd]"
    return [join $lines \n]\n
}

proc spicerun::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc spicerun::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc spicerun::project_cells {} {
    variable root
    set text ""
    foreach path [lsort [glob -nocomplain [file join $root spice *.sp]]] {
        if {[file tail $path] eq "dll_core.sp"} {
            continue
        }
        append text [slurp $path] \n
    }
    if {$text eq ""} {
        error "no blocks under spice/"
    }
    return $text
}

# make a run folder and return its path
proc spicerun::prepare {bench} {
    variable root
    set name [corner]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join $::env(SIGNOFF_DIR) $bench]
    } else {
        set dir [file join $root run $bench $name]
    }
    file mkdir $dir

    set kit [pdk]
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach lib {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi [file join $kit libs.tech ngspice osdi $lib.osdi]"
    }
    write [file join $dir .spiceinit] [join $init \n]\n

    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        write [file join $dir header.spice] [slurp $::env(SIGNOFF_HEADER)]
    } else {
        write [file join $dir header.spice] [header_text $name]
    }
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        write [file join $dir cells.spice] [slurp $::env(SIGNOFF_NETLIST)]
    } else {
        write [file join $dir cells.spice] [project_cells]
    }
    set std [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    write [file join $dir stdcells.spice] ".include $std\n"
    write [file join $dir core.spice] ".include [file join $root spice dll_core.sp]\n"
    return $dir
}

# run one deck in a run folder; the deck text may hold @NAME@ fields
proc spicerun::run {dir deckname text {fields {}}} {
    foreach {key value} $fields {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "deck $deckname leaves $field unset"
    }
    write [file join $dir $deckname.sp] $text
    set log [file join $dir $deckname.log]
    set status [catch {
        exec -ignorestderr sh -c [command $dir $deckname]
    } message]
    set out [slurp $log]
    if {$status} {
        error "ngspice failed on $deckname (see $log): $message"
    }
    check_log $deckname "$out\n[errors $dir $deckname]"
    return $out
}

# whether a run's exit, as Tcl's errorCode gives it, came from the CPU limit: the
# shell passes on ngspice's end by SIGXCPU (signal 24) as status 128 + 24
proc spicerun::stalled {code} {
    variable cpu_limit
    expr {$cpu_limit ne {} && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 152}
}

# the shell command of one run, with the CPU limit if one is set
proc spicerun::command {dir deckname} {
    variable cpu_limit
    set command "cd '$dir' && ngspice -b '$deckname.sp' > '$deckname.log' 2> '$deckname.err'"
    if {$cpu_limit ne {}} {
        if {![string is integer -strict $cpu_limit] || $cpu_limit < 1} {
            error "the CPU limit must be a positive number of seconds, not '$cpu_limit'"
        }
        # SIGXCPU at the soft limit marks the run as stopped by it, and the hard
        # limit ten seconds later ends a run that would not stop
        set command "ulimit -S -t $cpu_limit && ulimit -H -t [expr {$cpu_limit + 10}] && $command"
    }
    return $command
}

# ngspice's notes go to their own file, because written into the same log they
# could land inside a printed figure
proc spicerun::errors {dir deckname} {
    set path [file join $dir $deckname.err]
    if {![file readable $path]} {
        error "ngspice left no error log for $deckname in $dir"
    }
    slurp $path
}

# the error log, or nothing when ngspice left none (end_job reports that case on its own)
proc spicerun::errors_or_empty {dir deckname} {
    if {[catch {errors $dir $deckname} text]} {
        return ""
    }
    return $text
}

# a measure that finds no crossing is left to the deck; any use of it fails later
# A run that a deck's own stop condition ends, or resumes and stops again, reports itself
# interrupted, which passes only after ngspice has said the condition was met.
proc spicerun::check_log {deckname out} {
    set stopped [regexp -line {condition met: stop} $out]
    foreach line [split $out \n] {
        if {$stopped && [regexp -nocase {^\s*(((run|tran) )?simulation interrupted|doAnalyses: pause requested)\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error:?\s*measure} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|could not find|no such vector|simulation interrupted|timestep too small} $line]} {
            error "ngspice reported a fault in $deckname: $line"
        }
    }
}

# a run folder of its own under dir, with the same models, cells and settings
proc spicerun::subfolder {dir name} {
    set path [file join $dir $name]
    file mkdir $path
    foreach file {.spiceinit header.spice stdcells.spice cells.spice core.spice} {
        file copy -force [file join $dir $file] [file join $path $file]
    }
    return $path
}

proc spicerun::job_limit {} {
    if {[info exists ::env(SPICE_JOBS)] && $::env(SPICE_JOBS) ne ""} {
        set limit $::env(SPICE_JOBS)
        if {![string is integer -strict $limit] || $limit < 1} {
            error "SPICE_JOBS must be a positive integer, not '$limit'"
        }
        return $limit
    }
    return 4
}

# run decks as separate ngspice processes, at most limit at once. Each job is
# {dir deckname text fields ?first?} with a folder of its own, and a job marked
# first goes ahead of those waiting. After each deck has run, follow (if given)
# is called with its deck name and log and returns further jobs. Returns the
# logs in the order the jobs were given, or fails once the running processes
# have ended if any deck or follow-up failed.
#
# A deck that ngspice ends at the CPU limit, or stops on a time step too small, fails,
# unless retry is given: retry is
# then called with the deck's name, its first text and the number of the new
# attempt (1, 2, ...), and returns the text of another run in the same folder, which
# goes ahead of those waiting, or an empty text when it has no other to offer; the
# deck then fails. Each path run again is added to spicerun::retried once a run.
proc spicerun::parallel {jobs {limit {}} {follow {}} {retry {}}} {
    variable queue
    variable running
    variable outcome
    variable count
    variable decks
    variable retried
    set retried {}
    set decks {}
    set first {}
    if {$limit eq {}} {
        set limit [job_limit]
    }
    set queue {}
    set count 0
    set running 0
    set outcome {}
    foreach job $jobs {
        enqueue $job
    }
    set handled {}
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0 && [llength $failures] == 0} {
            set queue [lassign $queue next]
            start_job {*}$next
        }
        if {$running == 0} {
            break
        }
        vwait [namespace current]::running
        dict for {index result} $outcome {
            if {[dict exists $handled $index]} {
                continue
            }
            dict set handled $index 1
            lassign $result status text deckname
            lassign [dict get $decks $index] dir
            set path [file join $dir $deckname.sp]
            if {$status in {stalled timestep} && $retry ne {} && [llength $failures] == 0} {
                if {![dict exists $first $path]} {
                    dict set first $path [slurp $path]
                }
                set attempt [expr {[llength [lsearch -all -exact $retried $path]] + 1}]
                if {[catch {{*}$retry $deckname [dict get $first $path] $attempt} again]} {
                    lappend failures "$deckname: $again"
                    continue
                }
                if {$again eq ""} {
                    lappend failures "$text, and again on each of its [expr {$attempt - 1}] other runs"
                    continue
                }
                lappend retried $path
                write $path $again
                dict unset handled $index
                dict unset outcome $index
                set queue [linsert $queue 0 [list $index $dir $deckname]]
                continue
            }
            if {$status ne "ok"} {
                lappend failures $text
                continue
            }
            if {$follow eq {} || [llength $failures] > 0} {
                continue
            }
            if {[catch {{*}$follow $deckname $text} added]} {
                lappend failures "$deckname: $added"
                continue
            }
            foreach job $added {
                enqueue $job
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    set logs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend logs [lindex [dict get $outcome $index] 1]
    }
    return $logs
}

proc spicerun::enqueue {job} {
    variable queue
    variable count
    variable decks
    lassign $job dir deckname text fields first
    foreach {key value} $fields {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "deck $deckname leaves $field unset"
    }
    write [file join $dir $deckname.sp] $text
    dict set decks $count [list $dir $deckname]
    if {$first eq "first"} {
        set queue [linsert $queue 0 [list $count $dir $deckname]]
    } else {
        lappend queue [list $count $dir $deckname]
    }
    incr count
}

proc spicerun::start_job {index dir deckname} {
    variable running
    # the shell holds the pipe until ngspice has ended, so end of file marks the end of the run.
    # An exec here would hand the pipe to the redirection, and every job would seem done at once.
    set command "[command $dir $deckname]; exit \$?"
    set channel [open |[list sh -c $command] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::end_job $channel $index $dir $deckname]
    incr running
}

proc spicerun::end_job {channel index dir deckname} {
    variable running
    variable outcome
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [file join $dir $deckname.log]
    if {![file readable $log]} {
        dict set outcome $index [list failed "ngspice left no log for $deckname in $dir" $deckname]
    } elseif {$status && [stalled $::errorCode]} {
        variable cpu_limit
        dict set outcome $index [list stalled \
            "ngspice reached the CPU limit of $cpu_limit s on $deckname (see $log)" $deckname]
    } elseif {$status && [regexp -nocase {timestep too small} [errors_or_empty $dir $deckname]]} {
        dict set outcome $index [list timestep \
            "ngspice stopped on a time step too small on $deckname (see $log)" $deckname]
    } elseif {$status} {
        dict set outcome $index [list failed "ngspice failed on $deckname (see $log): $message" $deckname]
    } elseif {[catch {check_log $deckname "[slurp $log]\n[errors $dir $deckname]"} message]} {
        dict set outcome $index [list failed "$message (see $log)" $deckname]
    } else {
        dict set outcome $index [list ok [slurp $log] $deckname]
    }
    incr running -1
}

# read "name = value" lines that a deck printed
proc spicerun::values {out} {
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set result [string tolower $key] $value
        }
    }
    return $result
}

# reduces Magic's flat extraction of a cell to one instance for each set of parallel fingers
#
# usage: tclsh scripts/extraction.tcl MAGIC.spice OUT.spice

namespace eval extraction {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable resistor_models {rppd rsil rhigh}
    variable cap_models {cap_cmim}
    variable junctions {as ad ps pd}
    # a body's pairing must take at least this many times the coupling of the next best pairing
    variable pairing_margin 2.0
}

proc extraction::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt]?)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

proc extraction::shown {value unit} {
    set scale [dict get {u 1e-6 p 1e-12} $unit]
    return "[format %.10g [expr {$value / $scale}]]$unit"
}

# joined lines of a netlist, each with its line number
proc extraction::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc extraction::parameters {words where} {
    set result {}
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "$where: unparsed parameter '$word'"
        }
        dict set result [string tolower $name] $value
    }
    return $result
}

# the netlist as a dict: name, ports, mos, resistors, capacitors (MIM), caps (wiring), floats
proc extraction::parse {path} {
    variable mos_models
    variable resistor_models
    variable cap_models
    set netlist [dict create name {} ports {} mos {} resistors {} capacitors {} caps {} floats {}]
    set state before
    foreach entry [read_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before" || [llength $words] < 2} {
                error "$where: unexpected .subckt"
            }
            dict set netlist name [lindex $words 1]
            dict set netlist ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends outside a .subckt"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "$where: line outside the .subckt: $line"
        }
        switch -regexp -- $first {
            {^rfloat} {
                if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                    error "$where: unparsed line: $line"
                }
                number [lindex $words 3]
                dict lappend netlist floats [lindex $words 1]
            }
            {^c} {
                if {[llength $words] != 4} {
                    error "$where: unparsed line: $line"
                }
                dict lappend netlist caps [list [lindex $words 1] [lindex $words 2] [number [lindex $words 3]]]
            }
            {^x} {
                set index [lsearch -regexp $words {=}]
                if {$index < 0} {
                    set index [llength $words]
                }
                set model [lindex $words $index-1]
                set nets [lrange $words 1 $index-2]
                set values [parameters [lrange $words $index end] $where]
                set device [list name [lindex $words 0] model $model nets $nets values $values where $where]
                if {$model in $mos_models} {
                    if {[llength $nets] != 4} {
                        error "$where: a MOS device needs four nets: $line"
                    }
                    dict lappend netlist mos $device
                } elseif {$model in $resistor_models} {
                    if {[llength $nets] != 3} {
                        error "$where: a resistor needs three nets: $line"
                    }
                    dict lappend netlist resistors $device
                } elseif {$model in $cap_models} {
                    if {[llength $nets] != 2} {
                        error "$where: a capacitor needs two nets: $line"
                    }
                    dict lappend netlist capacitors $device
                } else {
                    error "$where: unknown device $model"
                }
            }
            default {
                error "$where: unparsed line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "$path: no complete .subckt"
    }
    return $netlist
}

# parallel fingers merged, inert dummies dropped. Fingers of one size become one instance with m
# set to their count. Summing them into w and ng instead would lose gate capacitance, because the
# kit's model gives a device of ng fingers 1/ng of the outer fringe capacitance of ng single devices.
proc extraction::merge {devices} {
    variable junctions
    set groups {}
    set order {}
    foreach device $devices {
        lassign [dict get $device nets] drain gate source bulk
        set values [dict get $device values]
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        foreach name {w l} {
            if {![dict exists $values $name]} {
                error "[dict get $device where]: no $name"
            }
        }
        set fingers [expr {[dict exists $values ng] ? [number [dict get $values ng]] : 1}]
        set key [list [dict get $device model] [number [dict get $values w]] [number [dict get $values l]] $fingers \
            $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $device
    }

    set merged {}
    foreach key $order {
        set parallel [dict get $groups $key]
        set first [lindex $parallel 0]
        lassign [dict get $first nets] drain gate source bulk
        set count 0
        foreach name $junctions {
            set sum($name) 0.0
        }
        set others {}
        foreach device $parallel {
            set values [dict get $device values]
            set multiple [expr {[dict exists $values m] ? int([number [dict get $values m]]) : 1}]
            incr count $multiple
            set swapped [expr {[lindex [dict get $device nets] 0] ne $drain}]
            foreach {name other} {as ad ad as ps pd pd ps} {
                if {[dict exists $values $name]} {
                    set into [expr {$swapped ? $other : $name}]
                    set sum($into) [expr {$sum($into) + $multiple * [number [dict get $values $name]]}]
                }
            }
            set rest [dict remove $values w l ng m {*}$junctions]
            if {$device eq $first} {
                set others $rest
            }
            foreach name [lsort -unique [concat [dict keys $rest] [dict keys $others]]] {
                if {![dict exists $rest $name] || ![dict exists $others $name] || [dict get $rest $name] ne [dict get $others $name]} {
                    error "[dict get $device where]: $name differs between [dict get $first name] and [dict get $device name], which are parallel"
                }
            }
        }

        # the kit's model computes all four junctions from w when as is zero, even with ad given,
        # so a device whose junctions are all counted on its drain is written the other way round
        if {$sum(as) == 0.0 && $sum(ad) > 0.0} {
            lassign [list $source $drain] drain source
            lassign [list $sum(ad) $sum(as) $sum(pd) $sum(ps)] sum(as) sum(ad) sum(ps) sum(pd)
        }
        set values [dict filter [dict get $first values] key w l ng]
        foreach {name unit} {ad p pd u as p ps u} {
            lappend values $name [shown [expr {$sum($name) / $count}] $unit]
        }
        set values [dict merge $values $others]
        if {$count > 1} {
            lappend values m $count
        }
        lappend merged [list name [dict get $first name] model [dict get $first model] \
            nets [list $drain $gate $source $bulk] values $values fingers [llength $parallel]]
    }
    return $merged
}

# every injective pairing of bodies to resistors, as lists of resistor indices
proc extraction::pairings {bodies resistors} {
    if {$bodies == 0} {
        return [list {}]
    }
    set result {}
    foreach rest [pairings [expr {$bodies - 1}] $resistors] {
        for {set index 0} {$index < $resistors} {incr index} {
            if {$index ni $rest} {
                lappend result [linsert $rest 0 $index]
            }
        }
    }
    return $result
}

# the resistor each floating body lies on, as a dict body -> resistor device
proc extraction::bodies {netlist} {
    variable pairing_margin
    set touched [dict get $netlist ports]
    foreach group {mos resistors capacitors} {
        foreach device [dict get $netlist $group] {
            lappend touched {*}[dict get $device nets]
        }
    }
    set touched [lsort -unique $touched]

    set coupled {}
    foreach cap [dict get $netlist caps] {
        lassign $cap a b value
        dict set coupled $a $b [expr {[dict exists $coupled $a $b] ? [dict get $coupled $a $b] + $value : $value}]
        dict set coupled $b $a [dict get $coupled $a $b]
    }
    set floating {}
    foreach net [concat [dict keys $coupled] [dict get $netlist floats]] {
        if {$net ne "0" && $net ni $touched && $net ni $floating} {
            lappend floating $net
        }
    }
    foreach net [dict get $netlist floats] {
        if {$net ni $floating} {
            error "Rfloat on $net, which is not floating"
        }
    }
    if {$floating eq ""} {
        return {}
    }

    set resistors [dict get $netlist resistors]
    foreach net $floating {
        if {$net ni [dict get $netlist floats]} {
            error "floating net $net has no Rfloat"
        }
        if {![dict exists $coupled $net]} {
            error "floating net $net has no capacitance"
        }
        # a resistor body lies on the field oxide, so its largest capacitance is to the substrate net of a resistor
        set largest [lindex [lsort -real -decreasing -stride 2 -index 1 [dict get $coupled $net]] 0]
        set substrates [lmap device $resistors {lindex [dict get $device nets] 2}]
        if {$largest ni $substrates} {
            error "floating net $net is no resistor body: its largest capacitance is to $largest"
        }
    }
    if {[llength $floating] > [llength $resistors]} {
        error "floating nets [join $floating {, }] outnumber the resistors"
    }

    # bodies and resistors are paired one to one by the bodies' capacitance to the resistor terminals
    set count 1
    for {set index 0} {$index < [llength $floating]} {incr index} {
        set count [expr {$count * ([llength $resistors] - $index)}]
    }
    if {$count > 40320} {
        error "[llength $floating] bodies on [llength $resistors] resistors are too many pairings to weigh"
    }
    set scores {}
    foreach pairing [pairings [llength $floating] [llength $resistors]] {
        set score 0.0
        foreach net $floating index $pairing {
            foreach terminal [lrange [dict get [lindex $resistors $index] nets] 0 1] {
                if {[dict exists $coupled $net $terminal]} {
                    set score [expr {$score + [dict get $coupled $net $terminal]}]
                }
            }
        }
        lappend scores [list $pairing $score]
    }
    set scores [lsort -real -decreasing -index 1 $scores]
    lassign [lindex $scores 0] best top
    if {[llength $scores] > 1} {
        set next [lindex $scores 1 1]
        if {$top <= 0.0 || $top < $pairing_margin * $next} {
            error "cannot tell which resistor each of [join $floating {, }] lies on: the best pairing couples [format %.3g $top] F to its terminals against [format %.3g $next] F for the next"
        }
    }
    set result {}
    foreach net $floating index $best {
        dict set result $net [lindex $resistors $index]
    }
    return $result
}

# the capacitors with each body's split onto its resistor's terminals, summed by net pair
proc extraction::capacitors {netlist bodies} {
    set sums {}
    set order {}
    set moved 0.0
    set added 0.0
    foreach cap [dict get $netlist caps] {
        lassign $cap a b value
        set ends {}
        foreach net [list $a $b] {
            if {[dict exists $bodies $net]} {
                set nets [dict get [dict get $bodies $net] nets]
                lappend ends [list [list [lindex $nets 0] 0.5] [list [lindex $nets 1] 0.5]]
            } else {
                lappend ends [list [list $net 1.0]]
            }
        }
        set shares {}
        set lost 0.0
        foreach left [lindex $ends 0] {
            foreach right [lindex $ends 1] {
                set weight [expr {[lindex $left 1] * [lindex $right 1]}]
                if {[lindex $left 0] eq [lindex $right 0]} {
                    set lost [expr {$lost + $weight}]
                } else {
                    lappend shares [list [lindex $left 0] [lindex $right 0] $weight]
                }
            }
        }
        if {$shares eq ""} {
            error "capacitor between $a and $b lands on one net"
        }
        # a share that would land with both ends on one net is spread over the others, so none is lost
        set kept [expr {1.0 - $lost}]
        set landed 0.0
        foreach share $shares {
            lassign $share left right weight
            set pair [lsort [list $left $right]]
            set part [expr {$value * $weight / $kept}]
            if {![dict exists $sums $pair]} {
                lappend order $pair
                dict set sums $pair 0.0
            }
            dict set sums $pair [expr {[dict get $sums $pair] + $part}]
            set landed [expr {$landed + $part}]
        }
        if {[llength [lindex $ends 0]] > 1 || [llength [lindex $ends 1]] > 1} {
            set moved [expr {$moved + $value}]
            set added [expr {$added + $landed}]
        }
    }
    set result {}
    foreach pair $order {
        lappend result [list {*}$pair [dict get $sums $pair]]
    }
    return [list $result $moved $added]
}

# reads Magic's netlist at source, writes the reduced one at target and returns its figures
proc extraction::reduce {source target} {
    set netlist [parse $source]
    set merged [merge [dict get $netlist mos]]
    set bodies [bodies $netlist]
    lassign [capacitors $netlist $bodies] caps moved added

    set total 0.0
    foreach cap [dict get $netlist caps] {
        set total [expr {$total + [lindex $cap 2]}]
    }
    set lines [list "* [dict get $netlist name], reduced from Magic's extraction by scripts/extraction.tcl; generated, do not edit"]
    lappend lines ".subckt [dict get $netlist name] [join [dict get $netlist ports]]"
    foreach device $merged {
        set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
        dict for {name value} [dict get $device values] {
            lappend words $name=$value
        }
        lappend lines [join $words]
    }
    foreach device [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
        dict for {name value} [dict get $device values] {
            lappend words $name=$value
        }
        lappend lines [join $words]
    }
    set written 0.0
    set index 0
    foreach cap $caps {
        lassign $cap a b value
        set text [format %.6e $value]
        set written [expr {$written + $text}]
        lappend lines "Cw$index $a $b $text"
        incr index
    }
    lappend lines ".ends [dict get $netlist name]"

    # rounding to seven digits may lose a part in a million of each capacitor, never more
    if {abs($moved - $added) > 1e-9 * $total} {
        error "moved [format %.6g $moved] F of body capacitance but added [format %.6g $added] F"
    }
    if {$written < ($total - $moved + $added) * (1.0 - 1e-6)} {
        error "the reduced netlist holds [format %.6g $written] F against [format %.6g $total] F in Magic's"
    }

    file mkdir [file dirname $target]
    set f [open $target w]
    puts $f [join $lines \n]
    close $f
    set dummies [expr {[llength [dict get $netlist mos]] - [tcl::mathop::+ 0 {*}[lmap device $merged {dict get $device fingers}]]}]
    set passive [expr {[llength [dict get $netlist resistors]] + [llength [dict get $netlist capacitors]]}]
    return [dict create devices_in [expr {[llength [dict get $netlist mos]] + $passive}] \
        devices_out [expr {[llength $merged] + $passive}] \
        dropped $dummies bodies [dict map {net device} $bodies {dict get $device name}] \
        cap_in $total cap_out $written moved $moved]
}

if {[info script] ne $::argv0} {
    return
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/extraction.tcl MAGIC.spice OUT.spice"
    exit 2
}
if {[catch {extraction::reduce {*}$argv} figures]} {
    puts stderr "extraction: $figures"
    exit 1
}
puts "devices = [dict get $figures devices_in] in, [dict get $figures devices_out] out, [dict get $figures dropped] dummies dropped"
dict for {net resistor} [dict get $figures bodies] {
    puts "body $net lies on $resistor"
}
puts "body_cap_fF = [format %.4f [expr {[dict get $figures moved] * 1e15}]]"
puts "cap_in_fF = [format %.4f [expr {[dict get $figures cap_in] * 1e15}]]"
puts "cap_out_fF = [format %.4f [expr {[dict get $figures cap_out] * 1e15}]]"

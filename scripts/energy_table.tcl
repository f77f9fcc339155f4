#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# energy_table.tcl    switched-node energy table of the worst read cycle
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/energy_table.tcl probes DECK EXTRACTED CYCLE OUTPUT
#        tclsh scripts/energy_table.tcl table RUN SEQUENCE COMMIT OUTPUT
#
# probes writes the ngspice include that names every node and device
# capacitance the energy bench records. table reads that bench's run folder
# and writes the table.

namespace eval energy {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Supply group of each meter net of the bench top, as the read bench
    # names them
    variable supply_nets {
        latch     xdut.vdd_latch
        decoder   xdut.vdd_dec
        control   xdut.vdd_ctl
        precharge xdut.vdd_pre
        reference xdut.vdd_ref
        switch    xdut.vdd_sw
        sense     xdut.vdd_sa
        write     xdut.vdd_wd
        array     xdut.vdd_array
    }
    variable groups {latch decoder control precharge reference switch sense write array}

    # Nets held by sources, and the bench supply that feeds the input buffers
    variable rails {0 vss vdd vb}
    variable bench_supply vb

    # Capacitance matrix of a BSIM4 device as ngspice gives it: intrinsic
    # c<row><column> (d g s b), overlaps cgso cgdo cgbo and junctions capbd
    # capbs. Overlaps do not change with bias and are printed once.
    variable fixed_params {cgso cgdo cgbo}

    # Longest line and most words of a list in the include, below ngspice's
    # limits on a control line (32 kB) and on the words of a set (about 1000)
    variable line_limit 30000
    variable word_limit 900

    # Node physics that the netlist alone does not show
    # pattern                     physics    group
    variable node_rules {
        *.rbl_l                     precharge  {}
        *.rbl_r                     precharge  {}
        *.xref_cap_l                share      reference
        *.xref_cap_r                share      reference
        *_stack                     rvss       switch
        *.stack                     rvss       switch
        *.lsl                       rvss       switch
        *.lsr                       rvss       switch
    }
}

# ===========================================================================
# SPICE reading
# ===========================================================================

# SPICE number with an optional scale suffix and unit letters
proc energy::number {text} {
    set text [string tolower $text]
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    foreach {prefix factor} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} { set scale $factor ; break }
    }
    return [expr {$mantissa * $scale}]
}

# A value or brace expression, with .param names
proc energy::evaluate {text params} {
    set text [string trim [string tolower $text] "{}'\" "]
    if {![catch {number $text} value]} { return $value }
    set expression ""
    foreach token [regexp -all -inline {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*|[a-z_][a-z0-9_]*|\S} $text] {
        if {[regexp {^[0-9.]} $token]} {
            append expression [number $token]
        } elseif {[regexp {^[a-z_]} $token]} {
            if {![dict exists $params $token]} { error "unknown parameter '$token' in '$text'" }
            append expression ([evaluate [dict get $params $token] $params])
        } else {
            append expression $token
        }
    }
    return [expr $expression]
}

proc energy::read_text {path} {
    if {![file readable $path]} { error "$path: missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Logical lines: continuations joined, comments dropped
proc energy::logical_lines {text path} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s\$(\s.*)?$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation before any line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Reads a deck and the files it includes into the netlist dict:
# subckts (name -> ports, elements), top (elements) and params. A subckt
# already defined is kept, so cells read first stand in for the deck's own
# copies, as in a signoff run. Includes outside the project (the kit's
# models) are skipped.
proc energy::read_netlist {path {netlist {}} {text ""}} {
    variable root
    if {$netlist eq ""} { set netlist [dict create subckts {} top {} params {}] }
    if {$text eq ""} { set text [read_text $path] }
    set directory [file dirname [file normalize $path]]
    set current ""
    set in_control 0
    foreach line [logical_lines $text $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$in_control} {
            if {$keyword eq ".endc"} { set in_control 0 }
            continue
        }
        switch -- $keyword {
            .control { set in_control 1 ; continue }
            .include - .inc {
                set target [string trim [lindex $words 1] "\"'"]
                set target [string map [list \$ROOT $root] $target]
                if {[file pathtype $target] ne "absolute"} { set target [file join $directory $target] }
                set target [file normalize $target]
                if {[string first $root/ $target] != 0} continue
                if {$current ne ""} { error "$path: .include inside .subckt $current" }
                set netlist [read_netlist $target $netlist]
                continue
            }
            .subckt {
                set name [string tolower [lindex $words 1]]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports [string tolower $word]
                }
                if {[dict exists $netlist subckts $name]} {
                    set current "-skip-"
                } else {
                    set current $name
                    dict set netlist subckts $name [dict create ports $ports elements {}]
                }
                continue
            }
            .ends { set current "" ; continue }
            .param {
                if {$current ne ""} continue
                set text [string tolower [join [lrange $words 1 end] " "]]
                foreach {all name value} [regexp -all -inline {([a-z_][a-z0-9_]*)\s*=\s*(\{[^\}]*\}|\S+)} $text] {
                    dict set netlist params $name $value
                }
                continue
            }
        }
        if {[string index $keyword 0] eq "."} continue
        if {$current eq "-skip-"} continue
        set element [string tolower $words]
        if {$current eq ""} {
            dict lappend netlist top $element
        } else {
            set elements [dict get $netlist subckts $current elements]
            lappend elements $element
            dict set netlist subckts $current elements $elements
        }
    }
    if {$current ne "" && $current ne "-skip-"} { error "$path: .subckt $current has no .ends" }
    return $netlist
}

# One subckt out of a large library file, such as a kit cell
proc energy::read_library_cell {path cell netlist} {
    set text [read_text $path]
    set start [string first ".subckt $cell " $text]
    if {$start < 0} { error "$path: no .subckt $cell" }
    set stop [string first ".ends" $text $start]
    if {$stop < 0} { error "$path: .subckt $cell has no .ends" }
    return [read_netlist $path $netlist [string range $text $start [expr {$stop + 4}]]]
}

# ===========================================================================
# Flattening
# ===========================================================================

# The flat circuit: devices (ngspice name -> type, terminals, sizes),
# capacitors, low-ohm shorts (the supply meters) and source nodes
proc energy::flatten {netlist} {
    set flat [dict create devices {} capacitors {} shorts {} sources {}]
    expand $netlist [dict get $netlist top] "" {} flat
    return $flat
}

proc energy::map_node {node path portmap} {
    if {[dict exists $portmap $node]} { return [dict get $portmap $node] }
    if {$node eq "0" || $path eq ""} { return $node }
    return $path.$node
}

proc energy::expand {netlist elements path portmap flat_name} {
    upvar 1 $flat_name flat
    set params [dict get $netlist params]
    foreach element $elements {
        set name [lindex $element 0]
        set positional {}
        set options {}
        foreach word [lrange $element 1 end] {
            if {[regexp {^([a-z_][a-z0-9_]*)=(.*)$} $word -> key value]} {
                dict set options $key $value
            } else {
                lappend positional $word
            }
        }
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        switch -- [string index $name 0] {
            x {
                set cell [lindex $positional end]
                set nodes {}
                foreach node [lrange $positional 0 end-1] { lappend nodes [map_node $node $path $portmap] }
                if {[dict exists $netlist subckts $cell]} {
                    set ports [dict get $netlist subckts $cell ports]
                    if {[llength $ports] != [llength $nodes]} {
                        error "$full: $cell has [llength $ports] ports, [llength $nodes] given"
                    }
                    set inner {}
                    foreach port $ports node $nodes { dict set inner $port $node }
                    expand $netlist [dict get $netlist subckts $cell elements] $full $inner flat
                } elseif {[regexp {^sky130_fd_pr__([np])fet_} $cell -> type]} {
                    if {[llength $nodes] != 4} { error "$full: a transistor needs four nodes" }
                    set device [dict create type $type model $cell]
                    foreach terminal {d g s b} node $nodes { dict set device $terminal $node }
                    foreach key {w l ad as pd ps} {
                        set value 0.0
                        if {[dict exists $options $key]} { set value [evaluate [dict get $options $key] $params] }
                        dict set device $key $value
                    }
                    dict set flat devices m.$full.m$cell $device
                } else {
                    error "$full: no subckt $cell"
                }
            }
            c {
                lassign $positional node1 node2 value
                if {$value eq ""} { error "$full: capacitor without a value" }
                dict lappend flat capacitors [list [map_node $node1 $path $portmap] \
                    [map_node $node2 $path $portmap] [evaluate $value $params] $full]
            }
            r {
                lassign $positional node1 node2 value
                if {[evaluate $value $params] <= 1.0} {
                    dict lappend flat shorts [list [map_node $node1 $path $portmap] [map_node $node2 $path $portmap]]
                }
            }
            v {
                lassign $positional node1 node2
                dict lappend flat sources [list $full [map_node $node1 $path $portmap] [map_node $node2 $path $portmap]]
            }
        }
    }
}

# The energy bench as signoff composes it: the library cells, the extracted
# slice and the kit cell first, then the deck
proc energy::project_netlist {deck extracted} {
    variable root
    set netlist [dict create subckts {} top {} params {}]
    foreach path [lsort [glob -nocomplain -directory [file join $root cells] *.sp]] {
        set netlist [read_netlist $path $netlist]
    }
    set netlist [read_netlist $extracted $netlist]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set netlist [read_library_cell \
        [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        sky130_fd_sc_hd__buf_2 $netlist]
    return [read_netlist $deck $netlist]
}

# The netlist that a signoff run simulated, from its own folder
proc energy::run_netlist {run} {
    set deck [file join $run run.sp]
    if {![file readable $deck]} { error "$deck: missing" }
    return [read_netlist $deck]
}

# ===========================================================================
# Nodes and devices of the table
# ===========================================================================

# Nets that hold a fixed level: the sources' nets, the meter nets and
# everything shorted to them
proc energy::fixed_nets {flat} {
    variable rails
    variable supply_nets
    set fixed {}
    foreach net $rails { dict set fixed $net 1 }
    foreach {group net} $supply_nets { dict set fixed $net 1 }
    foreach short [dict get $flat shorts] {
        foreach net $short { dict set fixed $net 1 }
    }
    return $fixed
}

# Every net that a device or capacitor of the macro touches, less the fixed
# ones. The Q outputs and the input pins are nets of the top.
proc energy::table_nodes {flat} {
    set fixed [fixed_nets $flat]
    set nodes {}
    dict for {name device} [dict get $flat devices] {
        if {![string match m.xdut.* $name]} continue
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {![dict exists $fixed $net]} { dict set nodes $net 1 }
        }
    }
    foreach capacitor [dict get $flat capacitors] {
        if {![string match xdut.* [lindex $capacitor 3]]} continue
        foreach net [lrange $capacitor 0 1] {
            if {![dict exists $fixed $net]} { dict set nodes $net 1 }
        }
    }
    return [lsort [dict keys $nodes]]
}

# VDD nets of the groups, which take back the charge of their plates
proc energy::supply_rails {} {
    variable supply_nets
    set rails {}
    foreach {group net} $supply_nets { dict set rails $net $group }
    return $rails
}

# Matrix entries {row column} of a device that the table needs: rows on a
# table node or a group's VDD net, columns on a table node
proc energy::device_entries {device wanted} {
    set rails [supply_rails]
    set entries {}
    foreach row {g d s b} {
        set net [dict get $device $row]
        if {![dict exists $wanted $net] && ![dict exists $rails $net]} continue
        foreach column {g d s} {
            if {[dict exists $wanted [dict get $device $column]]} { lappend entries [list $row $column] }
        }
    }
    return $entries
}

# Parameters behind one entry, and the entry from their values
proc energy::entry_params {row column} {
    set params [list c$row$column]
    switch -- $row$column {
        gg { lappend params cgso cgdo cgbo }
        gd - dg { lappend params cgdo }
        gs - sg { lappend params cgso }
        bg { lappend params cgbo }
        dd { lappend params cgdo capbd }
        ss { lappend params cgso capbs }
        bd { lappend params capbd }
        bs { lappend params capbs }
    }
    return $params
}

proc energy::entry_value {row column values} {
    set value [dict get $values c$row$column]
    switch -- $row$column {
        gg { set value [expr {$value + [dict get $values cgso] + [dict get $values cgdo] + [dict get $values cgbo]}] }
        gd - dg { set value [expr {$value - [dict get $values cgdo]}] }
        gs - sg { set value [expr {$value - [dict get $values cgso]}] }
        bg { set value [expr {$value - [dict get $values cgbo]}] }
        dd { set value [expr {$value + [dict get $values cgdo] + [dict get $values capbd]}] }
        ss { set value [expr {$value + [dict get $values cgso] + [dict get $values capbs]}] }
        bd { set value [expr {$value - [dict get $values capbd]}] }
        bs { set value [expr {$value - [dict get $values capbs]}] }
    }
    return $value
}

# Probes of every device that touches a table node: {varying fixed}
proc energy::probe_list {flat nodes} {
    variable fixed_params
    set wanted {}
    foreach node $nodes { dict set wanted $node 1 }
    set varying {}
    set fixed {}
    dict for {name device} [dict get $flat devices] {
        set params {}
        foreach entry [device_entries $device $wanted] {
            foreach param [entry_params {*}$entry] {
                if {$param ni $params} { lappend params $param }
            }
        }
        foreach param $params {
            if {$param in $fixed_params} {
                lappend fixed "@$name\[$param\]"
            } else {
                lappend varying "@$name\[$param\]"
            }
        }
    }
    return [list $varying $fixed]
}

# Chunks of words, each under ngspice's limits for one control line
proc energy::chunks {items} {
    variable line_limit
    variable word_limit
    set result {}
    set chunk {}
    set length 0
    foreach item $items {
        if {[llength $chunk] && ($length + [string length $item] + 1 > $line_limit || [llength $chunk] == $word_limit)} {
            lappend result $chunk
            set chunk {}
            set length 0
        }
        lappend chunk $item
        incr length [expr {[string length $item] + 1}]
    }
    if {[llength $chunk]} { lappend result $chunk }
    return $result
}

# The energy bench prints energy_probes_1 to _96 at every snapshot and
# energy_fixed_1 to _48 at the first.
variable energy::probe_lists {energy_probes 96 energy_fixed 48}

# The run stops every snapshot_step from one step before the cycle's rising
# edge to the next rising edge, which holds the table's window, from the
# clock's crossing on.
variable energy::snapshot_step 0.5e-9

proc energy::write_probes {deck extracted cycle output} {
    variable probe_lists
    variable snapshot_step
    variable root
    if {![string is integer -strict $cycle] || $cycle < 1} { error "cycle '$cycle' is not a cycle number" }
    namespace eval ::sequence {}
    if {![info exists ::sequence::period]} { uplevel #0 [list source [file join $root scripts sequence.tcl]] }
    set period $::sequence::period
    set edge [expr {$cycle * $period}]
    set count [expr {int(round($period / $snapshot_step)) + 2}]
    set flat [flatten [project_netlist $deck $extracted]]
    set nodes [table_nodes $flat]
    set probes_made [probe_list $flat $nodes]
    set saves {}
    foreach node $nodes { lappend saves "v($node)" }
    set channel [open $output w]
    puts $channel "* Generated by scripts/energy_table.tcl from [file tail $deck] and the extracted slice. Do not edit by hand."
    puts $channel ".control"
    puts $channel "set snapshot_first = [expr {$edge - $snapshot_step}]"
    puts $channel "set snapshot_step = $snapshot_step"
    puts $channel "set snapshot_count = $count"
    puts $channel "set cut_start = [expr {$edge - 1e-9}]"
    puts $channel "set cut_stop = [expr {$edge + $period + 1e-9}]"
    foreach chunk [chunks $saves] { puts $channel "save [join $chunk]" }
    foreach probes $probes_made {name count} $probe_lists {
        set lists [chunks $probes]
        if {[llength $lists] > $count} {
            close $channel
            file delete $output
            error "[llength $probes] probes need [llength $lists] lists of $name, the bench prints $count"
        }
        for {set index 1} {$index <= $count} {incr index} {
            puts $channel "set ${name}_$index = ( [join [lindex $lists [expr {$index - 1}]]] )"
        }
    }
    puts $channel ".endc"
    close $channel
    return [list [llength $nodes] {*}[lmap probes $probes_made {llength $probes}]]
}

# ===========================================================================
# Supply groups and node physics
# ===========================================================================

# Group of the supply that charges a node: the meter net reached through
# the fewest transistor channels. A node that reaches two groups at the
# same depth is returned with both, one that reaches none as "none", and
# one fed from the macro's VDD past every meter as "unmetered".
proc energy::channel_groups {flat} {
    variable supply_nets
    variable bench_supply
    set supply_group [dict create $bench_supply bench vdd unmetered]
    foreach {group net} $supply_nets { dict set supply_group $net $group }
    set fixed [fixed_nets $flat]
    set neighbours {}
    dict for {name device} [dict get $flat devices] {
        set drain [dict get $device d]
        set source [dict get $device s]
        if {$drain eq $source} continue
        dict lappend neighbours $drain $source
        dict lappend neighbours $source $drain
    }
    set result {}
    foreach node [table_nodes $flat] {
        set seen [dict create $node 1]
        set front [list $node]
        set found {}
        while {[llength $front] && ![llength $found]} {
            set next {}
            foreach net $front {
                if {![dict exists $neighbours $net]} continue
                foreach other [dict get $neighbours $net] {
                    if {[dict exists $seen $other]} continue
                    dict set seen $other 1
                    if {[dict exists $supply_group $other]} {
                        set group [dict get $supply_group $other]
                        if {$group ni $found} { lappend found $group }
                    } elseif {![dict exists $fixed $other]} {
                        lappend next $other
                    }
                }
            }
            set front $next
        }
        dict set result $node [expr {[llength $found] ? [lsort $found] : "none"}]
    }
    return $result
}

# Physics and group of every table node: the node rules first, then the
# supply reached through the channels
proc energy::classify {flat} {
    variable node_rules
    set classes {}
    dict for {node found} [channel_groups $flat] {
        set physics driven
        set group $found
        foreach {pattern rule_physics rule_group} $node_rules {
            if {[string match $pattern $node]} {
                set physics $rule_physics
                if {$rule_group ne ""} { set group $rule_group }
                break
            }
        }
        if {[llength $group] != 1 || $group in {none unmetered}} {
            error "node $node: charged from [join $group { and }], no single supply group"
        }
        dict set classes $node [list $physics $group]
    }
    return $classes
}

# ===========================================================================
# Run data
# ===========================================================================

# ngspice ASCII raw file: names and one list of values per vector
proc energy::read_raw {path} {
    set channel [open $path r]
    set names {}
    set points -1
    set count -1
    while {[gets $channel line] >= 0} {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[string match Flags:* $line] && ![string match *real* $line]} {
            close $channel
            error "$path: not a real-valued plot"
        }
        if {$line eq "Variables:"} {
            for {set i 0} {$i < $count} {incr i} {
                if {[gets $channel line] < 0} break
                lappend names [lindex $line 1]
            }
            continue
        }
        if {$line eq "Values:"} break
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        close $channel
        error "$path: no variables or points"
    }
    set tokens [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path: [llength $tokens] values for $points points of $count vectors"
    }
    set data {}
    set stride [expr {$count + 1}]
    set column 1
    foreach name $names {
        set values {}
        for {set i $column} {$i < [llength $tokens]} {incr i $stride} {
            set value [lindex $tokens $i]
            if {![string is double -strict $value]} { error "$path: '$value' is not a number" }
            lappend values $value
        }
        dict set data [string tolower $name] $values
        incr column
    }
    return $data
}

# Snapshots of device capacitances: a list of {time values}, values a dict
# from probe to farads. Every snapshot must hold every varying probe, the
# first also the fixed ones, which are copied into the others.
proc energy::read_snapshots {path varying fixed} {
    set snapshots {}
    set time ""
    set values {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^snapshot\s+(\d+)$} $line]} {
            if {$time ne "" || [dict size $values]} { lappend snapshots [list $time $values] }
            set time ""
            set values {}
        } elseif {[regexp {^time\[[^\]]*\]\s*=\s*(\S+)$} $line -> value]} {
            set time [number $value]
        } elseif {[regexp {^(@\S+)\s*=\s*(\S+)$} $line -> probe value]} {
            if {![string is double -strict $value]} { error "$path:$line_number: '$value' is not a number" }
            dict set values $probe $value
        } else {
            error "$path:$line_number: unexpected line '$line'"
        }
    }
    if {$time ne "" || [dict size $values]} { lappend snapshots [list $time $values] }
    if {![llength $snapshots]} { error "$path: no snapshots" }
    set first [lindex $snapshots 0 1]
    foreach probe $fixed {
        if {![dict exists $first $probe]} { error "$path: snapshot 0 lacks $probe" }
    }
    set result {}
    set index 0
    foreach snapshot $snapshots {
        lassign $snapshot time values
        if {$time eq ""} { error "$path: snapshot $index has no time" }
        foreach probe $varying {
            if {![dict exists $values $probe]} { error "$path: snapshot $index lacks $probe" }
        }
        foreach probe $fixed { dict set values $probe [dict get $first $probe] }
        lappend result [list $time $values]
        incr index
    }
    return $result
}

# Terms of the charge on every table node and group VDD net: device
# entries {device row column net} and fixed capacitors {farads net}, net
# being the node whose voltage the term follows
proc energy::coupling_terms {flat nodes} {
    set wanted {}
    foreach node $nodes { dict set wanted $node 1 }
    set rails [supply_rails]
    set terms {}
    foreach net [concat $nodes [dict keys $rails]] { dict set terms $net [dict create devices {} fixed {}] }
    dict for {name device} [dict get $flat devices] {
        foreach entry [device_entries $device $wanted] {
            lassign $entry row column
            set net [dict get $device $row]
            dict with terms $net {
                lappend devices [list $name $row $column [dict get $device $column]]
            }
        }
    }
    foreach capacitor [dict get $flat capacitors] {
        lassign $capacitor node1 node2 farads
        if {$node1 eq $node2} continue
        foreach {net other} [list $node1 $node2 $node2 $node1] {
            if {![dict exists $terms $net]} continue
            dict with terms $net {
                if {[dict exists $wanted $net]} { lappend fixed [list $farads $net] }
                if {[dict exists $wanted $other]} { lappend fixed [list [expr {-$farads}] $other] }
            }
        }
    }
    return $terms
}

# Terms of one net's charge: fixed capacitance by the net that moves it,
# and device entries {device net values}, one value a snapshot
proc energy::net_terms {terms net snapshots} {
    set fixed {}
    foreach term [dict get $terms $net fixed] {
        lassign $term farads other
        dict set fixed $other [expr {[getdef $fixed $other 0.0] + $farads}]
    }
    set entries {}
    foreach term [dict get $terms $net devices] {
        lassign $term name row column other
        set values {}
        foreach snapshot $snapshots {
            set probes [lindex $snapshot 1]
            set params {}
            foreach param [entry_params $row $column] { dict set params $param [dict get $probes "@$name\[$param\]"] }
            lappend values [entry_value $row $column $params]
        }
        lappend entries [list $name $other $values]
    }
    return [list $fixed $entries]
}

# Samples of a waveform inside [from, to], with the ends interpolated
proc energy::window {times values from to} {
    set result {}
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window [format %.4g $from] to [format %.4g $to] s lies outside the waveform"
    }
    for {set i 0} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        if {$t1 < $from} continue
        if {$t0 > $to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$t0 <= $from && $t1 > $from} {
            lappend result $from [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
        }
        if {$t1 > $from && $t1 < $to} { lappend result $t1 $v1 }
        if {$t0 < $to && $t1 >= $to} {
            lappend result $to [expr {$v0 + ($v1 - $v0) * ($to - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Turning points of a sampled waveform, found with a hysteresis so that
# ripple below it makes none: sample indices from the first to the last
proc energy::turning_points {volts hysteresis} {
    set turns [list 0]
    set mode ""
    set start [lindex $volts 0]
    set extreme 0
    set index 0
    foreach value $volts {
        set peak [lindex $volts $extreme]
        switch -- $mode {
            "" {
                if {$value - $start >= $hysteresis} {
                    set mode up ; set extreme $index
                } elseif {$start - $value >= $hysteresis} {
                    set mode down ; set extreme $index
                }
            }
            up {
                if {$value >= $peak} {
                    set extreme $index
                } elseif {$peak - $value >= $hysteresis} {
                    lappend turns $extreme
                    set mode down ; set extreme $index
                }
            }
            down {
                if {$value <= $peak} {
                    set extreme $index
                } elseif {$value - $peak >= $hysteresis} {
                    lappend turns $extreme
                    set mode up ; set extreme $index
                }
            }
        }
        incr index
    }
    if {$mode ne "" && $extreme != [lindex $turns end]} { lappend turns $extreme }
    set last [expr {[llength $volts] - 1}]
    if {[lindex $turns end] != $last} { lappend turns $last }
    return $turns
}

# Steps of a waveform: 1 on a rising edge, 0 on a falling edge, and 2 on a
# level, where the node is fed only while a pull-up holds it. Steps between
# two turning points closer than the hysteresis are levels. Also returns
# the rising edges as {first_step last_step}.
proc energy::step_kinds {volts hysteresis} {
    set turns [turning_points $volts $hysteresis]
    set kinds {}
    set edges {}
    foreach a [lrange $turns 0 end-1] b [lrange $turns 1 end] {
        set start [lindex $volts $a]
        set amplitude [expr {[lindex $volts $b] - $start}]
        set first ""
        for {set i $a} {$i < $b} {incr i} {
            set v0 [lindex $volts $i]
            set v1 [lindex $volts [expr {$i + 1}]]
            if {$amplitude >= $hysteresis && max($v0, $v1) >= $start + $hysteresis} {
                lappend kinds 1
                if {$first eq ""} { set first $i }
            } elseif {$amplitude <= -$hysteresis && min($v0, $v1) <= $start - $hysteresis} {
                lappend kinds 0
            } else {
                lappend kinds 2
            }
        }
        if {$first ne ""} { lappend edges [list $first [expr {$b - 1}]] }
    }
    return [list $kinds $edges]
}

# Transistor channels from each net: {device other_net}
proc energy::channel_map {flat} {
    set channels {}
    dict for {name device} [dict get $flat devices] {
        set drain [dict get $device d]
        set source [dict get $device s]
        if {$drain eq $source} continue
        dict lappend channels $drain [list $name $source]
        dict lappend channels $source [list $name $drain]
    }
    return $channels
}

# Pull-up paths of a node: chains of up to three transistors, through nets
# that no source holds, to a group's VDD net
proc energy::pull_up_chains {channels fixed node} {
    set rails [supply_rails]
    set chains {}
    set paths [list [list $node {}]]
    for {set depth 0} {$depth < 3} {incr depth} {
        set next {}
        foreach path $paths {
            lassign $path net devices
            if {![dict exists $channels $net]} continue
            foreach channel [dict get $channels $net] {
                lassign $channel name other
                if {$name in $devices} continue
                if {[dict exists $rails $other]} {
                    lappend chains [concat $devices [list $name]]
                } elseif {![dict exists $fixed $other]} {
                    lappend next [list $other [concat $devices [list $name]]]
                }
            }
        }
        set paths $next
    }
    return $chains
}

# A transistor conducts in a step when its gate is 0.45 V past the lower
# (n) or upper (p) end of its channel, each taken at the step's middle.
variable energy::on_margin 0.45

proc energy::conducts {device volts levels} {
    variable on_margin
    set ends {}
    foreach terminal {g d s} {
        set net [dict get $device $terminal]
        if {[dict exists $volts $net]} {
            set values [dict get $volts $net]
            dict set ends $terminal [lmap a [lrange $values 0 end-1] b [lrange $values 1 end] {expr {($a + $b) / 2}}]
        } elseif {[dict exists $levels $net]} {
            dict set ends $terminal [dict get $levels $net]
        } else {
            error "transistor on net $net, which is neither recorded nor held"
        }
    }
    set count [expr {max([llength [dict get $ends g]], [llength [dict get $ends d]], [llength [dict get $ends s]])}]
    foreach terminal {g d s} {
        if {[llength [dict get $ends $terminal]] == 1} { dict set ends $terminal [lrepeat $count [dict get $ends $terminal]] }
    }
    set on {}
    foreach g [dict get $ends g] d [dict get $ends d] s [dict get $ends s] {
        if {[dict get $device type] eq "n"} {
            lappend on [expr {$g > min($d, $s) + $on_margin}]
        } else {
            lappend on [expr {$g < max($d, $s) - $on_margin}]
        }
    }
    return $on
}

# ===========================================================================
# Worst cycle and its measured split
# ===========================================================================

# The read bench's own figures over its data, and the rising edge of the
# worst read cycle without a write, found as read_check.tcl finds it
proc energy::measured_split {sequence data bits} {
    variable root
    if {![llength [info commands ::check]]} {
        uplevel #0 [list source [file join $root benches read_check.tcl]]
    }
    set figures [::check $sequence $bits $data 1]
    if {![dict exists $figures energy_pj]} { error "$data: no read cycle without a write" }
    set period $sequence::period
    set vdd [::value_at v(vdd) 0]
    set half [expr {$vdd / 2}]
    set worst ""
    set worst_energy ""
    set k 0
    foreach cycle [sequence::read_file $sequence] {
        incr k
        if {[dict get $cycle read] eq "-" || [dict get $cycle write] ne "-"} continue
        set edge [expr {$k * $period}]
        if {$edge + $period > [lindex $::wave(time) end]} continue
        set clock [::first_crossing v(clk) $half 1 [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        if {$clock eq ""} continue
        set total [expr {-[::integral i(vmacro) $clock [expr {$clock + $period}]] * $vdd * 1e12}]
        if {$worst eq "" || $total > $worst_energy} {
            set worst [list $k $edge $clock]
            set worst_energy $total
        }
    }
    if {$worst eq "" || abs($worst_energy - [dict get $figures energy_pj]) > 1e-9} {
        error "$data: the worst read cycle cannot be placed"
    }
    lassign $worst cycle edge clock
    return [dict create figures $figures cycle $cycle edge $edge clock $clock \
        stop [expr {$clock + $period}] vdd $vdd]
}

# ===========================================================================
# The table
# ===========================================================================

proc energy::sample_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times end]} { return [lindex $values end] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ([lindex $times $high] - $t0)}]
}

# Edges below this swing are ripple
variable energy::hysteresis 0.02

# Energy of every table node and group VDD net over the worst cycle. The
# charge on a net moves with every net it couples to, each by the
# capacitance matrix entry between them, taken from the snapshots. A net
# draws that charge from its group's supply while it rises and while a
# conducting pull-up holds it. A read bitline is fed only while PRE_B is
# low, a share capacitor never, and a VDD net in every step.
proc energy::node_energies {flat classes snapshots waves split} {
    variable hysteresis
    set nodes [dict keys $classes]
    set rails [supply_rails]
    set terms [coupling_terms $flat $nodes]
    set times [dict get $waves time]
    set from [dict get $split clock]
    set to [dict get $split stop]
    set vdd [dict get $split vdd]
    set snapshot_times [lmap snapshot $snapshots {lindex $snapshot 0}]
    if {[lindex $snapshot_times 0] > $from + 0.5e-9 || [lindex $snapshot_times end] < $to - 0.5e-9} {
        error [format "snapshots from %.2f to %.2f ns do not cover the worst cycle, %.2f to %.2f ns" \
            [expr {[lindex $snapshot_times 0] * 1e9}] [expr {[lindex $snapshot_times end] * 1e9}] \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }

    # waveforms and steps
    set volts {}
    set moves {}
    foreach node $nodes {
        if {![dict exists $waves v($node)]} { error "node $node was not recorded" }
        set samples [window $times [dict get $waves v($node)] $from $to]
        set values {}
        set sample_times {}
        foreach {time value} $samples { lappend values $value ; lappend sample_times $time }
        dict set volts $node $values
        dict set moves $node [lmap v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {expr {$v1 - $v0}}]
    }
    if {![dict exists $waves v(xdut.pre_b)]} { error "PRE_B was not recorded" }
    set precharge [lmap {time value} [window $times [dict get $waves v(xdut.pre_b)] $from $to] {
        expr {$value < $vdd / 2}
    }]

    # Each step lies between two snapshots. A device's capacitances move
    # from one to the next as its own terminals do, so that an edge inside
    # the interval changes them when it happens; a device whose terminals
    # end where they began follows the time instead.
    set intervals {}
    foreach t0 [lrange $sample_times 0 end-1] t1 [lrange $sample_times 1 end] {
        set middle [expr {($t0 + $t1) / 2}]
        set k 0
        while {$k < [llength $snapshot_times] - 2 && [lindex $snapshot_times [expr {$k + 1}]] <= $middle} { incr k }
        set ta [lindex $snapshot_times $k]
        set tb [lindex $snapshot_times [expr {$k + 1}]]
        lappend intervals [list $k [expr {max(0.0, min(1.0, ($middle - $ta) / ($tb - $ta)))}]]
    }
    set at_snapshots {}
    foreach node $nodes {
        set values [dict get $waves v($node)]
        dict set at_snapshots $node [lmap time $snapshot_times {sample_at $times $values $time}]
    }
    set progress {}
    dict for {name device} [dict get $flat devices] {
        set moving {}
        foreach terminal {g d s} {
            set net [dict get $device $terminal]
            if {[dict exists $volts $net] && $net ni $moving} { lappend moving $net }
        }
        if {![llength $moving]} continue
        set steps {}
        set i 0
        foreach interval $intervals {
            lassign $interval k w
            set done 0.0
            set whole 0.0
            foreach net $moving {
                set start [lindex [dict get $at_snapshots $net] $k]
                set end [lindex [dict get $at_snapshots $net] [expr {$k + 1}]]
                set values [dict get $volts $net]
                set middle [expr {([lindex $values $i] + [lindex $values [expr {$i + 1}]]) / 2}]
                set done [expr {$done + abs($middle - $start)}]
                set whole [expr {$whole + abs($end - $start)}]
            }
            lappend steps [expr {$whole > 0.005 ? min(1.0, $done / $whole) : $w}]
            incr i
        }
        dict set progress $name $steps
    }

    # pull-up paths, and the conduction of their transistors when first asked
    set channels [channel_map $flat]
    set fixed_nets [fixed_nets $flat]
    set levels {}
    foreach net [dict keys $fixed_nets] { dict set levels $net [expr {$net in {0 vss} ? 0.0 : $vdd}] }
    set conduction {}

    set result {}
    foreach net [concat $nodes [dict keys $rails]] {
        lassign [net_terms $terms $net $snapshots] fixed entries
        set step_count [llength $intervals]
        if {[dict exists $rails $net]} {
            set physics plates
            set group [dict get $rails $net]
            set steps [lrepeat $step_count 1]
            set edges {}
        } else {
            lassign [dict get $classes $net] physics group
            lassign [step_kinds [dict get $volts $net] $hysteresis] kinds edges
            set chains [pull_up_chains $channels $fixed_nets $net]
            set steps {}
            set i 0
            foreach kind $kinds {
                if {$kind == 2} {
                    set held 0
                    foreach chain $chains {
                        set on 1
                        foreach name $chain {
                            if {![dict exists $conduction $name]} {
                                dict set conduction $name [conducts [dict get $flat devices $name] $volts $levels]
                            }
                            if {![lindex [dict get $conduction $name] $i]} { set on 0 ; break }
                        }
                        if {$on} { set held 1 ; break }
                    }
                    lappend steps $held
                } else {
                    lappend steps $kind
                }
                incr i
            }
            if {$physics eq "precharge"} {
                set steps [lmap a [lrange $precharge 0 end-1] b [lrange $precharge 1 end] {expr {$a && $b}}]
            } elseif {$physics eq "share"} {
                set steps [lrepeat $step_count 0]
            }
        }
        set rising [lrepeat $step_count 0]
        foreach edge $edges {
            lassign $edge first last
            for {set i $first} {$i <= $last} {incr i} { lset rising $i 1 }
        }

        # charge drawn in the fed steps, and the node's own share over its rise
        set charge 0.0
        set own_charge 0.0
        set rise 0.0
        set i 0
        foreach interval $intervals supplied $steps up $rising {
            lassign $interval k
            if {$supplied || $up} {
                set step_charge 0.0
                set own 0.0
                dict for {other farads} $fixed {
                    set part [expr {$farads * [lindex [dict get $moves $other] $i]}]
                    set step_charge [expr {$step_charge + $part}]
                    if {$other eq $net} { set own [expr {$own + $part}] }
                }
                foreach entry $entries {
                    lassign $entry name other values
                    set move [lindex [dict get $moves $other] $i]
                    if {$move == 0.0} continue
                    set c0 [lindex $values $k]
                    set c [expr {$c0 + [lindex [dict get $progress $name] $i] * ([lindex $values [expr {$k + 1}]] - $c0)}]
                    set part [expr {$c * $move}]
                    set step_charge [expr {$step_charge + $part}]
                    if {$other eq $net} { set own [expr {$own + $part}] }
                }
                if {$supplied} { set charge [expr {$charge + $step_charge}] }
                if {$up} {
                    set own_charge [expr {$own_charge + $own}]
                    set rise [expr {$rise + [lindex [dict get $moves $net] $i]}]
                }
            }
            incr i
        }
        dict set result $net [dict create group $group physics $physics edges [llength $edges] \
            rise $rise own_charge $own_charge energy [expr {$vdd * $charge}]]
    }
    return $result
}

# Nodes that differ only in their indices share a row
proc energy::row_name {node} {
    regsub {^xdut\.} $node "" name
    regsub -all {[0-9]+} $name "*" name
    return $name
}

proc energy::table_rows {energies} {
    set rows {}
    dict for {node entry} $energies {
        set key [list [row_name $node] [dict get $entry group] [dict get $entry physics]]
        if {![dict exists $rows $key]} {
            dict set rows $key [dict create copies 0 switching 0 edges 0 rise 0.0 own_charge 0.0 energy 0.0]
        }
        set row [dict get $rows $key]
        dict incr row copies
        if {[dict get $entry edges]} { dict incr row switching }
        dict incr row edges [dict get $entry edges]
        foreach field {rise own_charge energy} {
            dict set row $field [expr {[dict get $row $field] + [dict get $entry $field]}]
        }
        dict set rows $key $row
    }
    return $rows
}

# Parts of the worst cycle that the note on read energy weighs, by node
# pattern (xdut. left off); the first part that matches takes the node
variable energy::parts {
    "RVSS lines and the stacks they lift"   {xp*.rvss_l xp*.rvss_r *stack xp*.lsl xp*.lsr}
    "RVSS switch predrivers"                {*xswl_lift_b *xswr_lift_b}
    "REF_EN lines"                          {ref_en_l ref_en_r}
    "PRE_B, C_SHARE and SAE lines"          {pre_b c_share sae}
    "LFT_EN and RGT_EN lines"               {lft_en rgt_en}
    "SIDE_S line"                           {side_s}
    "Control and SAE timing chains"         {xctl.* xsae.* done start wloff rwl_en wwl_en wen}
    "StrongARM internal nodes"              {*xsa_xl *xsa_xr *xsa_outl *xsa_outr *xsa_tail}
    "Steering, SR latch and Q driver input" {*xsa_dl *xsa_dr *xsa_sideb *xsa_s* *xsa_r* *xsa_q* *xsa_bn*}
    "Q outputs"                             {q*}
    "Read bitlines"                         {xp*.rbl_l xp*.rbl_r}
    "Reference share gates and capacitors"  {*xref_*}
    "Latch clock pair"                      {lclkb lclkd}
    "Input latches and their outputs"       {xi* ra*_q wa*_q wa0_l wa0_b d*_q re_q we_q}
    "Read decoder and wordlines"            {xrdec.* rwl*}
    "Write decoder"                         {xwdec.* wwl*}
    "Write drivers"                         {xp*.xwd.* xp*.wbl* xp*.wblb*}
    "Cells"                                 {xp*.xl* xp*.xr* xp*.xsl.xl* xp*.xsl.xr*}
    "Supply plates"                         {vdd_*}
}

proc energy::part_of {node} {
    variable parts
    regsub {^xdut\.} $node "" name
    foreach {part patterns} $parts {
        foreach pattern $patterns {
            if {[string match $pattern $name]} { return $part }
        }
    }
    return "Other nodes"
}

# ===========================================================================
# Output
# ===========================================================================

proc energy::getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return $default
}

proc energy::pj {joules} { return [format %.3f [expr {$joules * 1e12}]] }

proc energy::relative_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

proc energy::write_table {output run commit split energies snapshots} {
    set snapshot_count [llength $snapshots]
    set first_snapshot [lindex $snapshots 0 0]
    set last_snapshot [lindex $snapshots end 0]
    variable groups
    set figures [dict get $split figures]
    set vdd [dict get $split vdd]
    lassign [split [string trim [read_text $commit]] \n] hash
    set changed [llength [lrange [split [string trim [read_text $commit]] \n] 1 end]]

    set group_energy {}
    set bench_energy 0.0
    dict for {node entry} $energies {
        set group [dict get $entry group]
        if {$group eq "bench"} {
            set bench_energy [expr {$bench_energy + [dict get $entry energy]}]
        } else {
            dict set group_energy $group [expr {[getdef $group_energy $group 0.0] + [dict get $entry energy]}]
        }
    }

    set channel [open $output w]
    puts $channel "<!-- Generated by scripts/energy_table.tcl from a run of the energy bench. Do not edit by hand. -->"
    puts $channel ""
    puts $channel "# sacrbl read energy, node by node"
    puts $channel ""
    puts $channel "The energy bench (benches/energy/energy_nodes.sp) is the read bench's top and sequence,"
    puts $channel "with every node of the macro saved and the capacitance matrix of every device printed at"
    puts $channel "$snapshot_count instants from [format %.2f [expr {$first_snapshot * 1e9}]] to [format %.2f [expr {$last_snapshot * 1e9}]] ns. It was run with signoff sim of"
    puts $channel "benches/energy/energy.toml at tt (1.80 V, 27 C), at commit $hash[expr {$changed ? " with uncommitted changes" : ""}],"
    puts $channel "into [relative_path $run] ([clock format [clock seconds] -format %Y-%m-%d -gmt 1])."
    puts $channel "The slice (sense amplifier, reference, RVSS switches and cell tile) was simulated from"
    puts $channel "its extracted layout, the other blocks from their schematics."
    puts $channel ""
    puts $channel "The charge on each node moves with its own voltage and with that of every node it"
    puts $channel "couples to, by the entries of the capacitance matrix: the gate, overlap and junction"
    puts $channel "capacitances that ngspice gives for each device at each snapshot (interpolated in"
    puts $channel "time between them), the extracted capacitances of the slice and the wire capacitors"
    puts $channel "of the netlists. A node draws that charge from its group's supply, times VDD, while"
    puts $channel "it rises and while a conducting pull-up holds it, and nothing while it falls, floats"
    puts $channel "or is held low. A read bitline draws only while PRE_B is low, and a share capacitor"
    puts $channel "never, because its charge comes from the bitline. Short-circuit and leakage current"
    puts $channel "are not counted."
    puts $channel ""

    puts $channel "## 1 Group sums"
    puts $channel ""
    puts $channel "The table below sets the sum of each group's nodes against the supply meters of the"
    puts $channel "same cycle (cycle [dict get $split cycle], rising edge at [format %.0f [expr {[dict get $split edge] * 1e9}]] ns), as the read bench prints them."
    puts $channel ""
    puts $channel "| Group | Nodes, pJ | Meter, pJ | Meter less nodes, pJ |"
    puts $channel "|---|---|---|---|"
    set table_total 0.0
    set meter_total 0.0
    foreach group $groups {
        set nodes [getdef $group_energy $group 0.0]
        set meter [expr {[dict get $figures energy_${group}_pj] * 1e-12}]
        set table_total [expr {$table_total + $nodes}]
        set meter_total [expr {$meter_total + $meter}]
        puts $channel "| $group | [pj $nodes] | [pj $meter] | [pj [expr {$meter - $nodes}]] |"
    }
    puts $channel "| total | [pj $table_total] | [pj $meter_total] | [pj [expr {$meter_total - $table_total}]] |"
    puts $channel ""
    puts $channel "The meters add up to energy_pj = [format %.3f [dict get $figures energy_pj]]. The input pins, charged by the bench's"
    puts $channel "buffers from their own supply, take [pj $bench_energy] pJ more, outside the macro's figure."
    puts $channel ""

    puts $channel "## 2 Parts"
    puts $channel ""
    puts $channel "The nodes are summed below by the parts that the note on read energy weighs."
    puts $channel ""
    puts $channel "| Part | Nodes | pJ |"
    puts $channel "|---|---|---|"
    set part_energy {}
    set part_count {}
    dict for {node entry} $energies {
        if {[dict get $entry group] eq "bench"} continue
        set part [part_of $node]
        dict set part_energy $part [expr {[getdef $part_energy $part 0.0] + [dict get $entry energy]}]
        if {[dict get $entry edges]} { dict incr part_count $part }
    }
    variable parts
    foreach {part patterns} [concat $parts [list "Other nodes" {}]] {
        if {![dict exists $part_energy $part]} continue
        puts $channel "| $part | [getdef $part_count $part 0] | [pj [dict get $part_energy $part]] |"
    }
    puts $channel ""

    puts $channel "## 3 Nodes"
    puts $channel ""
    puts $channel "Every row of at least 5 fJ, drawn or returned, is listed by its size; an asterisk stands"
    puts $channel "for the indices of nodes that share a row. Copies counts the nodes with a rising"
    puts $channel "edge, C is the charge that their own voltage moves on them over their rise (the"
    puts $channel "matrix diagonal), swing is the rise per edge, and C x swing x VDD sums that over"
    puts $channel "the edges. Drawn is what the supply gives the node in the cycle, with the charge"
    puts $channel "that its neighbours move on it. A group's VDD net (plates) takes back the charge of"
    puts $channel "the capacitance between it and the nodes as they rise, and gives it as they fall."
    puts $channel ""
    puts $channel "| Node | Group | Physics | Copies | C, fF | Swing, V | Edges | C x swing x VDD, pJ | Drawn, pJ |"
    puts $channel "|---|---|---|---|---|---|---|---|---|"
    set rows [table_rows $energies]
    set order {}
    dict for {key row} $rows { lappend order [list $key [expr {abs([dict get $row energy])}]] }
    set rest {}
    foreach item [lsort -real -decreasing -index 1 $order] {
        lassign $item key size
        lassign $key name group physics
        set row [dict get $rows $key]
        set energy [dict get $row energy]
        if {$group eq "bench"} continue
        if {$size < 5e-15} {
            dict set rest $group [expr {[getdef $rest $group 0.0] + $energy}]
            continue
        }
        set rise [dict get $row rise]
        set edges [dict get $row edges]
        if {$physics eq "plates" || $edges == 0} {
            puts $channel [format "| %s | %s | %s | | | | | | %.3f |" $name $group $physics [expr {$energy * 1e12}]]
            continue
        }
        set farads [expr {$rise > 0 ? [dict get $row own_charge] / $rise : 0.0}]
        puts $channel [format "| %s | %s | %s | %d | %.1f | %.3f | %d | %.3f | %.3f |" $name $group $physics \
            [dict get $row switching] [expr {$farads * 1e15}] [expr {$rise / $edges}] $edges \
            [expr {[dict get $row own_charge] * $vdd * 1e12}] [expr {$energy * 1e12}]]
    }
    foreach group $groups {
        if {[dict exists $rest $group]} {
            puts $channel [format "| other %s nodes | %s | | | | | | | %.3f |" $group $group [expr {[dict get $rest $group] * 1e12}]]
        }
    }
    close $channel
    return [list $table_total $meter_total]
}

# ===========================================================================
# Main
# ===========================================================================

proc energy::make_table {run sequence commit output} {
    foreach file {run.sp read.dat energy_caps.txt energy_nodes.raw} {
        if {![file readable [file join $run $file]]} { error "[file join $run $file]: missing" }
    }
    set flat [flatten [run_netlist $run]]
    set classes [classify $flat]
    lassign [probe_list $flat [dict keys $classes]] varying fixed
    set snapshots [read_snapshots [file join $run energy_caps.txt] $varying $fixed]
    set split [measured_split $sequence [file join $run read.dat] 8]
    set first [lindex $snapshots 0 0]
    set snapshot_cycle [expr {int(round(($first + 1e-9) / $::sequence::period))}]
    if {$snapshot_cycle != [dict get $split cycle]} {
        error "the worst read cycle is cycle [dict get $split cycle], the snapshots are of cycle\
            $snapshot_cycle: run again with ENERGY_CYCLE=[dict get $split cycle]"
    }
    set waves [read_raw [file join $run energy_nodes.raw]]
    set energies [node_energies $flat $classes $snapshots $waves $split]
    return [write_table $output $run $commit $split $energies $snapshots]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "probes" && [llength $argv] == 5} {
        set status [catch {energy::write_probes {*}[lrange $argv 1 end]} result]
        if {!$status} {
            lassign $result nodes varying fixed
            set result "$nodes nodes, $varying capacitances at every snapshot and $fixed at the first"
        }
    } elseif {$command eq "table" && [llength $argv] == 5} {
        set status [catch {energy::make_table {*}[lrange $argv 1 end]} result]
        if {!$status} {
            lassign $result nodes meters
            set result [format "nodes %.3f pJ against meters %.3f pJ, written to %s" \
                [expr {$nodes * 1e12}] [expr {$meters * 1e12}] [lindex $argv 4]]
        }
    } else {
        puts stderr "usage: energy_table.tcl probes DECK EXTRACTED CYCLE OUTPUT"
        puts stderr "       energy_table.tcl table RUN SEQUENCE COMMIT OUTPUT"
        exit 2
    }
    if {$status} {
        puts stderr "energy_table: $result"
        exit 1
    }
    puts "energy_table: $result"
}

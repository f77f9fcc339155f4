#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# read_check.tcl    read-bench figures from the written waveforms
# ---------------------------------------------------------------------------
#
# Usage: tclsh benches/read_check.tcl SEQUENCE BITS DATA FIGURE...
# Figures: errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv
# dv_min_mv energy_pj, and energy_GROUP_pj for each supply group below.
# energy_pj prints the split too.

source [file join [file dirname [info script]] .. scripts sequence.tcl]

# ------------------------------------------------------------ supply groups
# Group name and its supply current, written by the bench from the drop
# across the group's meter resistor in the bench top
set supply_groups {
    latch     i_latch
    decoder   i_decoder
    control   i_control
    precharge i_precharge
    reference i_reference
    switch    i_switch
    sense     i_sense
    write     i_write
    array     i_array
}

# The groups must account for the whole supply charge of a cycle, within the
# rounding of the written waveforms.
set split_tolerance_pj 0.005
set split_tolerance_rel 0.002

# ------------------------------------------------------------ waveforms
# DATA is ngspice wrdata output with one time column and a header line.
proc load_waveforms {path} {
    global wave
    set channel [open $path r]
    if {[gets $channel header] < 0} { error "$path: empty" }
    set names [string tolower $header]
    if {[lindex $names 0] ne "time"} { error "$path: no header line" }
    foreach name $names { set wave($name) {} }
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $channel
            error "$path:$line_number: [llength $line] values for [llength $names] columns"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$line_number: '$value' is not a number"
            }
            lappend wave($name) $value
        }
    }
    close $channel
    if {[llength $wave(time)] < 2} { error "$path: no samples" }
    return $names
}

proc column {name} {
    global wave
    if {![info exists wave($name)]} { error "waveform $name missing" }
    return $wave($name)
}

# index of the last sample at or before t
proc sample_index {t} {
    global wave
    set times $wave(time)
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return 0 }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

proc value_at {name t} {
    global wave
    set values [column $name]
    set times $wave(time)
    set i [sample_index $t]
    set j [expr {min($i + 1, [llength $times] - 1)}]
    set t0 [lindex $times $i] ; set t1 [lindex $times $j]
    set v0 [lindex $values $i] ; set v1 [lindex $values $j]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# crossings of level in [from, to]: list of {time direction}, direction 1 rising
proc crossings {name level from to} {
    global wave
    set values [column $name]
    set times $wave(time)
    set result {}
    set start [sample_index $from]
    set last [expr {[llength $times] - 1}]
    for {set i $start} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 > $to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {($v0 < $level) == ($v1 < $level)} continue
        set t1 [lindex $times [expr {$i + 1}]]
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t < $from || $t > $to} continue
        lappend result [list $t [expr {$v1 > $v0}]]
    }
    return $result
}

# integral of a waveform over [from, to], trapezoidal on the written samples
proc integral {name from to} {
    global wave
    set values [column $name]
    set times $wave(time)
    set last [expr {[llength $times] - 1}]
    set total 0.0
    for {set i [sample_index $from]} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 >= $to} break
        set t1 [lindex $times [expr {$i + 1}]]
        set a [expr {max($t0, $from)}]
        set z [expr {min($t1, $to)}]
        if {$z <= $a} continue
        if {$t1 == $t0} continue
        set v0 [lindex $values $i]
        set slope [expr {([lindex $values [expr {$i + 1}]] - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vz [expr {$v0 + $slope * ($z - $t0)}]
        set total [expr {$total + 0.5 * ($va + $vz) * ($z - $a)}]
    }
    return $total
}

proc first_crossing {name level direction from to} {
    foreach crossing [crossings $name $level $from $to] {
        if {[lindex $crossing 1] == $direction} { return [lindex $crossing 0] }
    }
    return {}
}

# ------------------------------------------------------------ figures
proc check {sequence_path bits data_path {split 0} {side_wanted 0}} {
    global wave supply_groups split_tolerance_pj split_tolerance_rel
    set cycles [sequence::read_file $sequence_path]
    load_waveforms $data_path
    set period $sequence::period
    set vdd [value_at v(vdd) 0]
    set half [expr {$vdd / 2}]
    set end_time [lindex $wave(time) end]

    set errors 0
    set access {}
    set sae_to_q {}
    set side_margin {}
    set dv0 {}
    set dv1 {}
    set energy {}
    set windows {}
    set first_edge [expr {$period - 1e-9}]

    set k 0
    foreach cycle $cycles {
        incr k
        set edge [expr {$k * $period}]
        set read [dict get $cycle read]
        set write [dict get $cycle write]
        if {$read eq "-"} continue

        # a read that the run never reached
        set sample_time [expr {$edge + $period - 0.5e-9}]
        if {$sample_time > $end_time} { incr errors ; continue }

        set clock [first_crossing v(clk) $half 1 [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        set sae [first_crossing v(xdut.sae) $half 1 $edge [expr {$edge + $period / 2}]]
        if {$clock eq "" || $sae eq ""} { incr errors ; continue }
        set sae_end [first_crossing v(xdut.sae) $half 0 $sae [expr {$edge + $period}]]
        if {$sae_end eq ""} { incr errors ; continue }

        # data out
        set expect [dict get $cycle expect]
        set wrong 0
        for {set b 0} {$b < $bits} {incr b} {
            set q [expr {[value_at v(q$b) $sample_time] > $half}]
            if {$q != [sequence::bit $expect $b]} { set wrong 1 }
        }
        incr errors $wrong
        lappend windows [list $sae $sae_end $clock $expect $wrong]

        # bitline against reference at SAE
        set side [lindex $read 1]
        set read_side [expr {$side ? "r" : "l"}]
        set ref_side [expr {$side ? "l" : "r"}]
        for {set b 0} {$b < $bits} {incr b} {
            set v_read [value_at v(xdut.xp$b.rbl_$read_side) $sae]
            set v_ref [value_at v(xdut.xp$b.rbl_$ref_side) $sae]
            if {[sequence::bit $expect $b]} {
                lappend dv1 [expr {($v_ref - $v_read) * 1e3}]
            } else {
                lappend dv0 [expr {($v_read - $v_ref) * 1e3}]
            }
        }

        # The steering side must reach 90% of its swing before SAE and stay
        # there until SAE falls. It is searched from the previous falling
        # edge of CLK, half a cycle before this read's inputs are captured.
        if {$side_wanted} {
            set from [expr {$edge - $period / 2}]
            set level [expr {$side ? 0.9 * $vdd : 0.1 * $vdd}]
            set in_band [expr {([value_at v(xdut.side_s) $from] > $level) == $side}]
            set entered [expr {$in_band ? $from : ""}]
            foreach crossing [crossings v(xdut.side_s) $level $from $sae_end] {
                lassign $crossing t rising
                set in_band [expr {$rising == $side}]
                set entered [expr {$in_band ? $t : ""}]
            }
            if {$entered eq ""} {
                lappend side_margin [expr {($sae - $sae_end) * 1e9}]
            } else {
                lappend side_margin [expr {($sae - $entered) * 1e9}]
            }
        }

        # energy of a read cycle without a write
        # The macro's supply current is negative, each group's current
        # positive while it draws.
        set next_edge [expr {$edge + $period}]
        if {$write eq "-" && $next_edge <= $end_time} {
            set stop [expr {$clock + $period}]
            set total [expr {-[integral i(vmacro) $clock $stop] * $vdd * 1e12}]
            set parts {}
            if {$split} {
                set sum 0.0
                foreach {group name} $supply_groups {
                    set part [expr {[integral $name $clock $stop] * $vdd * 1e12}]
                    dict set parts $group $part
                    set sum [expr {$sum + $part}]
                }
                set tolerance [expr {max($split_tolerance_pj, $split_tolerance_rel * abs($total))}]
                if {abs($sum - $total) > $tolerance} {
                    error [format "cycle at %.4g ns: groups add up to %.4f pJ, supply %.4f pJ" \
                        [expr {$edge * 1e9}] $sum $total]
                }
            }
            lappend energy [list $total $parts]
        }
    }

    # Every Q edge must come through a sense decision, towards the expected
    # bit, and at most once a read. A word whose Q moves away and back within
    # its window ends right but was wrong for a while, so it counts as wrong.
    set glitched [dict create]
    for {set b 0} {$b < $bits} {incr b} {
        set edges_in_window [dict create]
        foreach crossing [crossings v(q$b) $half $first_edge $end_time] {
            lassign $crossing t rising
            set inside 0
            foreach window $windows {
                lassign $window from to clock expect wrong
                if {$t < $from || $t > $to} continue
                set inside 1
                dict incr edges_in_window $from
                if {$rising != [sequence::bit $expect $b] || [dict get $edges_in_window $from] > 1} {
                    if {!$wrong} { dict set glitched $from 1 }
                }
                lappend access [expr {($t - $clock) * 1e9}]
                lappend sae_to_q [expr {($t - $from) * 1e9}]
                break
            }
            if {!$inside} { incr errors }
        }
    }
    incr errors [dict size $glitched]

    set figures [dict create errors $errors]
    if {[llength $access]} {
        dict set figures access_ns [tcl::mathfunc::max {*}$access]
        dict set figures sae_to_q_ns [tcl::mathfunc::max {*}$sae_to_q]
    }
    if {[llength $side_margin]} { dict set figures side_margin_ns [tcl::mathfunc::min {*}$side_margin] }
    if {[llength $dv0]} { dict set figures dv_read0_mv [tcl::mathfunc::min {*}$dv0] }
    if {[llength $dv1]} { dict set figures dv_read1_mv [tcl::mathfunc::min {*}$dv1] }
    if {[llength $dv0] && [llength $dv1]} {
        dict set figures dv_min_mv [expr {min([dict get $figures dv_read0_mv], [dict get $figures dv_read1_mv])}]
    }
    if {[llength $energy]} {
        set worst [lindex [lsort -real -decreasing -index 0 $energy] 0]
        dict set figures energy_pj [lindex $worst 0]
        foreach {group part} [lindex $worst 1] {
            dict set figures energy_${group}_pj $part
        }
    }
    return $figures
}

# ------------------------------------------------------------ main
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: read_check.tcl SEQUENCE BITS DATA FIGURE..."
        exit 2
    }
    lassign $argv sequence_path bits data_path
    set wanted {}
    foreach name [lrange $argv 3 end] {
        set names [list $name]
        if {$name eq "energy_pj"} {
            foreach {group column} $supply_groups { lappend names energy_${group}_pj }
        }
        foreach one $names {
            if {$one ni $wanted} { lappend wanted $one }
        }
    }
    set split [expr {[llength [lsearch -all -glob $wanted energy_*_pj]] > 0}]
    set side_wanted [expr {"side_margin_ns" in $wanted}]
    if {[catch {check $sequence_path $bits $data_path $split $side_wanted} figures]} {
        puts stderr "read_check: $figures"
        exit 1
    }
    set status 0
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            puts stderr "read_check: no value for $name"
            set status 1
            continue
        }
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    exit $status
}

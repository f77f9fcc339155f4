#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_read_check.tcl    known-answer tests of the read-bench figures
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set checker [file join $root benches read_check.tcl]
set sequence [file join $root tests cases check_reads.seq]
set same_sequence [file join $root tests cases check_reads_same.seq]
set work [file join $root build tests read_check]
file mkdir $work

# ------------------------------------------------------------ waveform maker
# Piecewise-linear signals sampled every 50 ps. Reads in cycles 2 and 3 with
# edges at 20 and 30 ns; q_edges lists {time level} steps of Q. Each supply
# group draws a constant current, which can change at 30 ns; the macro's
# supply current is minus their sum plus current_offset. columns can reorder
# or drop the group columns. side gives {time level} steps of the steering
# side line, written only when it is given.
set group_names {latch decoder control precharge reference switch sense write array}
set group_columns {
    latch i_latch decoder i_decoder control i_control precharge i_precharge
    reference i_reference switch i_switch sense i_sense write i_write array i_array
}

# 100 uA in all, a different current in each group
set base_currents {2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 28e-6}

proc write_case {path args} {
    global group_names group_columns base_currents
    array set option [list \
        q_edges {{22.0 1.8} {32.5 0}} \
        rbl_l {20 1.5 30 1.70} \
        rbl_r {20 1.65 30 1.78} \
        currents $base_currents \
        later_currents {} \
        current_offset 0 \
        columns $group_names \
        side {} \
        end 40.5 \
        garble 0]
    array set option $args
    if {$option(later_currents) eq ""} { set option(later_currents) $option(currents) }
    set channel [open $path w]
    set header "time v(vdd) v(clk) v(xdut.sae) i(vmacro) v(q0) v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)"
    foreach group $option(columns) { append header " [dict get $group_columns $group]" }
    if {[llength $option(side)]} { append header " v(xdut.side_s)" }
    puts $channel $header
    set steps [expr {int(round($option(end) / 0.05))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 0.05}]
        set phase [expr {fmod($t, 10.0)}]
        set clock [expr {($t >= 10 && $t < 40 && $phase >= 0.0 && $phase < 5.0) ? 1.8 : 0.0}]
        set sae 0.0
        if {$t >= 20 && $t < 40 && $phase >= 1.5 && $phase < 5.5} { set sae 1.8 }
        set q 0.0
        foreach step $option(q_edges) {
            lassign $step at level
            if {$t >= $at} { set q $level }
        }
        set rbl_l 1.8 ; set rbl_r 1.8
        foreach {at level} $option(rbl_l) { if {$t >= $at && $t < $at + 5} { set rbl_l $level } }
        foreach {at level} $option(rbl_r) { if {$t >= $at && $t < $at + 5} { set rbl_r $level } }
        set currents [expr {$t < 30 ? $option(currents) : $option(later_currents)}]
        set group_current [dict create]
        set total 0.0
        foreach group $group_names current $currents {
            dict set group_current $group $current
            set total [expr {$total + $current}]
        }
        set supply [expr {-$total + $option(current_offset)}]
        set line [format "%.5e 1.8 %g %g %g %g %g %g" [expr {$t * 1e-9}] $clock $sae $supply $q $rbl_l $rbl_r]
        foreach group $option(columns) { append line " [dict get $group_current $group]" }
        if {[llength $option(side)]} {
            set side 0.0
            foreach step $option(side) {
                lassign $step at level
                if {$t >= $at} { set side $level }
            }
            append line " $side"
        }
        if {$option(garble) && $i == 100} { set line "[lindex $line 0] 1.8 x" }
        puts $channel $line
    }
    close $channel
}

proc run_checker {data {names {errors access_ns sae_to_q_ns dv_read0_mv dv_read1_mv energy_pj}} {reads {}}} {
    global checker sequence
    if {$reads eq ""} { set reads $sequence }
    set status [catch {exec tclsh $checker $reads 1 $data {*}$names 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

# energy of one 10 ns cycle at 1.8 V, in pJ, for a current in A
proc cycle_pj {current} {
    return [expr {$current * 10e-9 * 1.8 * 1e12}]
}

source [file join [file dirname [info script]] expect.tcl]

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# ------------------------------------------------------------ cases
# The sampled edges are 50 ps steps, so a crossing lands half a step early.
write_case $work/clean.dat
lassign [run_checker $work/clean.dat] status figures
expect "clean run exits 0" {$status == 0}
expect "clean run has no errors" {[dict get $figures errors] == 0}
expect "access is the slower read" {[near [dict get $figures access_ns] 2.5 0.06]}
expect "SAE to Q is the slower read" {[near [dict get $figures sae_to_q_ns] 1.0 0.06]}
expect "read-0 margin" {[near [dict get $figures dv_read0_mv] 80 0.5]}
expect "read-1 margin" {[near [dict get $figures dv_read1_mv] 150 0.5]}
expect "energy of a read cycle" {[near [dict get $figures energy_pj] 1.8 0.02]}

write_case $work/order.dat q_edges {{23.0 1.8} {31.5 0}}
lassign [run_checker $work/order.dat] status figures
expect "access worst in the other order" {[near [dict get $figures access_ns] 3.0 0.06]}
expect "SAE to Q worst in the other order" {[near [dict get $figures sae_to_q_ns] 1.5 0.06]}

write_case $work/margins.dat rbl_l {20 1.62 30 1.60} rbl_r {20 1.65 30 1.74}
lassign [run_checker $work/margins.dat] status figures
expect "read-1 margin picks the least" {[near [dict get $figures dv_read1_mv] 30 0.5]}
expect "read-0 margin keeps its sign" {[near [dict get $figures dv_read0_mv] 140 0.5]}

write_case $work/precharge.dat q_edges {{22.0 1.8} {26.0 0} {27.0 1.8} {32.5 0}}
lassign [run_checker $work/precharge.dat] status figures
expect "Q edges in precharge count" {[dict get $figures errors] == 2}

write_case $work/wrong.dat q_edges {{32.5 1.8}}
lassign [run_checker $work/wrong.dat] status figures
expect "wrong words count" {[dict get $figures errors] == 2}

# A Q that leaves its value and comes back inside the sense window ends
# right, but was wrong for a while: a read of 0 after a read of 0 whose Q
# rises and falls again, and a read of 1 whose Q rises, falls and rises.
write_case $work/wrong_then_right.dat q_edges {{32.0 1.8} {33.0 0}}
lassign [run_checker $work/wrong_then_right.dat {errors} $same_sequence] status figures
expect "a Q wrong then right counts" {$status == 0 && [dict get $figures errors] == 1}
write_case $work/right_wrong_right.dat q_edges {{22.0 1.8} {22.6 0} {23.2 1.8} {32.5 0}}
lassign [run_checker $work/right_wrong_right.dat] status figures
expect "a Q that moves three times counts once" {[dict get $figures errors] == 1}
write_case $work/same_clean.dat q_edges {}
lassign [run_checker $work/same_clean.dat {errors} $same_sequence] status figures
expect "two reads of 0 with a still Q pass" {$status == 0 && [dict get $figures errors] == 0}

write_case $work/short.dat end 25.0
lassign [run_checker $work/short.dat] status figures
expect "a run that stops early fails" {[dict get $figures errors] >= 1}

write_case $work/garbled.dat garble 1
lassign [run_checker $work/garbled.dat] status figures output
expect "a garbled line fails" {$status != 0}

lassign [run_checker $work/missing.dat] status figures
expect "a missing file fails" {$status != 0}

set channel [open $work/columns.dat w]
puts $channel "time v(clk)\n0 0\n1e-9 0"
close $channel
lassign [run_checker $work/columns.dat] status figures
expect "a missing waveform fails" {$status != 0}

# ------------------------------------------------------------ steering side
# Reads of 1L and 1R with SAE rising at 21.5 and 31.5 ns. The side line
# must be within 10% of its new level before SAE and stay there.
set side_figures {errors side_margin_ns}
write_case $work/side_early.dat side {{0 0} {30.5 1.8}}
lassign [run_checker $work/side_early.dat $side_figures] status figures
expect "side settled 1 ns before SAE" {$status == 0 && [near [dict get $figures side_margin_ns] 1.0 0.06]}
write_case $work/side_late.dat side {{0 0} {32.0 1.8}}
lassign [run_checker $work/side_late.dat $side_figures] status figures
expect "side settled after SAE is negative" {[near [dict get $figures side_margin_ns] -0.5 0.06]}
write_case $work/side_first_late.dat side {{0 1.8} {22.0 0} {30.5 1.8}}
lassign [run_checker $work/side_first_late.dat $side_figures] status figures
expect "side margin worst in the other order" {[near [dict get $figures side_margin_ns] -0.5 0.06]}
write_case $work/side_moves.dat side {{0 0} {30.5 1.8} {32.0 0} {32.5 1.8}}
lassign [run_checker $work/side_moves.dat $side_figures] status figures
expect "side moving while SAE is high is negative" {[near [dict get $figures side_margin_ns] -1.0 0.06]}
write_case $work/side_never.dat side {{0 0}}
lassign [run_checker $work/side_never.dat $side_figures] status figures
expect "side that never arrives is negative" {[dict get $figures side_margin_ns] < -3.5}
lassign [run_checker $work/clean.dat $side_figures] status figures
expect "a missing side line fails" {$status != 0}

# ------------------------------------------------------------ supply split
# Each group's share of the worst cycle, against the current it was given
write_case $work/split.dat
lassign [run_checker $work/split.dat] status figures output
expect "split run exits 0" {$status == 0}
set sum 0.0
foreach group $group_names current $base_currents {
    expect "split: $group share" {[dict exists $figures energy_${group}_pj] && \
        [near [dict get $figures energy_${group}_pj] [cycle_pj $current] 0.002]}
    if {[dict exists $figures energy_${group}_pj]} {
        set sum [expr {$sum + [dict get $figures energy_${group}_pj]}]
    }
}
expect "split: the shares add up to energy_pj" {[near $sum [dict get $figures energy_pj] 0.002]}

# Columns are taken by name, so their order in the file must not matter.
write_case $work/order_groups.dat columns {array write sense switch reference precharge control decoder latch}
lassign [run_checker $work/order_groups.dat] status figures
expect "split: reordered columns, latch share" {[near [dict get $figures energy_latch_pj] [cycle_pj 2e-6] 0.002]}
expect "split: reordered columns, array share" {[near [dict get $figures energy_array_pj] [cycle_pj 28e-6] 0.002]}

# Two groups swapped in the circuit must show as swapped shares.
write_case $work/swapped.dat currents {4e-6 2e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 28e-6}
lassign [run_checker $work/swapped.dat] status figures
expect "split: swapped groups, latch share" {[near [dict get $figures energy_latch_pj] [cycle_pj 4e-6] 0.002]}
expect "split: swapped groups, decoder share" {[near [dict get $figures energy_decoder_pj] [cycle_pj 2e-6] 0.002]}

# A group drawing twice what the supply delivers, or a supply current that
# passes no group, must fail.
write_case $work/doubled.dat current_offset 28e-6 currents {2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 56e-6}
lassign [run_checker $work/doubled.dat] status figures output
expect "split: a group twice the supply's share fails" {$status != 0}
write_case $work/unmetered.dat current_offset -5e-6
lassign [run_checker $work/unmetered.dat] status figures
expect "split: supply current outside every group fails" {$status != 0}

# The split is that of the worst cycle, whichever order the cycles come in.
set heavy {30e-6 4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 20e-6}
write_case $work/worst_first.dat currents $heavy later_currents $base_currents
lassign [run_checker $work/worst_first.dat] status figures
expect "split: worst cycle first, energy" {[near [dict get $figures energy_pj] [cycle_pj 120e-6] 0.01]}
expect "split: worst cycle first, latch share" {[near [dict get $figures energy_latch_pj] [cycle_pj 30e-6] 0.01]}
expect "split: worst cycle first, array share" {[near [dict get $figures energy_array_pj] [cycle_pj 20e-6] 0.01]}
write_case $work/worst_last.dat currents $base_currents later_currents $heavy
lassign [run_checker $work/worst_last.dat] status figures
expect "split: worst cycle last, energy" {[near [dict get $figures energy_pj] [cycle_pj 120e-6] 0.01]}
expect "split: worst cycle last, latch share" {[near [dict get $figures energy_latch_pj] [cycle_pj 30e-6] 0.01]}
expect "split: worst cycle last, array share" {[near [dict get $figures energy_array_pj] [cycle_pj 20e-6] 0.01]}

# A missing group column fails energy_pj and a lone group share, and is not
# needed by figures without energy.
write_case $work/no_switch.dat columns {latch decoder control precharge reference sense write array}
lassign [run_checker $work/no_switch.dat] status figures
expect "split: a missing group column fails energy_pj" {$status != 0}
lassign [run_checker $work/no_switch.dat {energy_latch_pj}] status figures
expect "split: a missing group column fails a group share" {$status != 0}
lassign [run_checker $work/no_switch.dat {errors dv_min_mv}] status figures
expect "split: figures without energy need no group column" {$status == 0 && [dict get $figures errors] == 0}

puts "failures = $failures"
exit [expr {$failures > 0}]

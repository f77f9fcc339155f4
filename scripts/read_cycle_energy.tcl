#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# read_cycle_energy.tcl    meter split of every read-only cycle
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/read_cycle_energy.tcl RUN_DIR
# RUN_DIR is a read bench run folder holding read.dat. Each read cycle
# without a write is integrated as the read check does for energy_pj, from
# the rising clock edge over one period.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv run_dir
set argv0 read_cycle_energy
source [file join $root benches read_check.tcl]

set cycles [sequence::read_file [file join $root benches read.seq]]
load_waveforms [file join $run_dir read.dat]
set period $sequence::period
set vdd [value_at v(vdd) 0]
set half [expr {$vdd / 2}]
set end_time [lindex $wave(time) end]

# header
puts -nonewline [format "%-5s %-4s %6s" cycle read total]
foreach {group name} $supply_groups { puts -nonewline [format " %9s" $group] }
puts ""

# cycles
set k 0
foreach cycle $cycles {
    incr k
    set edge [expr {$k * $period}]
    set read [dict get $cycle read]
    if {$read eq "-" || [dict get $cycle write] ne "-"} continue
    if {$edge + $period > $end_time} continue
    set clock [first_crossing v(clk) $half 1 [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
    set stop [expr {$clock + $period}]
    set total [expr {-[integral i(vmacro) $clock $stop] * $vdd * 1e12}]
    puts -nonewline [format "%-5d %-4s %6.3f" $k "[lindex $read 0][expr {[lindex $read 1] ? "R" : "L"}]" $total]
    foreach {group name} $supply_groups {
        puts -nonewline [format " %9.3f" [expr {[integral $name $clock $stop] * $vdd * 1e12}]]
    }
    puts ""
}

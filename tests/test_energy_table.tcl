#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_energy_table.tcl    known-answer tests of the energy table
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set generator [file join $root scripts energy_table.tcl]
set deck [file join $root tests cases energy_bench.sp]
set reads [file join $root tests cases energy_reads.seq]
set work [file join $root build tests energy_table]
file mkdir $work
source $generator

source [file join [file dirname [info script]] expect.tcl]

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# ------------------------------------------------------------ inputs
# The test deck's nodes, each a list of {time_ns volts} corners joined by
# straight lines and sampled every 10 ps from 0 to 10 ns.
set flat [energy::flatten [energy::read_netlist $deck]]
set classes [energy::classify $flat]
lassign [energy::probe_list $flat [dict keys $classes]] varying fixed

proc piecewise {corners t} {
    lassign [lindex $corners 0] t0 v0
    if {$t <= $t0} { return $v0 }
    foreach corner [lrange $corners 1 end] {
        lassign $corner t1 v1
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

set quiet {
    in              {{0 1.8}}
    xdut.out        {{0 0}}
    xdut.pre_b      {{0 1.8}}
    xdut.rbl_l      {{0 1.8}}
    xdut.xref_cap_l {{0 0}}
    xdut.sout       {{0 0}}
}

proc waves {changes} {
    global quiet
    set nodes [dict merge $quiet $changes]
    set data [dict create time {}]
    dict for {node corners} $nodes { dict set data v($node) {} }
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.01}]
        dict lappend data time [expr {$t * 1e-9}]
        dict for {node corners} $nodes { dict lappend data v($node) [piecewise $corners $t] }
    }
    return $data
}

# Snapshots {time_ns values} of the device capacitances; probes not named
# are zero.
proc snapshots {args} {
    global varying fixed
    set result {}
    foreach {time values} $args {
        set all {}
        foreach probe [concat $varying $fixed] { dict set all $probe [energy::getdef $values $probe 0.0] }
        lappend result [list [expr {$time * 1e-9}] $all]
    }
    return $result
}

set drain_p {@m.xdut.xp.msky130_fd_pr__pfet_01v8[capbd]}
set drain_n {@m.xdut.xn.msky130_fd_pr__nfet_01v8[capbd]}
set one_ff [list $drain_p 1e-15 $drain_n 1e-15]
set flat_caps [snapshots 0 $one_ff 10 $one_ff]
set split [dict create clock 1e-9 stop 9e-9 vdd 1.8]

proc energies {waves snapshots {circuit ""}} {
    global flat classes split
    if {$circuit eq ""} { set circuit $flat }
    return [energy::node_energies $circuit $classes $snapshots $waves $split]
}

proc node_energy {waves snapshots node {field energy} {circuit ""}} {
    return [dict get [energies $waves $snapshots $circuit] $node $field]
}

proc group_energy {waves snapshots group} {
    set sum 0.0
    dict for {node entry} [energies $waves $snapshots] {
        if {[dict get $entry group] eq $group} { set sum [expr {$sum + [dict get $entry energy]}] }
    }
    return $sum
}

# ------------------------------------------------------------ groups
expect "inverter output on the control supply" {[lindex [dict get $classes xdut.out] 1] eq "control"}
expect "bitline on the precharge supply" {[dict get $classes xdut.rbl_l] eq {precharge precharge}}
expect "stage on the sense supply" {[lindex [dict get $classes xdut.sout] 1] eq "sense"}
expect "input pin on the bench supply" {[lindex [dict get $classes in] 1] eq "bench"}
expect "share capacitor is the reference's" {[dict get $classes xdut.xref_cap_l] eq {share reference}}

set mixed $flat
dict set mixed devices m.xdut.xextra.msky130_fd_pr__pfet_01v8 \
    [dict create type p model sky130_fd_pr__pfet_01v8 d xdut.sout g xdut.out s xdut.vdd_pre b xdut.vdd_pre \
        w 1 l 0.15 ad 0 as 0 pd 0 ps 0]
expect "a node fed by two groups at once fails" {[fails {energy::classify $mixed}]}

# ------------------------------------------------------------ known answers
# 12 fF (10 fF of wire, 1 fF on each drain) over one full edge: 12f x 1.8 x 1.8
set pulse {xdut.out {{0 0} {2 0} {2.1 1.8} {6 1.8} {6.1 0}}}
expect "one edge of 12 fF at 1.8 V: 38.9 fJ" {[near [node_energy [waves $pulse] $flat_caps xdut.out] 38.88e-15 0.2e-15]}
expect "one edge counted" {[node_energy [waves $pulse] $flat_caps xdut.out edges] == 1}
expect "its own capacitance over the rise" {[near [node_energy [waves $pulse] $flat_caps xdut.out own_charge] 21.6e-15 0.1e-15]}

set half {xdut.out {{0 0} {2 0} {2.1 0.9} {6 0.9} {6.1 0}}}
expect "half the swing, half the energy" {[near [node_energy [waves $half] $flat_caps xdut.out] 19.44e-15 0.2e-15]}

set twice {xdut.out {{0 0} {2 0} {2.1 1.8} {3 1.8} {3.1 0} {5 0} {5.1 1.8} {6 1.8} {6.1 0}}}
expect "two edges, twice the energy" {[near [node_energy [waves $twice] $flat_caps xdut.out] 77.76e-15 0.4e-15]}
expect "two edges counted" {[node_energy [waves $twice] $flat_caps xdut.out edges] == 2}

set falling {xdut.out {{0 1.8} {2 1.8} {2.1 0}}}
expect "a falling node draws nothing" {[node_energy [waves $falling] $flat_caps xdut.out] == 0.0}

# The PMOS drain's 1 fF faces its well on VDD_CTL, which takes its charge
# back as the node rises and gives it as the node falls.
set rising {xdut.out {{0 0} {2 0} {2.1 1.8}}}
expect "well plate returns charge on a rise" {[near [node_energy [waves $rising] $flat_caps xdut.vdd_ctl] -3.24e-15 0.05e-15]}
expect "well plate draws charge on a fall" {[near [node_energy [waves $falling] $flat_caps xdut.vdd_ctl] 3.24e-15 0.05e-15]}
expect "group of a node that only rises" {[near [group_energy [waves $rising] $flat_caps control] 35.64e-15 0.2e-15]}

# 12 fF at the start of the edge and 22 fF at its end: the mean, 17 fF
set six_ff [list $drain_p 6e-15 $drain_n 6e-15]
set growing [snapshots 0 $one_ff 2.0 $one_ff 2.1 $six_ff 10 $six_ff]
expect "capacitance that grows across the edge" {[near [node_energy [waves $pulse] $growing xdut.out] 55.08e-15 0.3e-15]}

# 5 fF from OUT to PRE_B, which falls as OUT rises: OUT draws 17 fF x 1.8 V
# and 5 fF x 1.8 V more, and PRE_B, held high before, gives nothing back.
set coupled $flat
dict lappend coupled capacitors [list xdut.out xdut.pre_b 5e-15 xdut.ck]
set miller {
    xdut.out   {{0 0} {2 0} {2.1 1.8}}
    xdut.pre_b {{0 1.8} {2 1.8} {2.1 0}}
}
expect "a neighbour falling with the rise doubles its capacitance" \
    {[near [node_energy [waves $miller] $flat_caps xdut.out energy $coupled] 71.28e-15 0.3e-15]}
# PRE_B held high by its PMOS (OUT low) gives back the 5 fF it shares with
# SOUT as SOUT rises; left floating (OUT high) it gives nothing.
set held $flat
dict lappend held capacitors [list xdut.sout xdut.pre_b 5e-15 xdut.ck]
set rising_neighbour {xdut.sout {{0 0} {2 0} {2.1 1.8}}}
expect "a node held high gives back what a rising neighbour couples" \
    {[near [node_energy [waves $rising_neighbour] $flat_caps xdut.pre_b energy $held] -16.2e-15 0.2e-15]}
set floating {xdut.out {{0 1.8}} in {{0 0}} xdut.sout {{0 1.8} {2 1.8} {2.1 0}}}
expect "a floating high node draws nothing as a neighbour falls" \
    {[node_energy [waves $floating] $flat_caps xdut.pre_b energy $held] == 0.0}
set falling_neighbour {xdut.sout {{0 1.8} {2 1.8} {2.1 0}}}
expect "a node held high gives what a falling neighbour couples" \
    {[near [node_energy [waves $falling_neighbour] $flat_caps xdut.pre_b energy $held] 16.2e-15 0.2e-15]}

set ripple {xdut.out {{0 0} {2 0} {2.1 0.01} {2.2 0} {3 0} {3.1 0.01} {3.2 0}}}
expect "10 mV of ripple is no edge" {[node_energy [waves $ripple] $flat_caps xdut.out edges] == 0}
expect "ripple on a low node draws nothing" {[node_energy [waves $ripple] $flat_caps xdut.out] == 0.0}

# A bitline shared down 0.4 V and kicked 0.2 V further while PRE_B is high
# is restored only by the precharge: 40 fF x 0.4 V x 1.8 V.
set bitline {
    xdut.pre_b {{0 0} {1.5 0} {1.6 1.8} {6 1.8} {6.1 0}}
    xdut.rbl_l {{0 1.8} {3 1.8} {3.1 1.4} {4 1.4} {4.1 1.2} {5 1.2} {5.1 1.4} {7 1.4} {7.5 1.8}}
}
expect "bitline restore only while PRE_B is low" {[near [node_energy [waves $bitline] $flat_caps xdut.rbl_l] 28.8e-15 0.2e-15]}

set share {xdut.xref_cap_l {{0 0} {3 0} {3.1 0.15} {7 0.15} {7.1 0}}}
expect "share capacitor draws nothing itself" {[node_energy [waves $share] $flat_caps xdut.xref_cap_l] == 0.0}
expect "share capacitor edge is seen" {[node_energy [waves $share] $flat_caps xdut.xref_cap_l edges] == 1}

# ------------------------------------------------------------ missing and garbled
set missing [dict remove [waves {}] v(xdut.sout)]
expect "a node left out of the waveforms fails" {[fails {energy::node_energies $flat $classes $flat_caps $missing $split}]}

set short_window [dict create clock 1e-9 stop 12e-9 vdd 1.8]
expect "a cycle outside the waveforms fails" {[fails {energy::node_energies $flat $classes $flat_caps [waves {}] $short_window}]}
set early_caps [snapshots 0 $one_ff 5 $one_ff]
expect "snapshots that end before the cycle fail" {[fails {energy::node_energies $flat $classes $early_caps [waves {}] $split}]}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set raw_head "Title: test\nPlotname: Transient Analysis (cut out)\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
write_file $work/good.raw "$raw_head 0\t0\n\t1.8\n 1\t1e-9\n\t0\n"
set good [energy::read_raw $work/good.raw]
expect "raw file read" {[dict get $good v(a)] eq {1.8 0}}
write_file $work/garbled.raw "$raw_head 0\t0\n\t1.8\n 1\t1e-9\n\tx\n"
expect "a garbled raw value fails" {[fails {energy::read_raw $work/garbled.raw}]}
write_file $work/truncated.raw "$raw_head 0\t0\n\t1.8\n 1\t1e-9\n"
expect "a truncated raw file fails" {[fails {energy::read_raw $work/truncated.raw}]}
expect "a missing raw file fails" {[fails {energy::read_raw $work/none.raw}]}

set probe_a {@m.xa.msky130_fd_pr__nfet_01v8[cgg]}
set probe_b {@m.xb.msky130_fd_pr__nfet_01v8[cgg]}
write_file $work/caps.txt "snapshot 0\ntime\[length(time)-1\] = 1.0e-9\n$probe_a = 1e-16\n$probe_b = 2e-16\n"
set read_back [energy::read_snapshots $work/caps.txt [list $probe_a] [list $probe_b]]
expect "snapshot read" {[dict get [lindex $read_back 0 1] $probe_b] == 2e-16}
write_file $work/caps_short.txt "snapshot 0\ntime\[length(time)-1\] = 1.0e-9\n$probe_a = 1e-16\n"
expect "a snapshot without a probe fails" {[fails {energy::read_snapshots $work/caps_short.txt [list $probe_a $probe_b] {}}]}
write_file $work/caps_two.txt "snapshot 0\ntime\[length(time)-1\] = 1.0e-9\n$probe_a = 1e-16\n$probe_b = 2e-16\nsnapshot 1\ntime\[length(time)-1\] = 2.0e-9\n$probe_a = 3e-16\n"
set two [energy::read_snapshots $work/caps_two.txt [list $probe_a] [list $probe_b]]
expect "a fixed probe is carried to later snapshots" {[dict get [lindex $two 1 1] $probe_b] == 2e-16 && [dict get [lindex $two 1 1] $probe_a] == 3e-16}
expect "a fixed probe missing from the first snapshot fails" {[fails {energy::read_snapshots $work/caps_short.txt [list $probe_a] [list $probe_b]}]}
write_file $work/caps_garbled.txt "snapshot 0\ntime\[length(time)-1\] = 1.0e-9\n$probe_a = 1e-16\n$probe_b = nan?\n"
expect "a garbled snapshot fails" {[fails {energy::read_snapshots $work/caps_garbled.txt [list $probe_a $probe_b] {}}]}
write_file $work/caps_empty.txt ""
expect "an empty snapshot file fails" {[fails {energy::read_snapshots $work/caps_empty.txt [list $probe_a] {}}]}

expect "a missing run folder fails" {[catch {exec tclsh $generator table $work/no_run $reads $work/no_commit $work/out.md 2>@1}]}
set status [catch {exec tclsh $generator 2>@1} output options]
expect "wrong arguments print the usage and exit 2" \
    {$status && [lindex [dict get $options -errorcode] 2] == 2 && [string match *usage* $output]}

# ------------------------------------------------------------ worst cycle
# Read data of the read bench's form over three cycles: a write, then two
# reads without a write, each group drawing a constant current that can
# change between them.
set group_names {latch decoder control precharge reference switch sense write array}

proc write_reads {path first second} {
    global group_names
    set channel [open $path w]
    set header "time v(vdd) v(clk) v(xdut.sae) i(vmacro) v(q0) v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)"
    foreach group $group_names { append header " i_$group" }
    puts $channel $header
    for {set i 0} {$i <= 810} {incr i} {
        set t [expr {$i * 0.05}]
        set phase [expr {fmod($t, 10.0)}]
        set clock [expr {$t >= 10 && $phase < 5.0 ? 1.8 : 0.0}]
        set sae [expr {$t >= 20 && $phase >= 1.5 && $phase < 5.5 ? 1.8 : 0.0}]
        set q [expr {$t >= 21.5 ? 1.8 : 0.0}]
        set currents [expr {$t < 30 ? $first : $second}]
        set total 0.0
        foreach current $currents { set total [expr {$total + $current}] }
        set line [format "%.5e 1.8 %g %g %g %g 1.6 1.75" [expr {$t * 1e-9}] $clock $sae [expr {-$total}] $q]
        foreach current $currents { append line " $current" }
        puts $channel $line
    }
    close $channel
}

set light {1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6}
set heavy {9e-6 1e-6 1e-6 1e-6 1e-6 1e-6 2e-6 1e-6 1e-6}
write_reads $work/heavy_first.dat $heavy $light
set worst [energy::measured_split $reads $work/heavy_first.dat 1]
expect "worst read cycle first: cycle 2" {[dict get $worst cycle] == 2}
expect "worst read cycle first: 18 uA for 10 ns" {[near [dict get $worst figures energy_pj] 0.324 0.002]}
expect "worst read cycle first: latch share" {[near [dict get $worst figures energy_latch_pj] 0.162 0.001]}
write_reads $work/heavy_last.dat $light $heavy
set worst [energy::measured_split $reads $work/heavy_last.dat 1]
expect "worst read cycle last: cycle 3" {[dict get $worst cycle] == 3}
expect "worst read cycle last: its clock edge" {[near [dict get $worst clock] 30.0e-9 0.06e-9]}
expect "worst read cycle last: sense share" {[near [dict get $worst figures energy_sense_pj] 0.036 0.001]}

puts "failures = $failures"
exit [expr {$failures > 0}]

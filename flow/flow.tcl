#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl    stock OpenROAD flow run on march_ctrl
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ------------------------------------------------------------ environment
foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $default
    }
}
if {![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    fail "no OpenROAD flow scripts in $::env(FLOW_HOME)"
}

set work    [file join $root build flow]
set log     [file join $work flow.log]
set logs    [file join $work logs sky130hd march_ctrl base]
set reports [file join $work reports sky130hd march_ctrl base]

file delete -force $work
file mkdir $work

# ------------------------------------------------------------ flow
# The tools run in build/flow, so no stray file lands in the flow's own tree.
cd $work
if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        NUM_CORES=2 finish >& $log}]} {
    set handle [open $log]
    set lines  [split [string trimright [read $handle]] "\n"]
    close $handle
    puts stderr [join [lrange $lines end-19 end] "\n"]
    fail "the flow stopped, log in $log"
}

# ------------------------------------------------------------ figures
# One plain number from a metrics file
proc metric {file key} {
    if {![file exists $file]} {
        fail "[file tail $file] was not written"
    }
    set handle [open $file]
    set text   [read $handle]
    close $handle
    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"$key\"\\s*:\\s*($number)\\s*\[,\}\]" $text -> value]} {
        fail "no number for $key in [file tail $file]"
    }
    return $value
}

# Worst setup and hold slack over both corners, from the metrics of the
# final report step (logs/.../6_report.json)
set final       [file join $logs 6_report.json]
set setup_slack [metric $final finish__timing__setup__ws]
set hold_slack  [metric $final finish__timing__hold__ws]

# OpenSTA reports 1e30 when no path is constrained.
foreach slack [list $setup_slack $hold_slack] {
    if {abs($slack) >= 1e29} {
        fail "the final report found no constrained path"
    }
}
set cells       [metric $final finish__design__instance__count__stdcell]
set die_area    [metric $final finish__design__die__area]

# Violations left after the detailed router's last pass, from the metrics
# of the route step (logs/.../5_2_route.json); its list is 5_route_drc.rpt.
if {![file exists [file join $reports 5_route_drc.rpt]]} {
    fail "5_route_drc.rpt was not written"
}
set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} {
    fail "route violation count $violations is not a count"
}

puts "march_ctrl: $cells standard cells, die area $die_area um2"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "route_violations = $violations"

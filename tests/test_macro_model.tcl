#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_macro_model.tcl    known-answer tests of the macro model record
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set recorder [file join $root scripts record_macro_read.tcl]
set work [file join $root build tests macro_model]
file delete -force $work
file mkdir $work
source [file join $root scripts macro_model.tcl]

source [file join [file dirname [info script]] expect.tcl]

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc record {args} {
    global recorder
    set status [catch {exec tclsh $recorder {*}$args 2>@1} output options]
    if {$status} { return [lindex [dict get $options -errorcode] 2] }
    return 0
}

# ------------------------------------------------------------ run files
set printed "Not a sign-off.\nmacro_model tt: t_sae_ns=1.094, model_errors=0, model_access_ns=2.108\n"
set line [macro_model::signoff_line $printed macro_model tt]
expect "figures line: T_SAE" {[dict get $line figures t_sae_ns] eq "1.094"}
expect "figures line: access" {[dict get $line figures model_access_ns] eq "2.108"}
expect "figures line: no failure" {[dict get $line failure] eq ""}
expect "figures line: other corner ignored" {[dict size [dict get [macro_model::signoff_line $printed macro_model ss_cold] figures]] == 0}
set line [macro_model::signoff_line "macro_model ff_hot: command exited with status 1\n" macro_model ff_hot]
expect "failure line: reason kept" {[dict get $line failure] eq "command exited with status 1"}
set line [macro_model::signoff_line "" macro_model ff_hot]
expect "no line: named" {[dict get $line failure] eq "signoff printed no line for macro_model at ff_hot"}

set time_report "\tElapsed (wall clock) time (h:mm:ss or m:ss): %s\n\tMaximum resident set size (kbytes): 2936012\n\tExit status: %d\n"
set measured [macro_model::run_time [format $time_report 6:02.71 0]]
expect "time: minutes" {[dict get $measured wall] eq "6 min 02 s"}
expect "time: memory" {[dict get $measured memory] eq "2.8 GB"}
expect "time: status" {[dict get $measured status] eq "0"}
expect "time: hours" {[dict get [macro_model::run_time [format $time_report 1:25:07 1]] wall] eq "85 min 07 s"}
expect "time: report without status refused" {[fails {macro_model::run_time "Exit status: 0\n"}]}

expect "commit: clean" {[macro_model::commit_of "91c400a\n"] eq "91c400a"}
expect "commit: uncommitted" {[macro_model::commit_of "91c400a\n M Makefile\n"] eq "91c400a (uncommitted changes)"}
expect "commit: no hash refused" {[fails {macro_model::commit_of "fatal: not a git repository\n"}]}

set typical "* tt\n.include /pdk/combined/corners/tt.spice\n.include /pdk/combined/rescap/res_typical__cap_typical.spice\n.temp 27\n.param vdd=1.8\n"
set slow "* ss_cold\n.include /pdk/combined/corners/ss.spice\n.include /pdk/combined/rescap/res_high__cap_high.spice\n.temp -40\n.param vdd=1.62\n"
expect "conditions: typical" {[macro_model::header_conditions $typical] eq "tt, 1.8 V, 27 C"}
expect "conditions: slow with wire" {[macro_model::header_conditions $slow] eq "ss, 1.62 V, -40 C, res high, cap high"}
expect "conditions: no corner" {[macro_model::header_conditions "* tt\n.temp 27\n"] eq ""}

# ------------------------------------------------------------ model runs
# A run folder as signoff leaves it, and one that failed before its decks
proc model_run {name corner printed status {slice extracted}} {
    global work time_report typical
    set run [file join $work $name]
    write_file $run.log $printed
    write_file $run.time [format $time_report 5:40 $status]
    write_file $run.commit "91c400a\n"
    if {$slice ne ""} {
        set folder [file join $run spec macro_model $corner]
        write_file [file join $folder header.spice] $typical
        set cells [expr {$slice eq "extracted" ? "* cells\n* slice, extracted by Magic\n" : "* cells\n"}]
        write_file [file join $folder cells.spice] $cells
    }
    return $run
}

set full "macro_model tt: i_cell_ua=74.25, c_rbl_ff=33.42, dv_ref_mv=189.9, dv_zero_mv=32.97, k_couple=0.09445, t_wl_ns=0.6164, t_wloff_ns=0.912, t_sae_ns=1.094, tau_ns=0.07009, t_q_rise_ns=0.9078, t_q_fall_ns=0.8443, model_errors=0, model_access_ns=2.108\n"
set run [model_run good tt $full 0]
set row [macro_model::run_row $run.log $run.time $run.commit $run tt]
expect "model row: every field" {[lsort [dict keys $row]] eq [lsort $macro_model::fields]}
expect "model row: T_SAE" {[dict get $row t_sae_ns] eq "1.094"}
expect "model row: conditions" {[dict get $row conditions] eq "tt, 1.8 V, 27 C"}
expect "model row: extracted" {[dict get $row slice] eq "extracted"}
expect "model row: not failed" {![macro_model::failed $row]}

set run [model_run schematic tt $full 0 schematic]
set row [macro_model::run_row $run.log $run.time $run.commit $run tt]
expect "schematic slice: failed" {[macro_model::failed $row] && [string match "*no extracted slice" [dict get $row remark]]}

set run [model_run stopped ff_hot "macro_model ff_hot: command exited with status 1\n" 1 ""]
set row [macro_model::run_row $run.log $run.time $run.commit $run ff_hot]
expect "stopped run: failed" {[macro_model::failed $row]}
expect "stopped run: no figures" {[dict get $row t_sae_ns] eq "-" && [dict get $row model_access_ns] eq "-"}
expect "stopped run: conditions unknown" {[dict get $row conditions] eq "not written" && [dict get $row slice] eq "unknown"}

set line [macro_model::format_line $macro_model::fields [dict set row remark "a\tb"]]
expect "line: one field a column" {[llength [split $line "\t"]] == [llength $macro_model::fields]}

# ------------------------------------------------------------ comparison
proc macro_row {corner status errors access} {
    return [dict create corner $corner status $status errors $errors access_ns $access \
        commit 1234567 ended "2026-12-25 12:00 UTC"]
}
set macro_runs [list [macro_row tt 0 0 2.50] [macro_row tt 0 1 2.60] [macro_row ss_cold 0 0 5.00] \
    [macro_row ss_cold 2 - -]]
expect "macro run: newest without errors" {[dict get [macro_model::newest_macro_run $macro_runs tt] access_ns] == 2.50}
expect "macro run: failed run skipped" {[dict get [macro_model::newest_macro_run $macro_runs ss_cold] access_ns] == 5.00}
expect "macro run: none at corner" {[macro_model::newest_macro_run $macro_runs ff_hot] eq ""}
expect "difference: model faster" {[macro_model::difference_pct 2.108 2.50] eq "-15.7"}
expect "difference: model slower" {[macro_model::difference_pct 5.5 5.0] eq "+10.0"}

# ------------------------------------------------------------ recorder
# Runs list and document as the macro read target leaves them, then the
# model runs added beside them
set runs_text "# header\n2026-12-25 12:00 UTC\t91c400a\ttt\ttt, 1.8 V, 27 C\t40 min 00 s\t8.5 GB\t0\textracted\t0\t2.5\t1.1\t0.5\t80\t440\t11\t\n"
write_file $work/doc/macro_read_runs.tsv $runs_text
expect "regenerate without model list: runs" {[record $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 0}
set text [read_file $work/doc/macro_read.md]
expect "regenerate without model list: no model section" {![string match "*Model beside*" $text]}
expect "regenerate without model list: not covered third" {[string match "*## 3 Not covered*" $text]}

set run [model_run recorded tt $full 0]
expect "model run recorded" {[record model $run.log $run.time $run.commit $run tt \
    $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 0}
set runs [macro_model::read_runs $work/doc/macro_model_runs.tsv $macro_model::fields]
expect "model list: started with one line" {[llength $runs] == 1}
set text [read_file $work/doc/macro_read.md]
expect "document: model section third" {[string match "*## 3 Model beside the macro*## 4 Not covered*" $text]}
expect "document: difference" {[string match "*| tt | 2.108 | 0 | 91c400a, * | 2.5 | 91c400a, 2026-12-25 12:00 UTC | -15.7 |*" $text]}
expect "document: macro runs kept" {[string match "*| 2026-12-25 12:00 UTC | 91c400a | tt | 0 | 2.5 |*" $text]}

set run [model_run stopped_recorded ff_hot "macro_model ff_hot: command exited with status 1\n" 1 ""]
expect "failed model run: exit 1" {[record model $run.log $run.time $run.commit $run ff_hot \
    $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 1}
expect "failed model run: recorded" {[llength [macro_model::read_runs $work/doc/macro_model_runs.tsv $macro_model::fields]] == 2}
set text [read_file $work/doc/macro_read.md]
expect "failed model run: listed, not compared" {[string match "*| ff_hot | not written | unknown |*" $text]
    && ![string match "*| ff_hot | - |*" $text]}

expect "regenerate with model list" {[record $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 0
    && [read_file $work/doc/macro_read.md] eq $text}

set run [file join $work macro_tt]
write_file $run.log "macro_read tt: errors=0, access_ns=2.4, sae_to_q_ns=1.0, side_margin_ns=0.6, dv_read0_mv=81, dv_read1_mv=430, energy_pj=11.2\n"
write_file $run.time [format $time_report 41:10 0]
write_file $run.commit "91c400a\n"
write_file [file join $run spec macro_read tt run.sp] "* run at tt, 1.8 V, 27 C\n"
write_file [file join $run spec macro_read tt cells.spice] "* cells\n* slice, extracted by Magic\n"
expect "macro run recorded" {[record $run.log $run.time $run.commit $run tt \
    $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 0}
set text [read_file $work/doc/macro_read.md]
expect "macro run: newest compared" {[string match "*| 2.4 | 91c400a, * | -12.2 |*" $text]}

write_file $work/doc/macro_model_runs.tsv "2026-12-25\ttt\n"
expect "garbled model list refused" {[record $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 1}
expect "usage refused" {[record model $work/doc/macro_read_runs.tsv $work/doc/macro_read.md] == 2}

puts "failures = $failures"
exit [expr {$failures > 0}]

#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# record_macro_read.tcl    records a macro read run in doc/macro_read.md
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/record_macro_read.tcl LOG TIME COMMIT RUN CORNER RUNS OUTPUT
#        tclsh scripts/record_macro_read.tcl model LOG TIME COMMIT RUN CORNER RUNS OUTPUT
#        tclsh scripts/record_macro_read.tcl RUNS OUTPUT
#
# LOG is what signoff sim printed, TIME the report of /usr/bin/time -v around
# it, COMMIT the short hash of HEAD and git's porcelain status taken before
# the run, RUN its output folder. The run is added as one line to RUNS, a
# tab-separated list of every run so far, and OUTPUT is written from that
# list. A failed run is recorded too, and the script then exits 1. With RUNS
# and OUTPUT alone, OUTPUT is only written again.
#
# With model, the run is one of bench macro_model and its line goes to
# macro_model_runs.tsv beside RUNS. Whenever that list exists, OUTPUT places
# the model beside the macro's reads.

source [file join [file dirname [info script]] macro_model.tcl]

set recording none
if {[llength $argv] == 2} {
    lassign $argv runs_path output_path
} elseif {[llength $argv] == 7} {
    lassign $argv log_path time_path commit_path run_path corner runs_path output_path
    set recording macro
} elseif {[llength $argv] == 8 && [lindex $argv 0] eq "model"} {
    lassign $argv - log_path time_path commit_path run_path corner runs_path output_path
    set recording model
} else {
    puts stderr "usage: record_macro_read.tcl \[model\] LOG TIME COMMIT RUN CORNER RUNS OUTPUT, or RUNS OUTPUT"
    exit 2
}
set model_runs_path [file join [file dirname $runs_path] macro_model_runs.tsv]

set bench macro_read

# Columns of the runs list, in order
set run_fields {ended commit corner conditions wall memory status slice
    errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv energy_pj
    remark}

proc checked {script} {
    if {[catch {uplevel 1 $script} result]} {
        puts stderr "record_macro_read: $result"
        exit 1
    }
    return $result
}

proc read_text {path} {
    return [checked {macro_model::read_text $path}]
}

# ------------------------------------------------------------ model run
# The list is started with its header when the first model run is added
if {$recording eq "model"} {
    set row [checked {macro_model::run_row $log_path $time_path $commit_path $run_path $corner}]
    if {![file exists $model_runs_path]} {
        set rule "# [string repeat - 75]"
        set channel [open $model_runs_path w]
        puts $channel "$rule\n# [file tail $model_runs_path]    every macro_model run, one line each\n$rule\n#"
        puts $channel "# Lines are added by scripts/record_macro_read.tcl. Fields, tab-separated: [join $macro_model::fields {, }]."
        close $channel
    }
    macro_model::append_line $model_runs_path $macro_model::fields $row
}

# ------------------------------------------------------------ macro run
if {$recording eq "macro"} {
    set line [macro_model::signoff_line [read_text $log_path] $bench $corner]
    set figures [dict get $line figures]
    set failure [dict get $line failure]
    set row [checked {macro_model::run_time [read_text $time_path]}]
    dict set row ended [clock format [file mtime $time_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    # ------------------------------------------------------------ run deck
    # A run that failed early may have no deck, so its conditions stay unknown.
    set run_folder [file join $run_path spec $bench $corner]
    set conditions "not written"
    set slice "unknown"
    if {[file readable [file join $run_folder run.sp]]} {
        if {[regexp {^\* run at ([^\n]+)} [read_text [file join $run_folder run.sp]] -> text]} {
            set conditions $text
        }
    }
    if {[file readable [file join $run_folder cells.spice]]} {
        set slice [macro_model::slice_of [read_text [file join $run_folder cells.spice]]]
        if {$slice ne "extracted"} {
            set failure [string trimleft "$failure; the run's cells.spice holds no extracted slice" "; "]
        }
    }
    set commit [checked {macro_model::commit_of [read_text $commit_path]}]

    # ------------------------------------------------------------ runs list
    dict set row commit $commit
    dict set row corner $corner
    dict set row conditions $conditions
    dict set row slice $slice
    dict set row remark $failure
    foreach name {errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv energy_pj} {
        dict set row $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
    }
    macro_model::append_line $runs_path $run_fields $row
}

set runs [checked {macro_model::read_runs $runs_path $run_fields}]
set model_runs {}
if {[file exists $model_runs_path]} {
    set model_runs [checked {macro_model::read_runs $model_runs_path $macro_model::fields}]
}

# ------------------------------------------------------------ record
set text "<!-- Generated by scripts/record_macro_read.tcl from [file tail $runs_path]. Do not edit by hand. -->\n\n"
append text "# sacrbl 32 by 32 macro reads\n\n"
append text "The whole macro netlist (64 words by 16 bits, 16 column pairs of 32 rows, the slice\n"
append text "placed in every pair) is run through benches/macro/macro_read.seq by `make macro-read`,\n"
append text "one signoff sim of benches/macro/macro.toml a corner. The slice is simulated from its\n"
append text "extracted layout and the other blocks from their schematics. The figures are those\n"
append text "that benches/read_check.tcl printed for the run, over 16 bits, and every run is kept,\n"
append text "failures too.\n\n"

append text "## 1 Figures\n\n"
append text "Each run's figures are listed below, newest last. A read counts as an error when a bit\n"
append text "of Q is wrong at the end of its cycle, moves outside a sense window, or moves away from\n"
append text "its value inside one (the last from commit 89d23b6 on). SAE to Q is the latest Q edge\n"
append text "after SAE, and the side margin the least time by which the steering side line was\n"
append text "within 10% of its new level before SAE, held until SAE fell.\n\n"
append text "| Ended | Commit | Corner | Errors | Access (ns) | SAE to Q (ns) | Side margin (ns) | dv_read0 (mV) | dv_read1 (mV) | Energy, 16 bits (pJ) |\n"
append text "|---|---|---|---|---|---|---|---|---|---|\n"
foreach run $runs {
    set cells {}
    foreach field {ended commit corner errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv energy_pj} {
        lappend cells [dict get $run $field]
    }
    append text "| [join $cells { | }] |\n"
}

append text "\n## 2 Runs\n\n"
append text "Each run's conditions, time and memory are listed below.\n\n"
append text "| Ended | Corner | Conditions | Slice | Wall time | Peak memory | Exit status | Remark |\n"
append text "|---|---|---|---|---|---|---|---|\n"
foreach run $runs {
    set cells {}
    foreach field {ended corner conditions slice wall memory status remark} {
        lappend cells [dict get $run $field]
    }
    append text "| [join $cells { | }] |\n"
}

append text "\n"
set section 3
if {[file exists $model_runs_path]} {
    append text [macro_model::section $model_runs $runs $section]
    incr section
}

append text "## $section Not covered\n\n"
append text "Each run covers one corner and no mismatch. Only rows 0, 1, 9, 17, 30 and 31 are\n"
append text "written and read, and the other rows hold 0 throughout. The slice is extracted with\n"
append text "capacitance only, and the rows outside each pair's tile and the wordlines carry lumped\n"
append text "wire capacitance without resistance. The timing is that of the sequence (10 ns cycle,\n"
append text "inputs changed 1.5 ns after or 1.0 ns before a rising edge), not a search for minima.\n"
append text "No specification row is judged on these runs, and their energy is that of a 16-bit\n"
append text "read, not of the 8-bit bench read that the read energy row names.\n"
if {[file exists $model_runs_path]} {
    append text "\nThe model's runs cover the same corners without mismatch. The model testbench sets\n"
    append text "every input 2 ns before the rising edge and counts errors and access on Q\[0\] alone,\n"
    append text "so the late input changes of the sequence are not modelled, and the model's access\n"
    append text "is that of bit 0 where the macro's is the latest of 16 bits.\n"
}

set channel [open $output_path w]
puts -nonewline $channel $text
close $channel

if {$recording eq "macro" && ($failure ne "" || [dict get $row errors] ne "0")} { exit 1 }
if {$recording eq "model" && [macro_model::failed $row]} { exit 1 }

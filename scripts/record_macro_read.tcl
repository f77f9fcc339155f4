#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# record_macro_read.tcl    records a macro read run in doc/macro_read.md
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/record_macro_read.tcl LOG TIME COMMIT RUN CORNER RUNS OUTPUT
#        tclsh scripts/record_macro_read.tcl RUNS OUTPUT
#
# LOG is what signoff sim printed, TIME the report of /usr/bin/time -v around
# it, COMMIT the short hash of HEAD and git's porcelain status taken before
# the run, RUN its output folder. The run is added as one line to RUNS, a
# tab-separated list of every run so far, and OUTPUT is written from that
# list. A failed run is recorded too, and the script then exits 1. With RUNS
# and OUTPUT alone, OUTPUT is only written again.

if {[llength $argv] == 2} {
    lassign $argv runs_path output_path
    set adding 0
} elseif {[llength $argv] == 7} {
    lassign $argv log_path time_path commit_path run_path corner runs_path output_path
    set adding 1
} else {
    puts stderr "usage: record_macro_read.tcl LOG TIME COMMIT RUN CORNER RUNS OUTPUT, or RUNS OUTPUT"
    exit 2
}

set bench macro_read

# Columns of the runs list, in order
set run_fields {ended commit corner conditions wall memory status slice
    errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv energy_pj
    remark}

proc read_text {path} {
    if {![file readable $path]} {
        puts stderr "record_macro_read: $path missing"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {$adding} {
    # ------------------------------------------------------------ signoff's line
    # A run's line reads "name=value, ..." and anything else after the colon is
    # signoff's reason for a failed run.
    set figures {}
    set failure ""
    foreach line [split [read_text $log_path] "\n"] {
        if {![regexp "^$bench $corner: (.*)\$" $line -> rest]} continue
        if {[regexp {^[a-z0-9_]+=} $rest]} {
            foreach pair [split $rest ,] {
                lassign [split [string trim $pair] =] name value
                dict set figures $name $value
            }
        } else {
            set failure $rest
        }
    }
    if {[dict size $figures] == 0 && $failure eq ""} {
        set failure "signoff printed no line for $bench at $corner"
    }

    # ------------------------------------------------------------ time and memory
    set time_text [read_text $time_path]
    foreach {key pattern} {
        wall   {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)}
        rss_kb {Maximum resident set size \(kbytes\): ([0-9]+)}
        status {Exit status: ([0-9]+)}
    } {
        if {![regexp $pattern $time_text -> value]} {
            puts stderr "record_macro_read: $time_path holds no $key line"
            exit 1
        }
        set measured($key) $value
    }
    set clock_fields [split $measured(wall) :]
    if {[llength $clock_fields] == 3} {
        lassign $clock_fields hours minutes seconds
    } else {
        set hours 0
        lassign $clock_fields minutes seconds
    }
    set seconds [expr {3600 * [scan $hours %d] + 60 * [scan $minutes %d] + [scan $seconds %f]}]
    set wall_text [format "%d min %02d s" [expr {int($seconds) / 60}] [expr {int($seconds) % 60}]]
    set memory_text [format "%.1f GB" [expr {$measured(rss_kb) / 1048576.0}]]
    set run_date [clock format [file mtime $time_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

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
        if {[regexp {\n\* slice, extracted by Magic\n} [read_text [file join $run_folder cells.spice]]]} {
            set slice extracted
        } else {
            set slice schematic
            set failure [string trimleft "$failure; the run's cells.spice holds no extracted slice" "; "]
        }
    }

    # The commit is taken before the run, because a long run can outlast it
    set commit_lines [split [string trim [read_text $commit_path]] "\n"]
    set commit [lindex $commit_lines 0]
    if {![regexp {^[0-9a-f]{7,}$} $commit]} {
        puts stderr "record_macro_read: $commit_path does not start with a commit hash"
        exit 1
    }
    if {[llength $commit_lines] > 1} { append commit " (uncommitted changes)" }

    # ------------------------------------------------------------ runs list
    set row [dict create ended $run_date commit $commit corner $corner conditions $conditions \
        wall $wall_text memory $memory_text status $measured(status) slice $slice remark $failure]
    foreach name {errors access_ns sae_to_q_ns side_margin_ns dv_read0_mv dv_read1_mv energy_pj} {
        dict set row $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
    }
    set line {}
    foreach field $run_fields {
        lappend line [string map {"\t" " " "\n" " "} [dict get $row $field]]
    }
    set channel [open $runs_path a]
    puts $channel [join $line "\t"]
    close $channel
}

set runs {}
set line_number 0
foreach text [split [read_text $runs_path] "\n"] {
    incr line_number
    if {$text eq "" || [string index $text 0] eq "#"} continue
    set values [split $text "\t"]
    if {[llength $values] != [llength $run_fields]} {
        puts stderr "record_macro_read: $runs_path:$line_number: [llength $values] fields, [llength $run_fields] expected"
        exit 1
    }
    set run {}
    foreach field $run_fields value $values { dict set run $field $value }
    lappend runs $run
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

append text "\n## 3 Not covered\n\n"
append text "Each run covers one corner and no mismatch. Only rows 0, 1, 9, 17, 30 and 31 are\n"
append text "written and read, and the other rows hold 0 throughout. The slice is extracted with\n"
append text "capacitance only, and the rows outside each pair's tile and the wordlines carry lumped\n"
append text "wire capacitance without resistance. The timing is that of the sequence (10 ns cycle,\n"
append text "inputs changed 1.5 ns after or 1.0 ns before a rising edge), not a search for minima.\n"
append text "No specification row is judged on these runs, and their energy is that of a 16-bit\n"
append text "read, not of the 8-bit bench read that the read energy row names.\n"

set channel [open $output_path w]
puts -nonewline $channel $text
close $channel

if {$adding && ($failure ne "" || [dict get $row errors] ne "0")} { exit 1 }

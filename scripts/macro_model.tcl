# ---------------------------------------------------------------------------
# macro_model.tcl    model runs beside the whole macro's reads
# ---------------------------------------------------------------------------

namespace eval macro_model {
    # Columns of the model runs list, in order
    variable fields {ended commit corner conditions wall memory status slice
        i_cell_ua c_rbl_ff dv_ref_mv dv_zero_mv k_couple t_wl_ns t_wloff_ns t_sae_ns
        tau_ns t_q_rise_ns t_q_fall_ns model_errors model_access_ns remark}

    # Printed figures of bench macro_model, with the model's parameter names
    variable parameters {
        i_cell_ua       I_CELL      uA
        c_rbl_ff        C_RBL       fF
        dv_ref_mv       DV_REF      mV
        dv_zero_mv      DV_ZERO     mV
        k_couple        K_COUPLE    {}
        t_wl_ns         T_WL        ns
        t_wloff_ns      T_WLOFF     ns
        t_sae_ns        T_SAE       ns
        tau_ns          TAU         ns
        t_q_rise_ns     T_Q_RISE    ns
        t_q_fall_ns     T_Q_FALL    ns
    }
    variable results {model_errors model_access_ns}
}

proc macro_model::read_text {path} {
    if {![file readable $path]} { error "$path missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------ run files
# A bench's line reads "name=value, ..." and anything else after the colon
# is signoff's reason for a failed run.
proc macro_model::signoff_line {text bench corner} {
    set figures {}
    set failure ""
    foreach line [split $text "\n"] {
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
    return [dict create figures $figures failure $failure]
}

proc macro_model::run_time {text} {
    foreach {key pattern} {
        wall   {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)}
        rss_kb {Maximum resident set size \(kbytes\): ([0-9]+)}
        status {Exit status: ([0-9]+)}
    } {
        if {![regexp $pattern $text -> value]} { error "no $key line in the time report" }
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
    return [dict create \
        wall   [format "%d min %02d s" [expr {int($seconds) / 60}] [expr {int($seconds) % 60}]] \
        memory [format "%.1f GB" [expr {$measured(rss_kb) / 1048576.0}]] \
        status $measured(status)]
}

# The commit is taken before the run, because a long run can outlast it
proc macro_model::commit_of {text} {
    set lines [split [string trim $text] "\n"]
    set commit [lindex $lines 0]
    if {![regexp {^[0-9a-f]{7,}$} $commit]} { error "the commit file does not start with a commit hash" }
    if {[llength $lines] > 1} { append commit " (uncommitted changes)" }
    return $commit
}

# Conditions from the corner's header, which a bench run by command keeps in
# place of a run deck. A run that failed early has neither.
proc macro_model::header_conditions {text} {
    if {![regexp {/corners/(\w+)\.spice} $text -> process]} { return "" }
    if {![regexp -line {^\.param vdd=(\S+)} $text -> vdd]} { return "" }
    if {![regexp -line {^\.temp (\S+)} $text -> temperature]} { return "" }
    set conditions "$process, $vdd V, $temperature C"
    if {[regexp {/rescap/res_(\w+?)__cap_(\w+?)\.spice} $text -> resistance capacitance]
            && "$resistance $capacitance" ne "typical typical"} {
        append conditions ", res $resistance, cap $capacitance"
    }
    return $conditions
}

proc macro_model::slice_of {text} {
    return [expr {[regexp {\n\* slice, extracted by Magic\n} $text] ? "extracted" : "schematic"}]
}

# ------------------------------------------------------------ model run
proc macro_model::run_row {log_path time_path commit_path run_path corner} {
    variable parameters
    variable results

    set line [signoff_line [read_text $log_path] macro_model $corner]
    set figures [dict get $line figures]
    set failure [dict get $line failure]
    set row [run_time [read_text $time_path]]
    dict set row ended [clock format [file mtime $time_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    dict set row commit [commit_of [read_text $commit_path]]
    dict set row corner $corner

    set folder [file join $run_path spec macro_model $corner]
    dict set row conditions "not written"
    dict set row slice unknown
    set header [file join $folder header.spice]
    if {[file readable $header]} {
        set conditions [header_conditions [read_text $header]]
        if {$conditions ne ""} { dict set row conditions $conditions }
    }
    set cells [file join $folder cells.spice]
    if {[file readable $cells]} {
        dict set row slice [slice_of [read_text $cells]]
        if {[dict get $row slice] ne "extracted"} {
            append failure "; the run's cells.spice holds no extracted slice"
        }
    }

    set names $results
    foreach {name label unit} $parameters { lappend names $name }
    foreach name $names {
        dict set row $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
    }
    if {[dict size $figures] > 0 && [dict get $row model_access_ns] eq "-"} {
        append failure "; no model_access_ns"
    }
    dict set row remark [string trimleft $failure "; "]
    return $row
}

proc macro_model::failed {row} {
    return [expr {[dict get $row remark] ne "" || [dict get $row status] ne "0"
        || [dict get $row model_errors] ne "0"}]
}

# ------------------------------------------------------------ runs lists
proc macro_model::format_line {columns row} {
    set values {}
    foreach field $columns {
        lappend values [string map {"\t" " " "\n" " "} [dict get $row $field]]
    }
    return [join $values "\t"]
}

proc macro_model::append_line {path columns row} {
    set channel [open $path a]
    puts $channel [format_line $columns $row]
    close $channel
}

proc macro_model::read_runs {path columns} {
    set runs {}
    set line_number 0
    foreach text [split [read_text $path] "\n"] {
        incr line_number
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set values [split $text "\t"]
        if {[llength $values] != [llength $columns]} {
            error "$path:$line_number: [llength $values] fields, [llength $columns] expected"
        }
        set run {}
        foreach field $columns value $values { dict set run $field $value }
        lappend runs $run
    }
    return $runs
}

# ------------------------------------------------------------ comparison
# The newest run at a corner that printed its parameter set, and the newest
# whole-macro read there with no error and an access figure
proc macro_model::newest_model_run {runs corner} {
    set found {}
    foreach run $runs {
        if {[dict get $run corner] eq $corner && [string is double -strict [dict get $run t_sae_ns]]} {
            set found $run
        }
    }
    return $found
}

proc macro_model::newest_macro_run {runs corner} {
    set found {}
    foreach run $runs {
        if {[dict get $run corner] eq $corner && [dict get $run status] eq "0"
                && [dict get $run errors] eq "0" && [string is double -strict [dict get $run access_ns]]} {
            set found $run
        }
    }
    return $found
}

proc macro_model::difference_pct {model macro} {
    return [format "%+.1f" [expr {($model - $macro) / $macro * 100}]]
}

proc macro_model::corners_of {runs} {
    set corners {}
    foreach run $runs {
        if {[dict get $run corner] ni $corners} { lappend corners [dict get $run corner] }
    }
    return $corners
}

proc macro_model::table_row {cells} {
    return "| [join $cells { | }] |\n"
}

proc macro_model::section {model_runs macro_runs number} {
    variable parameters

    set text "## $number Model beside the macro\n\n"
    append text "The behavioural model (model/sacrbl_model.sv) takes its parameters from a transistor\n"
    append text "run. For the macro they are measured on the one-pair top with the loads of the 15 absent\n"
    append text "pairs on every control line (netlist/onepair_macro.sp), and the model then reads\n"
    append text "benches/macro/macro_read.seq. Each corner is one signoff sim of bench macro_model of\n"
    append text "benches/macro/macro.toml, run by `make macro-model`, and every run is kept in\n"
    append text "macro_model_runs.tsv, failures too. The model's access is judged only on the plain\n"
    append text "one-pair top (row model_access of the model bench), and no specification row is\n"
    append text "judged on the comparison below.\n\n"

    set corners [corners_of $model_runs]
    set shown {}
    foreach corner $corners {
        set run [newest_model_run $model_runs $corner]
        if {$run ne ""} { lappend shown $corner $run }
    }
    if {[llength $shown] == 0} {
        append text "No model run has printed a parameter set yet.\n\n"
    } else {
        append text "### $number.1 Parameter set\n\n"
        append text "The parameter set of the newest run at each corner is given below, as the bench printed\n"
        append text "it. Every value is measured on transistors, with the slice as given in the last row\n"
        append text "and the other blocks from their schematics.\n\n"
        set header {Parameter}
        foreach {corner run} $shown { lappend header $corner }
        append text [table_row $header] "|[string repeat ---| [llength $header]]\n"
        foreach {name label unit} $parameters {
            set cells [list [expr {$unit eq "" ? $label : "$label ($unit)"}]]
            foreach {corner run} $shown { lappend cells [dict get $run $name] }
            append text [table_row $cells]
        }
        foreach {label field} {Commit commit Ended ended Slice slice} {
            set cells [list $label]
            foreach {corner run} $shown { lappend cells [dict get $run $field] }
            append text [table_row $cells]
        }

        append text "\n### $number.2 Access\n\n"
        append text "The model's access with that parameter set is compared below with the newest whole-macro\n"
        append text "read at the same corner that ran without an error (section 1, transistors with the\n"
        append text "extracted slice in every pair). The difference is that of the model from the macro.\n"
    append text "The newest macro read can be of an earlier design than the model's run, so both\n"
    append text "commits are given.\n"
        append text "The bench prints no parameter set of the plain one-pair top, so its T_SAE and access\n"
        append text "at each corner are those of the model bench in the sign-off run and are not repeated\n"
        append text "here.\n\n"
        append text "| Corner | Model access (ns) | Model errors | Model run | Macro access (ns) | Macro run | Difference (%) |\n"
        append text "|---|---|---|---|---|---|---|\n"
        foreach {corner run} $shown {
            set model_access [dict get $run model_access_ns]
            set macro [newest_macro_run $macro_runs $corner]
            if {$macro eq ""} {
                set macro_access "none without errors"
                set macro_run "-"
                set difference "-"
            } else {
                set macro_access [dict get $macro access_ns]
                set macro_run "[dict get $macro commit], [dict get $macro ended]"
                set difference [expr {[string is double -strict $model_access]
                    ? [difference_pct $model_access $macro_access] : "-"}]
            }
            append text [table_row [list $corner $model_access [dict get $run model_errors] \
                "[dict get $run commit], [dict get $run ended]" $macro_access $macro_run $difference]]
        }
        append text "\n"
    }

    append text "### $number.[expr {[llength $shown] ? 3 : 1}] Model runs\n\n"
    append text "Each model run's conditions, time and memory are listed below, newest last.\n\n"
    append text "| Ended | Commit | Corner | Conditions | Slice | Wall time | Peak memory | Exit status | Remark |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach run $model_runs {
        set cells {}
        foreach field {ended commit corner conditions slice wall memory status remark} {
            lappend cells [dict get $run $field]
        }
        append text [table_row $cells]
    }
    append text "\n"
    return $text
}

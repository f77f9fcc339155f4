#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_bench.tcl    model parameters from transistors, model against them
# ---------------------------------------------------------------------------
#
# Usage, from the project's root, under signoff (it sets SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD):
#   tclsh benches/model/model_bench.tcl [macro]
#
# With macro, the timing is measured on the one-pair top with its control
# lines loaded as the macro's, and the model reads the macro read sequence.
# That parameter set is compared with the whole macro's reads outside CI,
# so no transistor read, offset search or March C- is run.

set root [pwd]
source [file join $root benches read_check.tcl]

set macro [expr {[lindex $argv 0] eq "macro"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$macro)} {
    puts stderr "usage: model_bench.tcl \[macro\]"
    exit 2
}

# Search and sampling settings
set test_current     4e-6
set offset_copies    8
set offset_seed      11
set offset_steps     6
set offset_range     0.03
set model_seed       1

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set work   [file normalize $env(SIGNOFF_DIR)]
set env(SIGNOFF_NETLIST) [file normalize $env(SIGNOFF_NETLIST)]
set env(SIGNOFF_HEADER)  [file normalize $env(SIGNOFF_HEADER)]
set vdd    $env(SIGNOFF_VDD)

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set header [read_text $env(SIGNOFF_HEADER)]

# ------------------------------------------------------------ decks
# A deck is the corner's header, the bench's cells, then a bench body. A
# parameter that the header sets (a corner's wire_scale) is taken out of the
# body, so that the corner's value holds.
proc deck_text {title body header_text} {
    global root env
    set fixed [regexp -all -inline -line {^\.param\s+(\w+)\s*=} $header_text]
    set names {}
    foreach {whole name} $fixed { lappend names [string tolower $name] }
    set lines {}
    foreach line [split [string map [list \$ROOT $root] $body] "\n"] {
        if {[regexp {^\.param\s+(\w+)\s*=\S+\s*$} $line -> name] && [string tolower $name] in $names} continue
        lappend lines $line
    }
    return "* $title\n$header_text\n.include \"$env(SIGNOFF_NETLIST)\"\n[join $lines \n]\n"
}

# A run either waits for ngspice or goes on beside it; finish_spice waits,
# and fails on a non-zero exit or an error in the log.
proc start_spice {name text} {
    global work
    cd $work
    set deck [file join $work $name.sp]
    write_text $deck $text
    if {[catch {open |[list ngspice -b $deck >& [file join $work $name.log]] w} channel]} {
        fail "cannot start ngspice on $name: $channel"
    }
    return $channel
}

proc finish_spice {name channel} {
    global work
    set log [file join $work $name.log]
    if {[catch {close $channel} message]} { fail "ngspice stopped on $name: $message (see $log)" }
    set output [read_text $log]
    foreach pattern {{(?i)^\s*error\b} {(?i)timestep too small} {(?i)simulation\(s\) aborted}
                     {(?i)interrupted due to error} {(?i)warning\s*:\s*ic on non-existent node}} {
        if {[regexp -line -- $pattern $output line]} { fail "$name: $line (see $log)" }
    }
    return $output
}

proc run_spice {name text} {
    return [finish_spice $name [start_spice $name $text]]
}

proc body_of {path} {
    set text [read_text $path]
    # the template's title line becomes a comment under the deck's own
    return "*[string range $text 1 end]"
}

# ------------------------------------------------------------ cycle times
proc edge_times {edge} {
    global vdd
    set half [expr {$vdd / 2}]
    set clock [first_crossing v(clk) $half 1 [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
    set sae   [first_crossing v(xdut.sae) $half 1 $edge [expr {$edge + 5e-9}]]
    set share [first_crossing v(xdut.c_share) $half 1 $edge [expr {$edge + 5e-9}]]
    set rise  [first_crossing v(xdut.rwl9) $half 1 $edge [expr {$edge + 5e-9}]]
    set fall  [first_crossing v(xdut.rwl9) $half 0 $edge [expr {$edge + 5e-9}]]
    foreach name {clock sae share rise fall} {
        if {[set $name] eq ""} { fail "characterise: no $name edge after [expr {$edge * 1e9}] ns" }
    }
    return [list $clock $sae $share $rise $fall]
}

# ============================================================ transistor read
# The short read of the slice_read cycles needs nothing from the runs below,
# so it runs beside them, on a thread of its own.
set read_sequence [file join $root benches slice_read.seq]
if {!$macro} {
    set body [body_of [file join $root benches slice_read.sp]]
    set body [regsub -line {^\.include \$ROOT/netlist/slice\.sp\s*$} $body {}]
    set transistor_run [start_spice transistor_read [deck_text "transistor read at $env(SIGNOFF_CORNER)" $body $header]]
}

# ============================================================ characterise
set sequence [file join $root benches model characterise.seq]
set body [body_of [file join $root benches model characterise.sp]]
set body [regsub -line {^\.param itest=\S+} $body ".param itest=$test_current"]
if {$macro} {
    set loaded [regsub -line {^\.include \$ROOT/netlist/onepair\.sp\s*$} $body \
        ".include \$ROOT/netlist/pair_load.sp\n.include \$ROOT/netlist/onepair_macro.sp"]
    set loaded [regsub -line {^(XDUT .*) onepair\s*$} $loaded {\1 onepair_macro}]
    if {[regexp -all {onepair_macro} $loaded] != 2} { fail "characterise.sp: no one-pair top to load as the macro's" }
    set body $loaded
}
run_spice characterise [deck_text "characterise at $env(SIGNOFF_CORNER)" $body $header]
load_waveforms [file join $work characterise.dat]

set period $sequence::period
set idle_edge ""
set read1 ""
set read0 ""
set k 0
foreach cycle [sequence::read_file $sequence] {
    incr k
    set read [dict get $cycle read]
    if {$read eq "-" && [dict get $cycle write] eq "-" && $idle_edge eq ""} {
        set idle_edge [expr {$k * $period}]
    } elseif {$read ne "-" && [lindex $read 0] == 9} {
        if {[dict get $cycle expect] eq "1" && $read1 eq ""} { set read1 [list [expr {$k * $period}] [lindex $read 1]] }
        if {[dict get $cycle expect] eq "0" && $read0 eq ""} { set read0 [list [expr {$k * $period}] [lindex $read 1]] }
    }
}
if {$idle_edge eq "" || $read1 eq "" || $read0 eq ""} {
    fail "characterise.seq needs an idle cycle and reads of 1 and 0 on row 9"
}
if {[lindex $read1 1] != 0} { fail "characterise.seq: the read of 1 must be on the left column, where the probe sits" }

proc lines_of {side} {
    return [expr {$side ? {v(xdut.xp0.rbl_r) v(xdut.xp0.rbl_l)} : {v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)}}]
}

# Read bitline capacitance from its slope under the known current
set from [expr {$idle_edge + 1.5e-9}]
set to   [expr {$idle_edge + 3.5e-9}]
set slope [expr {([value_at v(xdut.xp0.rbl_l) $to] - [value_at v(xdut.xp0.rbl_l) $from]) / ($to - $from)}]
if {$slope >= 0} { fail "characterise: the left bitline does not fall under the test current" }
set c_rbl_ff [expr {$test_current / -$slope * 1e15}]

# Read of 1: cell current, wordline and SAE timing, reference coupling
lassign $read1 edge side
lassign [edge_times $edge] clock sae share rise fall
lassign [lines_of $side] read_line reference_line
set precharge_1 [value_at $read_line $share]
set read_drop_1 [expr {$precharge_1 - [value_at $read_line $sae]}]
set reference_drop_1 [expr {$precharge_1 - [value_at $reference_line $sae]}]
set cell_charge_fc [expr {[integral @m.xdut.xp0.xl9.xrd.msky130_fd_pr__nfet_01v8\[id\] $clock $sae] * 1e15}]
set t_wl_ns    [expr {($rise - $clock) * 1e9}]
set t_wloff_ns [expr {($fall - $clock) * 1e9}]
set t_sae_ns   [expr {($sae - $clock) * 1e9}]
if {$t_wloff_ns <= $t_wl_ns} { fail "characterise: wordline pulse of no width" }
set i_cell_ua [expr {$cell_charge_fc / ($t_wloff_ns - $t_wl_ns)}]

# Read of 0: droop of the read bitline and the reference drop
lassign $read0 edge side
lassign [edge_times $edge] clock sae share rise fall
lassign [lines_of $side] read_line reference_line
set precharge_0 [value_at $read_line $share]
set dv_zero_mv [expr {($precharge_0 - [value_at $read_line $sae]) * 1e3}]
set dv_ref_mv  [expr {($precharge_0 - [value_at $reference_line $sae]) * 1e3}]
set k_couple   [expr {($reference_drop_1 - $dv_ref_mv / 1e3) / $read_drop_1}]
set reference_level [expr {$precharge_0 - $dv_ref_mv / 1e3}]

# ============================================================ regeneration
set body [body_of [file join $root benches model regeneration.sp]]
set body [regsub -line {^\.param vcm=\S+} $body ".param vcm=$reference_level"]
set output [run_spice regeneration [deck_text "regeneration at $env(SIGNOFF_CORNER)" $body $header]]
set delays {}
foreach {whole dv rise_ns fall_ns} [regexp -all -inline -line {^regeneration dv_mv (\S+) rise_ns (\S+) fall_ns (\S+)} $output] {
    lappend delays [list [expr {$dv / 1e3}] $rise_ns $fall_ns]
}
if {[llength $delays] != 2} { fail "regeneration: [llength $delays] of 2 results" }
lassign $delays small large
lassign $small dv_small rise_small fall_small
lassign $large dv_large rise_large fall_large
if {![string is double -strict $rise_small] || ![string is double -strict $fall_large]} { fail "regeneration: unparsed delay" }
set span [expr {log($dv_large / $dv_small)}]
set tau_ns [expr {(($rise_small - $rise_large) + ($fall_small - $fall_large)) / (2 * $span)}]
if {$tau_ns <= 0} { fail "regeneration: no slower decision at the smaller difference" }
set t_q_rise_ns [expr {$rise_large - $tau_ns * log($vdd / $dv_large)}]
set t_q_fall_ns [expr {$fall_large - $tau_ns * log($vdd / $dv_large)}]

# ============================================================ offset
# One run holds every sample: each copy of the slice draws its own mismatch,
# and the binary searches of all copies step together.
proc offset_deck {copies steps range level} {
    set text {}
    append text ".include \$ROOT/netlist/column_load.sp\n"
    append text "Vdd    VDD 0 {vdd}\nVbench VB  0 {vdd}\nVground VSS 0 0\n.param wire_scale=1\n"
    append text ".csparam vh={vdd/2}\n.csparam vref=$level\n"
    append text "Vrel   REL 0 PULSE({vdd} 0 0.4n 50p 50p 10n 20n)\n"
    append text "Vsae   SAE_IN 0 PULSE(0 {vdd} 0.9n 100p 100p 5n 10n)\n"
    append text ".model release sw vt={vdd/2} vh=0.1 ron=1k roff=1e13\n"
    set ic {}
    for {set k 0} {$k < $copies} {incr k} {
        append text "\n* copy $k\n"
        append text "Vbll$k BLL$k 0 DC $level\nVblr$k BLR$k 0 DC $level\n"
        append text "Sbll$k BLL$k RBL_L$k REL 0 release\nSblr$k BLR$k RBL_R$k REL 0 release\n"
        append text "XPRE$k RBL_L$k RBL_R$k VDD VDD precharge\n"
        append text "XLOAD$k RBL_L$k RBL_R$k VDD VDD VDD VDD RVSS_L$k RVSS_R$k VDD VSS column_load\n"
        append text "XBSAE$k SAE_IN 0 0 VB VB SAE$k sky130_fd_sc_hd__buf_2\n"
        append text "Xslice$k 0 0 0 0 0 0 0 0 VDD VDD VDD VDD RBL_L$k RBL_R$k RVSS_L$k RVSS_R$k VDD VDD\n"
        append text "+ VDD 0 0 VDD SAE$k 0 Q$k VDD VDD VDD VDD 0 slice\n"
        append text "Cq$k Q$k 0 20f\nXBQ$k Q$k 0 0 VDD VDD QOUT$k sky130_fd_sc_hd__buf_2\n"
        foreach row {0 1 2 3} {
            foreach column {l r} {
                lappend ic "v(xslice$k.x$column${row}_q)=0" "v(xslice$k.x$column${row}_qb)=\{vdd\}"
            }
        }
        lappend ic "v(xslice$k.xsa_qi)=0" "v(xslice$k.xsa_qbi)=\{vdd\}"
    }
    append text "\n.ic [join $ic { }]\n"
    append text ".tran 5p 5n\n"

    # search: Q is 1 while the difference lies below the offset
    append text "\n.control\nsetplot const\n"
    append text "let low = vector($copies)\nlet high = vector($copies)\nlet middle = vector($copies)\nlet undecided = vector($copies)\n"
    append text "let k = 0\nwhile k < $copies\n  let low\[k\] = -$range\n  let high\[k\] = $range + 0.0002\n  let undecided\[k\] = 0\n  let k = k + 1\nend\n"
    append text "let step = 0\nwhile step < $steps\n"
    for {set k 0} {$k < $copies} {incr k} {
        append text "  let const.middle\[$k\] = (const.low\[$k\] + const.high\[$k\])/2\n"
        append text "  let vleft = \$&vref + const.middle\[$k\]/2\n  let vright = \$&vref - const.middle\[$k\]/2\n"
        append text "  alter vbll$k dc = \$&vleft\n  alter vblr$k dc = \$&vright\n"
    }
    append text "  tran 5p 5n\n"
    for {set k 0} {$k < $copies} {incr k} {
        append text "  meas tran qend$k find v(q$k) at=4.9n\n"
        append text "  meas tran dlend$k find v(xslice$k.xsa_dl) at=4.9n\n"
        append text "  meas tran drend$k find v(xslice$k.xsa_dr) at=4.9n\n"
        append text "  if abs(dlend$k - drend$k) < \$&vh\n    let const.undecided\[$k\] = const.undecided\[$k\] + 1\n  end\n"
        append text "  if qend$k > \$&vh\n    let const.low\[$k\] = const.middle\[$k\]\n  else\n    let const.high\[$k\] = const.middle\[$k\]\n  end\n"
    }
    append text "  let const.step = const.step + 1\nend\n"
    for {set k 0} {$k < $copies} {incr k} {
        append text "let offset = (const.low\[$k\] + const.high\[$k\])/2*1000\nlet missed = const.undecided\[$k\]\n"
        append text "echo \"offset sample $k mv \$&offset undecided \$&missed\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

if {$macro} {
    set offsets {}
    set sigma_os_mv 0.0
} else {
    # the corner's own header with the kit's mismatch switched on and a fixed seed
    set mismatch_header [regsub -line {^\.param MC_MM_SWITCH=0} $header {.param MC_MM_SWITCH=1}]
    set mismatch_header [regsub -line {^\.option seed=\S+} $mismatch_header ".option seed=$offset_seed"]
    if {$mismatch_header eq $header || ![regexp -line {^\.param MC_MM_SWITCH=1} $mismatch_header]} {
        fail "the corner's header has no mismatch switch to turn on"
    }
    set output [run_spice offset [deck_text "offset samples at $env(SIGNOFF_CORNER)" \
        [offset_deck $offset_copies $offset_steps $offset_range $reference_level] $mismatch_header]]
    set offsets {}
    set undecided 0
    foreach {whole k offset missed} [regexp -all -inline -line {^offset sample (\d+) mv (\S+) undecided (\S+)} $output] {
        if {![string is double -strict $offset]} { fail "offset: unparsed sample $k" }
        if {$missed > 0} { incr undecided ; continue }
        lappend offsets $offset
    }
    if {[llength $offsets] + $undecided != $offset_copies} { fail "offset: [expr {[llength $offsets] + $undecided}] of $offset_copies samples" }
    if {[llength $offsets] < $offset_copies - 1} { fail "offset: $undecided samples undecided" }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set sum 0.0
    foreach offset $offsets { set sum [expr {$sum + ($offset - $mean) ** 2}] }
    set sigma_os_mv [expr {sqrt($sum / ([llength $offsets] - 1))}]
}

# ============================================================ transistor read, figures
if {!$macro} {
    finish_spice transistor_read $transistor_run
    array unset wave
    set transistor [check $read_sequence 1 [file join $work slice_read.dat]]
}

# ============================================================ model
# The same cycles as vectors: re we ra wa d expect, in hex, one bit copied
# to all sixteen. The macro's sequence has sixteen bits of its own.
set vectors {}
if {$macro} { set read_sequence [file join $root benches macro macro_read.seq] }
foreach cycle [sequence::read_file $read_sequence] {
    set line {}
    foreach key {read write} {
        set word [dict get $cycle $key]
        lappend line [expr {$word ne "-"}]
    }
    foreach key {read write} {
        set word [dict get $cycle $key]
        lappend line [format %02x [expr {$word eq "-" ? 0 : 2 * [lindex $word 0] + [lindex $word 1]}]]
    }
    foreach key {data expect} {
        set value [dict get $cycle $key]
        if {$macro} {
            lappend line [expr {$value eq "-" ? "0000" : [format %04x 0x$value]}]
        } else {
            lappend line [expr {$value ne "-" && [sequence::bit $value 0] ? "ffff" : "0000"}]
        }
    }
    lappend vectors [join $line " "]
}
write_text [file join $work vectors.txt] "[join $vectors \n]\n"

set parameters [dict create VDD $vdd I_CELL_UA $i_cell_ua C_RBL_FF $c_rbl_ff DV_ZERO_MV $dv_zero_mv \
    DV_REF_MV $dv_ref_mv K_COUPLE $k_couple T_WL_NS $t_wl_ns T_WLOFF_NS $t_wloff_ns T_SAE_NS $t_sae_ns \
    TAU_NS $tau_ns T_Q_RISE_NS $t_q_rise_ns T_Q_FALL_NS $t_q_fall_ns]
set sources [list $root/model/model_tb.sv $root/model/sacrbl_model.sv $root/rtl/march_ctrl.sv]

proc run_model {name parameters options} {
    global work sources
    set flags {}
    dict for {key value} $parameters { lappend flags -P model_tb.$key=$value }
    set binary [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$flags {*}$sources 2>@1} message]} { fail "iverilog: $message" }
    if {[catch {exec vvp -n $binary {*}$options 2>@1} output]} { fail "vvp $name: $output" }
    write_text [file join $work $name.log] $output
    set values {}
    foreach {whole key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set values $key $value }
    return $values
}

# the transistor pair has no mismatch, so neither has the model's
set model [run_model model_read [dict merge $parameters {SIGMA_OS_MV 0.0}] \
    [list +mode=vectors +vectors=[file join $work vectors.txt]]]
if {![dict exists $model model_errors]} { fail "model read: no model_errors" }
if {$macro} {
    foreach {name value format} [list \
            i_cell_ua   $i_cell_ua   %.4g  c_rbl_ff    $c_rbl_ff    %.4g  dv_ref_mv   $dv_ref_mv   %.4g \
            dv_zero_mv  $dv_zero_mv  %.4g  k_couple    $k_couple    %.4g  t_wl_ns     $t_wl_ns     %.4g \
            t_wloff_ns  $t_wloff_ns  %.4g  t_sae_ns    $t_sae_ns    %.4g  tau_ns      $tau_ns      %.4g \
            t_q_rise_ns $t_q_rise_ns %.4g  t_q_fall_ns $t_q_fall_ns %.4g \
            model_errors [dict get $model model_errors] %d] {
        puts "$name = [format $format $value]"
    }
    if {![dict exists $model model_access_ns]} { fail "model read of the macro sequence: no model_access_ns" }
    puts [format "model_access_ns = %.4g" [dict get $model model_access_ns]]
    exit 0
}
set march [run_model model_march [dict merge $parameters [dict create SIGMA_OS_MV $sigma_os_mv SEED $model_seed]] +mode=march]
if {![dict exists $march march_errors]} { fail "model March C-: no march_errors" }

# ============================================================ figures
# A comparison whose transistor or model read made no decision of that kind
# is left out and named, so that its row fails while the others are judged.
proc percent {model transistor} {
    return [expr {abs($model - $transistor) / abs($transistor) * 100}]
}
set figures [dict create]
foreach {name value format} [list \
        i_cell_ua             $i_cell_ua                      %.4g \
        c_rbl_ff              $c_rbl_ff                       %.4g \
        dv_ref_mv             $dv_ref_mv                      %.4g \
        dv_zero_mv            $dv_zero_mv                     %.4g \
        k_couple              $k_couple                       %.4g \
        t_wl_ns               $t_wl_ns                        %.4g \
        t_wloff_ns            $t_wloff_ns                     %.4g \
        t_sae_ns              $t_sae_ns                       %.4g \
        sae_after_wordline_ns [expr {$t_sae_ns - $t_wloff_ns}] %.4g \
        tau_ns                $tau_ns                         %.4g \
        t_q_rise_ns           $t_q_rise_ns                    %.4g \
        t_q_fall_ns           $t_q_fall_ns                    %.4g \
        sigma_os_mv           $sigma_os_mv                    %.4g \
        offset_samples        [llength $offsets]              %d \
        read_errors           [dict get $transistor errors]   %d \
        model_errors          [dict get $model model_errors]  %d \
        march_errors          [dict get $march march_errors]  %d] {
    puts "$name = [format $format $value]"
}

set missing {}
foreach {name transistor_name model_name} {
        access_ns   access_ns   model_access_ns
        dv_read0_mv dv_read0_mv model_dv_read0_mv
        dv_read1_mv dv_read1_mv model_dv_read1_mv} {
    if {[dict exists $transistor $transistor_name]} {
        puts [format "read_%s = %.4g" $name [dict get $transistor $transistor_name]]
    } else {
        lappend missing "transistor $name"
    }
    if {[dict exists $model $model_name]} {
        puts [format "model_%s = %.4g" $name [dict get $model $model_name]]
    } else {
        lappend missing "model $name"
    }
}

if {[dict exists $transistor access_ns] && [dict exists $model model_access_ns]} {
    puts [format "access_error_pct = %.4g" [percent [dict get $model model_access_ns] [dict get $transistor access_ns]]]
} else {
    puts stderr "model_bench: no access_error_pct, because the read made no decision of that kind"
}
set errors {}
foreach name {dv_read0_mv dv_read1_mv} {
    if {[dict exists $transistor $name] && [dict exists $model model_$name]} {
        lappend errors [percent [dict get $model model_$name] [dict get $transistor $name]]
    }
}
if {[llength $errors] == 2} {
    puts [format "dv_error_pct = %.4g" [tcl::mathfunc::max {*}$errors]]
} else {
    puts stderr "model_bench: no dv_error_pct, because a read of 0 or 1 is missing"
}
if {[llength $missing]} { puts stderr "model_bench: no figure for [join $missing {, }]" }

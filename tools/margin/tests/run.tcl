#!/usr/bin/env tclsh
# Tests of the margin tool. Prints one line a test, then `N passed, N failed`; -keep leaves the run folder.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] margin.tcl]
set cases [file join [file dirname [file dirname [file dirname $here]]] tests cases margin]
set tclsh [info nameofexecutable]
set keep [expr {"-keep" in $argv}]
set npass 0
set nfail 0

proc pass {name} { global npass; incr npass; puts "ok   $name" }
proc failed {name why} { global nfail; incr nfail; puts "FAIL $name: $why" }

# Run the tool; returns {exitcode stdout stderr}.
proc tool {args} {
    global tclsh tool
    set err [file tempfile errfile]
    close $err
    set code 0
    if {[catch {exec $tclsh $tool {*}$args 2> $errfile} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            set code -1
            set out "exec failed: $out"
        }
    }
    set fh [open $errfile]; set errtext [read $fh]; close $fh
    file delete $errfile
    return [list $code $out $errtext]
}

proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# Non-comment lines of a file, trimmed.
proc lines_of {path} {
    set out {}
    foreach l [split [readfile $path] "\n"] {
        set l [string trim $l]
        if {$l ne "" && [string index $l 0] ni {# *}} { lappend out $l }
    }
    return $out
}

# Parse report output: dict device -> {type vov sat}, and dict figure -> value, and names.
proc parse_report {out} {
    set devs {}; set figs {}; set names {}
    foreach l [split $out "\n"] {
        if {[regexp {^margin (\S+) type=([np]) vov_mv=(\S+) sat_mv=(\S+) from=(schematic|extracted)(?: as=.*)?$} $l -> d t v s f]} {
            dict set devs $d [list $t $v $s]
        } elseif {[regexp {^(\w+) = (\S+)$} $l -> n v]} {
            dict set figs $n $v
        } elseif {[regexp {^margin_(worst_vov|worst_sat|sat_margin)_device (\S+)} $l -> n d]} {
            dict set names $n $d
        }
    }
    return [list $devs $figs $names]
}

# The figure form that signoff reads (its own pattern): only the three figures may match it.
proc figure_lines {out} {
    set found {}
    foreach l [split $out "\n"] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $l -> n]} { lappend found $n }
    }
    return $found
}

proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# Device paths that a saves file asks for.
proc saves_paths {inc} {
    set out {}
    foreach l [split [readfile $inc] "\n"] {
        if {[regexp {^echo margin_expect (\S+) (?:schematic|extracted)(?: as=\S+)?$} $l -> d]} { lappend out $d }
    }
    return $out
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] margin-tests-[pid]]
file mkdir $work

# ------------------------------------------------------------------ saves

proc test_saves {name top expected args} {
    global work
    set inc [file join $work $name.inc]
    lassign [tool saves -o $inc $top {*}$args] code out err
    if {$code != 0} { failed $name "saves exited $code: [string trim $err]"; return }
    set got [saves_paths $inc]
    set want [lines_of $expected]
    if {$got ne $want} { failed $name "paths differ:\n  got  $got\n  want $want"; return }
    # One print a vector, four a device, inside one .control block that runs op first.
    set body [lines_of $inc]
    set prints [lsearch -all -inline -regexp $body {^print }]
    foreach p $prints {
        if {[llength $p] != 2} { failed $name "a print with more than one vector: $p"; return }
    }
    if {[llength $prints] != 4 * [llength $want]} { failed $name "[llength $prints] prints for [llength $want] devices"; return }
    if {[lindex $body 0] ne ".control" || [lindex $body end] ne ".endc" || "op" ni $body} {
        failed $name "not a .control block with op: [lrange $body 0 2] ... [lindex $body end]"; return
    }
    pass $name
}

proc test_saves_fails {name top args} {
    global work
    lassign [tool saves -o [file join $work $name.inc] $top {*}$args] code out err
    if {$code == 0} { failed $name "saves succeeded where it must fail"; return }
    pass "$name (failed as it must: [string trim [lindex [split $err \n] 0]])"
}

test_saves saves_hierarchy [file join $cases hier.sp] [file join $cases hier.paths]
test_saves saves_syntax [file join $cases syntax.sp] [file join $cases syntax.paths]

# Cells given as LIB arguments, not included by the deck.
set libtop [file join $work libtop.sp]
set fh [open $libtop w]
puts $fh "XTITLE a b c d stage\nXQ vdd 0 iref out stage\nxw vdd 0 iref2 out2 nowhere"
close $fh
set fh [open [file join $work libtop.paths] w]
puts $fh [join {n.xq.xn.xm1.nsg13_lv_nmos n.xq.xn.xm2.nsg13_lv_nmos n.xq.xp.xm3.nsg13_lv_pmos
    n.xq.xp.xm4.nsg13_lv_pmos n.xq.xm5.nsg13_lv_nmos} "\n"]
close $fh
test_saves saves_lib_arguments $libtop [file join $work libtop.paths] [file join $cases hier_cells.spice]

# -at-end: the same prints and no op (decks with a co-simulation run one analysis).
proc test_saves_at_end {name top expected} {
    global work
    set inc [file join $work $name.inc]
    lassign [tool saves -at-end -o $inc $top] code out err
    if {$code != 0} { failed $name "saves -at-end exited $code: [string trim $err]"; return }
    set got [saves_paths $inc]
    set want [lines_of $expected]
    if {$got ne $want} { failed $name "paths differ:\n  got  $got\n  want $want"; return }
    set body [lines_of $inc]
    if {"op" in $body} { failed $name "an op line in -at-end output"; return }
    if {[lindex $body 0] ne ".control" || [lindex $body end] ne ".endc"} {
        failed $name "not a .control block: [lrange $body 0 2] ... [lindex $body end]"; return
    }
    pass $name
}
test_saves_at_end saves_at_end_no_op [file join $cases hier.sp] [file join $cases hier.paths]

test_saves_fails saves_recursive_fails [file join $cases recursive.sp]
test_saves_fails saves_lost_include_fails [file join $cases badinclude.sp]
test_saves_fails saves_no_device_fails [file join $cases hier_cells.spice]

# An extracted cell: each device named by the schematic devices it may be, fingers and
# interchangeable units as classes, a shorted device the schematic lacks as a dummy.
proc test_saves_extracted {} {
    global work cases
    set name saves_extracted_names
    set inc [file join $work $name.inc]
    lassign [tool saves -schematic [file join $cases extract_schematic.spice] -o $inc \
        [file join $cases extract_top.sp] [file join $cases extract_layout.spice]] code out err
    if {$code != 0} { failed $name "saves exited $code: [string trim $err]"; return }
    set got {}
    foreach l [lines_of $inc] {
        if {[regexp {^echo margin_expect (.*)$} $l -> rest]} { lappend got $rest }
    }
    set want [lines_of [file join $cases extract.paths]]
    if {$got ne $want} { failed $name "names differ:\n  got  $got\n  want $want"; return }
    pass $name
}
test_saves_extracted
test_saves_fails saves_extracted_stray_device_fails [file join $cases extract_top.sp] \
    -schematic [file join $cases extract_schematic.spice] [file join $cases extract_stray.spice]
test_saves_fails saves_extracted_without_schematic_fails [file join $cases extract_top.sp] \
    -schematic [file join $cases hier_cells.spice] [file join $cases extract_layout.spice]

# A two-level cell extracted flat: every device named by its path in the schematic's hierarchy,
# given the schematics of both levels; with the parent's alone nothing matches.
proc test_saves_flat {} {
    global work cases
    set name saves_flat_hierarchy_names
    set inc [file join $work $name.inc]
    lassign [tool saves -schematic [file join $cases flat_parent.spice] -schematic [file join $cases flat_leaves.spice] \
        -o $inc [file join $cases flat_top.sp] [file join $cases flat_layout.spice]] code out err
    if {$code != 0} { failed $name "saves exited $code: [string trim $err]"; return }
    set got {}
    foreach l [lines_of $inc] {
        if {[regexp {^echo margin_expect (.*)$} $l -> rest]} { lappend got $rest }
    }
    set want [lines_of [file join $cases flat.paths]]
    if {$got ne $want} { failed $name "names differ:\n  got  $got\n  want $want"; return }
    pass $name
}
test_saves_flat
test_saves_fails saves_flat_without_leaves_fails [file join $cases flat_top.sp] \
    -schematic [file join $cases flat_parent.spice] [file join $cases flat_layout.spice]
test_saves_fails saves_flat_recursive_schematic_fails [file join $cases flat_top.sp] \
    -schematic [file join $cases flat_recursive.spice] [file join $cases flat_layout.spice]

# ------------------------------------------------------------------ report, recorded log

# Compare a report with hand.expected; returns "" or the first difference.
proc check_hand {out} {
    global here cases
    lassign [parse_report $out] devs figs names
    set n 0
    foreach l [lines_of [file join $cases hand.expected]] {
        set l [lindex [split $l "#"] 0]
        if {[lindex $l 0] eq "figure"} {
            lassign $l - fig value dev
            if {![dict exists $figs $fig]} { return "no figure $fig" }
            if {![close_to [dict get $figs $fig] $value 0.006]} { return "$fig = [dict get $figs $fig], by hand $value" }
            set key [dict get {worst_vov_mv worst_vov worst_sat_mv worst_sat sat_margin_mv sat_margin} $fig]
            if {[dict get $names $key] ne $dev} { return "$fig names [dict get $names $key], by hand $dev" }
            continue
        }
        lassign $l dev vov sat
        incr n
        if {![dict exists $devs $dev]} { return "device $dev not reported" }
        lassign [dict get $devs $dev] type rvov rsat
        set wtype [expr {[string match *pmos $dev] ? "p" : "n"}]
        if {$type ne $wtype} { return "$dev type=$type" }
        # The report rounds to 0.1 mV, the hand values to 0.01 mV.
        if {![close_to $rvov $vov 0.051]} { return "$dev vov_mv=$rvov, by hand $vov" }
        if {![close_to $rsat $sat 0.051]} { return "$dev sat_mv=$rsat, by hand $sat" }
    }
    if {[dict size $devs] != $n} { return "[dict size $devs] devices reported, $n by hand" }
    return ""
}

set globs {-saturated *.xa.* *.xb.* n.xm6.*}
lassign [tool report [file join $cases hand.log] {*}$globs] code out err
if {$code != 0} {
    failed report_hand_margins "report exited $code: [string trim $err]"
} elseif {[set why [check_hand $out]] ne ""} {
    failed report_hand_margins $why
} else {
    pass report_hand_margins
}
set figs [lsort [figure_lines $out]]
if {$figs ne {sat_margin_mv worst_sat_mv worst_vov_mv}} {
    failed report_only_three_figures "lines in figure form: $figs"
} else {
    pass report_only_three_figures
}
# Without -saturated every device counts: sat_margin_mv is the switch's, as worst_sat_mv.
lassign [tool report [file join $cases hand.log]] code out err
lassign [parse_report $out] devs figs names
if {$code != 0 || ![dict exists $figs sat_margin_mv] || ![close_to [dict get $figs sat_margin_mv] -502.90 0.006]
    || [dict get $names sat_margin] ne "n.xs1.nsg13_lv_nmos"} {
    failed report_all_devices_saturated "exit $code, [string trim $out] [string trim $err]"
} else {
    pass report_all_devices_saturated
}

# -except leaves the switch out of an otherwise whole set.
lassign [tool report [file join $cases hand.log] -except n.xs1.*] code out err
lassign [parse_report $out] devs figs names
if {$code != 0 || ![dict exists $figs sat_margin_mv] || ![close_to [dict get $figs sat_margin_mv] 152.69 0.006]
    || [dict get $names sat_margin] ne "n.xb.xn.xm1.nsg13_lv_nmos"} {
    failed report_except_glob "exit $code, [string trim $out] [string trim $err]"
} else {
    pass report_except_glob
}

# Report on an extracted cell: globs meet schematic names, the dummy is left out, the origin shows.
proc test_report_extracted {} {
    global cases
    set name report_extracted_globs
    lassign [tool report [file join $cases extract.log] -saturated *.xc.* -except *.xc.xs*] code out err
    if {$code != 0} { failed $name "report exited $code: [string trim $err]"; return }
    lassign [parse_report $out] devs figs names
    if {[dict size $devs] != 4} { failed $name "[dict size $devs] devices reported, want 4"; return }
    if {![close_to [dict get $figs sat_margin_mv] 300.0 0.006] || [dict get $names sat_margin] ne "n.xc.x0.nsg13_lv_nmos"} {
        failed $name "sat_margin_mv [dict get $figs sat_margin_mv] at [dict get $names sat_margin], want 300 at x0"; return
    }
    if {![regexp -line {^margin n.xc.x3.nsg13_lv_pmos .* from=extracted as=xu\[1-2\]$} $out]} {
        failed $name "no origin and schematic names on x3's line"; return
    }
    pass $name
}
test_report_extracted

# Report on a flat extraction: hierarchical globs, schematic names on each line and on the worst
# devices.
proc test_report_flat {} {
    global cases
    set name report_flat_hierarchy_names
    lassign [tool report [file join $cases flat.log] -saturated *.xota.* *.xbias.* -except *.xota.xm4t.*] code out err
    if {$code != 0} { failed $name "report exited $code: [string trim $err]"; return }
    lassign [parse_report $out] devs figs names
    if {[dict size $devs] != 4} { failed $name "[dict size $devs] devices reported, want 4"; return }
    foreach {dev as} {n.xf.x1.nsg13_lv_nmos xota.xm4t n.xf.x2.nsg13_lv_nmos xbias.xnt0 n.xf.x7.nsg13_lv_nmos dummy} {
        if {![regexp -line "^margin [string map {. \\.} $dev] .* from=extracted as=[string map {. \\.} $as]\$" $out]} {
            failed $name "no from=extracted as=$as on $dev's line"; return
        }
    }
    # x1 (xota.xm4t) is the worst of all, left out of the saturated set; x2 (xbias.xnt0) is the worst in it.
    if {![regexp -line {^margin_worst_sat_device n\.xf\.x1\.nsg13_lv_nmos as=xota\.xm4t$} $out] ||
        ![regexp -line {^margin_sat_margin_device n\.xf\.x2\.nsg13_lv_nmos as=xbias\.xnt0 } $out]} {
        failed $name "worst devices without their schematic names:\n$out"; return
    }
    if {![close_to [dict get $figs sat_margin_mv] 120.0 0.006] || ![close_to [dict get $figs worst_sat_mv] -40.0 0.006]} {
        failed $name "sat_margin_mv [dict get $figs sat_margin_mv], worst_sat_mv [dict get $figs worst_sat_mv], want 120 and -40"; return
    }
    pass $name
}
test_report_flat

# ------------------------------------------------------------------ worst device, both orders

proc test_worst {name log vov vovdev sat satdev} {
    global here cases
    lassign [tool report [file join $cases $log]] code out err
    if {$code != 0} { failed $name "report exited $code: [string trim $err]"; return }
    lassign [parse_report $out] devs figs names
    foreach {fig key want wantdev} [list worst_vov_mv worst_vov $vov $vovdev worst_sat_mv worst_sat $sat $satdev] {
        if {![close_to [dict get $figs $fig] $want 0.006] || [dict get $names $key] ne $wantdev} {
            failed $name "$fig = [dict get $figs $fig] at [dict get $names $key], want $want at $wantdev"; return
        }
    }
    pass $name
}
set A n.xdut.xa.xm1.nsg13_lv_nmos
set B n.xdut.xb.xm2.nsg13_lv_pmos
test_worst worst_a_first_a_worst order_a.log 50.00 $A 80.00 $A
test_worst worst_b_first_b_worst order_b.log 50.00 $B 80.00 $B
test_worst worst_split_between_devices order_mixed.log 30.00 $A 40.00 $B

# ------------------------------------------------------------------ report must fail

proc test_report_fails {name log args} {
    lassign [tool report $log {*}$args] code out err
    if {$code == 0} { failed $name "report succeeded where it must fail:\n[string trim $out]"; return }
    if {[llength [figure_lines $out]]} { failed $name "failed but printed figures: [figure_lines $out]"; return }
    pass "$name (failed as it must: [string trim [lindex [split $err \n] 0]])"
}
test_report_fails missing_value_fails [file join $cases missing_value.log]
test_report_fails empty_value_fails [file join $cases missing_empty.log]
test_report_fails missing_vdss_fails [file join $cases missing_vdss.log]
test_report_fails missing_device_fails [file join $cases missing_device.log]
test_report_fails expected_device_absent_fails [file join $cases missing_expected.log]
test_report_fails unparsable_value_fails [file join $cases garbled.log]
test_report_fails table_print_fails [file join $cases table.log]
test_report_fails no_device_fails [file join $cases nodevice.log]
test_report_fails unreadable_log_fails [file join $work no_such.log]
test_report_fails glob_matching_nothing_fails [file join $cases order_a.log] -saturated *.xnone.*
test_report_fails except_matching_nothing_fails [file join $cases order_a.log] -except *.xnone.*
test_report_fails glob_splitting_a_class_fails [file join $cases extract.log] -saturated *.xc.* -except *.xc.xu1.*
test_report_fails globs_leaving_no_device_fails [file join $cases order_a.log] -saturated *.xa.* -except *.xa.*

# ------------------------------------------------------------------ live: saves, ngspice, report

proc live {} {
    global env here cases work globs
    set name ngspice_hand_circuit
    if {![info exists env(PDK_ROOT)]} { failed $name "PDK_ROOT is not set"; return }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set lib [file join $kit models cornerMOSlv.lib]
    set osdi [lsort [glob -nocomplain [file join $kit osdi *.osdi]]]
    if {![file readable $lib] || ![llength $osdi]} { failed $name "kit models or OSDI not found under $kit"; return }
    if {[auto_execok ngspice] eq ""} { failed $name "ngspice not found"; return }
    set dir [file join $work live]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach o $osdi { puts $fh "osdi $o" }
    close $fh
    set deck [file join $dir run.sp]
    set fh [open $deck w]
    puts $fh "* margin tool test: hier.sp at tt, 27 C"
    puts $fh ".lib $lib mos_tt"
    puts $fh ".temp 27"
    puts $fh ".include [file join $cases hier.sp]"
    puts $fh ".include saves.inc"
    puts $fh ".control\nset num_threads=1\necho deck control ran\n.endc\n.end"
    close $fh
    lassign [tool saves -o [file join $dir saves.inc] $deck] code out err
    if {$code != 0} { failed $name "saves exited $code: [string trim $err]"; return }
    set log [file join $dir run.log]
    set cmd [list ngspice -b $deck]
    if {[auto_execok stdbuf] ne ""} { set cmd [linsert $cmd 0 stdbuf -oL] }
    set env(SPICE_USERINIT_DIR) $dir
    set rc [catch {exec {*}$cmd > $log 2>@1} msg]
    unset env(SPICE_USERINIT_DIR)
    if {$rc} { failed $name "ngspice failed: $msg (log $log)"; return }
    set text [readfile $log]
    if {[regexp -line {^(Error|ERROR|Fatal).*$} $text bad]} { failed $name "ngspice: $bad"; return }
    lassign [tool report $log {*}$globs] code out err
    if {$code != 0} { failed $name "report exited $code: [string trim $err]"; return }
    lassign [parse_report $out] devs figs names
    # The devices are the expected ones.
    set want [lines_of [file join $cases hier.paths]]
    if {[lsort [dict keys $devs]] ne [lsort $want]} { failed $name "devices [dict keys $devs]"; return }
    # Each margin is the difference of the printed values (read here on their own), PMOS values
    # are positive, and the numbers agree with the recorded run within 1 mV.
    foreach l [split $text "\n"] {
        if {[regexp {^@(\S+)\[(\w+)\] = (\S+)$} $l -> d p v]} { set val($d,$p) $v }
    }
    lassign [parse_report [tool_report_recorded]] rdevs
    foreach d $want {
        lassign [dict get $devs $d] type vov sat
        set hv [expr {1000 * ($val($d,vgs) - $val($d,vth))}]
        set hs [expr {1000 * ($val($d,vds) - $val($d,vdss))}]
        if {![close_to $vov $hv 0.051] || ![close_to $sat $hs 0.051]} { failed $name "$d: $vov $sat against $hv $hs"; return }
        if {$type eq "p"} {
            foreach p {vgs vth vds vdss} {
                if {$val($d,$p) <= 0} { failed $name "$d $p = $val($d,$p): PMOS values must come positive"; return }
            }
        }
        lassign [dict get $rdevs $d] - rv rs
        if {![close_to $vov $rv 1.0] || ![close_to $sat $rs 1.0]} { failed $name "$d: $vov $sat, recorded $rv $rs"; return }
    }
    pass "$name ([dict size $devs] devices, sat_margin_mv = [dict get $figs sat_margin_mv])"
}
proc tool_report_recorded {} {
    global here cases
    return [lindex [tool report [file join $cases hand.log]] 1]
}
live

# The flat extraction simulated: every device reported from=extracted under its schematic path,
# the hierarchical globs meeting them, the dummy left out.
proc live_flat {} {
    global env cases work
    set name ngspice_flat_extraction
    set dir [file join $work live]
    if {![file exists [file join $dir .spiceinit]]} { failed $name "the hand circuit's run left no .spiceinit"; return }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set deck [file join $dir flat.sp]
    set fh [open $deck w]
    puts $fh "* margin tool test: flat_top.sp at tt, 27 C"
    puts $fh ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $fh ".temp 27"
    puts $fh ".include [file join $cases flat_top.sp]"
    puts $fh ".include flat_saves.inc"
    puts $fh ".end"
    close $fh
    lassign [tool saves -schematic [file join $cases flat_parent.spice] -schematic [file join $cases flat_leaves.spice] \
        -o [file join $dir flat_saves.inc] $deck] code out err
    if {$code != 0} { failed $name "saves exited $code: [string trim $err]"; return }
    set log [file join $dir flat.log]
    set env(SPICE_USERINIT_DIR) $dir
    set rc [catch {exec ngspice -b $deck > $log 2>@1} msg]
    unset env(SPICE_USERINIT_DIR)
    if {$rc} { failed $name "ngspice failed: $msg (log $log)"; return }
    lassign [tool report $log -saturated *.xota.* *.xbias.* -except *.xota.xm\[12\].*] code out err
    if {$code != 0} { failed $name "report exited $code: [string trim $err]"; return }
    set want {}
    foreach l [lines_of [file join $cases flat.paths]] { lappend want [lindex $l 0] [lindex [split [lindex $l 2] =] 1] }
    set n 0
    foreach {dev as} $want {
        if {![regexp -line "^margin [string map {. \\.} $dev] type=\[np\] \\S+ \\S+ from=extracted as=[string map {. \\. \[ \\[ \] \\]} $as]\$" $out]} {
            failed $name "$dev is not reported from=extracted as=$as:\n$out"; return
        }
        incr n
    }
    if {![regexp {over 12 of 15 devices} $out]} { failed $name "the saturated set is not 12 of 15 devices:\n$out"; return }
    lassign [parse_report $out] devs figs
    pass "$name ($n devices, sat_margin_mv = [dict get $figs sat_margin_mv])"
}
live_flat

if {!$keep} { file delete -force $work } else { puts "work folder kept: $work" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]

#!/usr/bin/env tclsh
# Operating-point margins of every MOS device: save lines for a deck, and a report from its log.
#
#   tclsh margin.tcl saves [-at-end] [-schematic FILE ...] -o OUT.inc TOP.sp [LIB.spice ...]
#   tclsh margin.tcl report LOG [-saturated GLOB ...] [-except GLOB ...]
#
# Figures are `name = number` lines; every other line avoids that form so that signoff
# does not take it as a figure.

package require Tcl 8.6

namespace eval margin {
    # Kit MOS subckts: name -> type. The PSP device inside instance xNAME is `n<subckt>`.
    variable kitmos {sg13_lv_nmos n sg13_lv_pmos p sg13_hv_nmos n sg13_hv_pmos p}
    variable params {vgs vth vds vdss}
    variable errors {}
}

proc margin::fail {msg} {
    puts stderr "margin: error: $msg"
    exit 1
}

proc margin::usage {} {
    puts stderr "usage: tclsh margin.tcl saves \[-at-end\] \[-schematic FILE ...\] -o OUT.inc TOP.sp \[LIB.spice ...\]"
    puts stderr "       tclsh margin.tcl report LOG \[-saturated GLOB ...\] \[-except GLOB ...\]"
    exit 2
}

# ---------------------------------------------------------------- netlist reading

# Expand $NAME and ${NAME} from the environment in an include path.
proc margin::expand_env {path} {
    while {[regexp {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $path whole name]} {
        if {![info exists ::env($name)]} {
            error "environment variable $name in path $path is not set"
        }
        set path [string map [list $whole $::env($name)] $path]
    }
    return $path
}

# Remove an inline comment: `;` anywhere, `$` when it stands alone after whitespace
# (so that `$PDK_ROOT/...` in a path survives).
proc margin::strip_inline {line} {
    set i [string first ";" $line]
    if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
    if {[regexp -indices {(^|\s)\$(\s|$)} $line where]} {
        set line [string range $line 0 [lindex $where 0]]
    }
    return [string trimright $line]
}

# Physical lines -> logical lines ({lineno text}): comments dropped, `+` lines joined.
proc margin::logical_lines {text} {
    set out {}
    set n 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [strip_inline $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} continue
            set last [lindex $out end]
            lset out end 1 "[lindex $last 1] [string range $line 1 end]"
        } else {
            lappend out [list $n $line]
        }
    }
    return $out
}

# Split a logical line into tokens: `a = b` becomes `a=b`; braces and quotes hold spaces.
proc margin::tokens {line} {
    regsub -all {\s*=\s*} $line {=} line
    set toks {}
    set cur ""
    set depth 0
    set quote ""
    foreach c [split $line ""] {
        if {$quote ne ""} {
            append cur $c
            if {$c eq $quote} { set quote "" }
        } elseif {$c eq "'" || $c eq "\""} {
            append cur $c; set quote $c
        } elseif {$c eq "\{" || $c eq "("} {
            append cur $c; incr depth
        } elseif {$c eq "\}" || $c eq ")"} {
            append cur $c; incr depth -1
        } elseif {[string is space $c] && $depth <= 0} {
            if {$cur ne ""} { lappend toks $cur; set cur "" }
        } else {
            append cur $c
        }
    }
    if {$cur ne ""} { lappend toks $cur }
    return $toks
}

# The subckt name of an X line: the last token before `params:` that is not a param.
proc margin::instance_subckt {toks} {
    set plain {}
    foreach t [lrange $toks 1 end] {
        if {[string tolower $t] eq "params:"} break
        if {[string first "=" $t] >= 0} continue
        lappend plain $t
    }
    return [lindex $plain end]
}

# Read one netlist file into the state array st:
#   st(sub,NAME)  list of {instance subckt} pairs of subckt NAME
#   st(top)       the same for the top level of the deck
#   st(files)     files read, st(skip) a path never to read (the output file)
proc margin::read_netlist {path isdeck stvar {depth 0}} {
    upvar 1 $stvar st
    set norm [file normalize $path]
    if {$norm eq $st(skip) || $norm in $st(files)} return
    if {$depth > 20} { error "includes nested deeper than 20 at $path" }
    if {[catch {open $path r} fh]} { error "cannot read netlist $path" }
    set text [read $fh]
    close $fh
    lappend st(files) $norm
    set lines [logical_lines $text]
    if {$isdeck} {
        # The deck's first line is its title, whatever it holds (a comment is dropped already,
        # so take the first physical line).
        set first [lindex [split [string map {"\r" ""} $text] "\n"] 0]
        if {[llength $lines] && [lindex $lines 0 0] == 1 && [string index [string trim $first] 0] ne "*"} {
            set lines [lrange $lines 1 end]
        }
    }
    set stack {}
    set incontrol 0
    foreach item $lines {
        lassign $item lineno line
        set toks [tokens $line]
        set key [string tolower [lindex $toks 0]]
        if {$incontrol} {
            if {$key eq ".endc"} { set incontrol 0 }
            continue
        }
        switch -glob -- $key {
            .control { set incontrol 1 }
            .end { break }
            .subckt {
                set name [string tolower [lindex $toks 1]]
                if {$name eq ""} { error "$path:$lineno: .subckt without a name" }
                if {[info exists st(sub,$name)]} {
                    puts stderr "margin: note: subckt $name defined again in $path:$lineno; the later one counts"
                }
                set st(sub,$name) {}
                set st(inst,$name) {}
                set st(mos,$name) {}
                set st(ports,$name) {}
                foreach t [lrange $toks 2 end] {
                    if {[string first "=" $t] >= 0 || [string tolower $t] eq "params:"} break
                    lappend st(ports,$name) [string tolower $t]
                }
                lappend stack $name
            }
            .ends {
                if {![llength $stack]} { error "$path:$lineno: .ends without .subckt" }
                set stack [lrange $stack 0 end-1]
            }
            .inc - .include {
                set file [string trim [lindex $toks 1] "\"'"]
                set file [expand_env $file]
                if {[file pathtype $file] ne "absolute"} {
                    set file [file join [file dirname $path] $file]
                }
                if {[file normalize $file] eq $st(skip)} continue
                read_netlist $file 0 st [expr {$depth + 1}]
            }
            x* {
                set sub [string tolower [instance_subckt $toks]]
                if {$sub eq ""} { error "$path:$lineno: X instance without a subckt: $line" }
                set pair [list $key $sub]
                if {[llength $stack]} {
                    lappend st(sub,[lindex $stack end]) $pair
                    lappend st(inst,[lindex $stack end]) [list $key $sub [instance_nets $toks]]
                    record_device st [lindex $stack end] $key $sub $toks
                } else {
                    lappend st(top) $pair
                }
            }
        }
        # .lib (kit model sections), .param, .model and other devices carry no MOS subckt.
    }
    if {[llength $stack]} { error "$path: .subckt [lindex $stack end] has no .ends" }
}

# The nets of an X line: the plain tokens before the subckt name.
proc margin::instance_nets {toks} {
    set plain {}
    foreach t [lrange $toks 1 end] {
        if {[string tolower $t] eq "params:"} break
        if {[string first "=" $t] >= 0} continue
        lappend plain [string tolower $t]
    }
    return [lrange $plain 0 end-1]
}

# A SPICE number with its scale suffix, or "" when it is not one.
proc margin::number {text} {
    set text [string tolower [string trim $text "'\"\{\}"]]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> num suf]} { return "" }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$num * [dict get $scale $suf]}]
}

# Keep a kit MOS instance of subckt PARENT with its nets, length and origin: Magic's
# extraction writes pre_layout=0 on every device it draws out of a layout.
proc margin::record_device {stvar parent inst sub toks} {
    upvar 1 $stvar st
    variable kitmos
    if {![dict exists $kitmos $sub]} return
    set nets {}
    set l ""
    set extracted 0
    foreach t [lrange $toks 1 end] {
        if {[string first "=" $t] < 0} { lappend nets [string tolower $t]; continue }
        lassign [split $t "="] k v
        switch -- [string tolower $k] {
            l { set l [number $v] }
            pre_layout { if {[string trim $v] eq "0"} { set extracted 1 } }
        }
    }
    if {[llength $nets] != 5} { error "MOS instance $inst of $parent has [llength $nets] nodes and model, not 4 and a model" }
    lappend st(mos,$parent) [list $inst $sub {*}[lrange $nets 0 3] $l $extracted]
}

# Schematic names of each extracted device of subckt NAME, from SCHDEVS, the schematic's subckt
# of the same name flattened (margin::flatten): the same model, length, gate, bulk and
# drain-source pair. A net that the extraction names as the schematic does must be that net; an
# unnamed one may stand for any net that the extraction does not name (the units of a bit are
# interchangeable, so LVS cannot name their nets). Returns {inst names} pairs: names is one instance, a class of them, or
# dummy for a shorted device that the schematic lacks. Fails on a device that matches nothing.
proc margin::map_extracted {stvar schvar name schdevs} {
    upvar 1 $stvar st $schvar sch
    set schnets {}
    foreach d $schdevs { foreach n [lrange $d 2 5] { dict set schnets $n 1 } }
    foreach n $sch(ports,$name) { dict set schnets $n 1 }
    set named {}
    foreach d $st(mos,$name) { foreach n [lrange $d 2 5] { if {[dict exists $schnets $n]} { dict set named $n 1 } } }
    set out {}
    foreach d $st(mos,$name) {
        lassign $d inst sub dn gn sn bn l
        set cands {}
        foreach c $schdevs {
            lassign $c cinst csub cd cg cs cb cl
            if {$csub ne $sub} continue
            if {$l eq "" || $cl eq "" || abs($l - $cl) > 1e-3 * $cl} continue
            if {![net_fits $gn $cg $schnets $named] || ![net_fits $bn $cb $schnets $named]} continue
            if {([net_fits $dn $cd $schnets $named] && [net_fits $sn $cs $schnets $named]) ||
                ([net_fits $dn $cs $schnets $named] && [net_fits $sn $cd $schnets $named])} {
                lappend cands $cinst
            }
        }
        if {[llength $cands]} {
            lappend out [list $inst $cands]
        } elseif {$dn eq $sn} {
            lappend out [list $inst dummy]
        } else {
            error "extracted device $inst of $name ($sub d=$dn g=$gn s=$sn b=$bn) matches no device of the schematic"
        }
    }
    return $out
}

# The MOS devices of schematic subckt NAME and of every subckt below it, as one flat cell in the
# form that signoff extracts a drawn hierarchy: a device inside x1 is named x1.xm1 here, and a
# net n inside x1 that is no port of x1 is x1_n (x1/x2/n is x1_x2_n). The nets of NAME itself
# keep their names; ground is 0 at every level.
proc margin::flatten {schvar name {path ""} {prefix ""} {netmap {}} {chain {}}} {
    upvar 1 $schvar sch
    variable kitmos
    if {$name in $chain} { error "schematic subckt $name instantiates itself ([join $chain { > }] > $name)" }
    set out {}
    foreach d $sch(mos,$name) {
        lassign $d inst sub dn gn sn bn l extracted
        set nets {}
        foreach n [list $dn $gn $sn $bn] { lappend nets [flat_net $n $prefix $netmap] }
        lappend out [list $path$inst $sub {*}$nets $l $extracted]
    }
    foreach c $sch(inst,$name) {
        lassign $c inst sub nets
        if {[dict exists $kitmos $sub] || ![info exists sch(mos,$sub)]} continue
        if {[llength $nets] != [llength $sch(ports,$sub)]} {
            error "schematic instance $path$inst of $sub has [llength $nets] nets, $sub has [llength $sch(ports,$sub)] ports"
        }
        set map {}
        foreach port $sch(ports,$sub) n $nets { dict set map $port [flat_net $n $prefix $netmap] }
        lappend out {*}[flatten sch $sub "$path$inst." "$prefix${inst}_" $map [concat $chain $name]]
    }
    return $out
}

proc margin::flat_net {net prefix netmap} {
    if {[dict exists $netmap $net]} { return [dict get $netmap $net] }
    if {$net in {0 gnd}} { return $net }
    return $prefix$net
}

proc margin::net_fits {ext sch schnets named} {
    if {[dict exists $schnets $ext]} { return [expr {$ext eq $sch}] }
    return [expr {![dict exists $named $sch]}]
}

# Device paths below one instance list, depth first in netlist order.
proc margin::walk {stvar prefix pairs chain devsvar skippedvar} {
    upvar 1 $stvar st $devsvar devs $skippedvar skipped
    variable kitmos
    foreach pair $pairs {
        lassign $pair inst sub
        if {[dict exists $kitmos $sub]} {
            set from schematic
            set as {}
            set parent [lindex $chain end]
            if {$parent ne "" && [info exists st(map,$parent)]} {
                set from extracted
                if {[dict exists $st(map,$parent) $inst]} { set as [dict get $st(map,$parent) $inst] }
            } elseif {$parent ne "" && [lsearch -index 0 -exact $st(mos,$parent) $inst] >= 0 &&
                      [lindex [lsearch -index 0 -inline -exact $st(mos,$parent) $inst] end]} {
                set from extracted
            }
            lappend devs [list "n.$prefix$inst.n$sub" $from $as]
        } elseif {[info exists st(sub,$sub)]} {
            if {$sub in $chain} { error "subckt $sub instantiates itself ([join $chain { > }] > $sub)" }
            walk st "$prefix$inst." $st(sub,$sub) [concat $chain $sub] devs skipped
        } else {
            dict incr skipped $sub
        }
    }
}

proc margin::saves {argv} {
    set out ""
    set files {}
    set atend 0
    set schfiles {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-at-end"} {
            set atend 1
        } elseif {$a eq "-schematic"} {
            incr i
            lappend schfiles [lindex $argv $i]
        } elseif {$a eq "-o"} {
            incr i
            set out [lindex $argv $i]
        } else {
            lappend files $a
        }
    }
    if {$out eq "" || [llength $files] == 0} usage
    array set st [list top {} files {} skip [file normalize $out]]
    if {[catch {
        read_netlist [lindex $files 0] 1 st
        foreach lib [lrange $files 1 end] { read_netlist $lib 0 st }
        array set sch [list top {} files {} skip ""]
        foreach f $schfiles { read_netlist $f 0 sch }
        foreach key [array names st mos,*] {
            set name [string range $key 4 end]
            if {![llength [lsearch -all -index end $st($key) 1]]} continue
            if {![info exists sch(mos,$name)]} {
                if {[llength $schfiles]} { error "subckt $name is extracted, and no -schematic file defines it" }
                continue
            }
            # A drawn parent is extracted flat: its schematic is flattened the same way.
            set st(map,$name) {}
            foreach pair [map_extracted st sch $name [flatten sch $name]] { dict set st(map,$name) {*}$pair }
        }
        set devs {}
        set skipped {}
        walk st "" $st(top) {} devs skipped
    } msg]} {
        fail $msg
    }
    if {![llength $devs]} { fail "no MOS device found below the top level of [lindex $files 0]" }
    set paths {}
    foreach d $devs { lappend paths [lindex $d 0] }
    set dup [lsort [dict keys [dict filter [lcount $paths] script {k v} {expr {$v > 1}}]]]
    if {[llength $dup]} { fail "device path repeated: [join $dup {, }]" }

    set nn 0; set np 0; set nx 0
    foreach d $devs {
        if {[string match *pmos [lindex $d 0]]} { incr np } else { incr nn }
        if {[lindex $d 1] eq "extracted"} { incr nx }
    }
    set body {}
    lappend body "* Operating-point prints written by tools/margin/margin.tcl saves; do not edit."
    lappend body "* Top: [file tail [lindex $files 0]]; [llength $devs] MOS devices ($nn n, $np p), $nx from an extraction."
    if {$atend} {
        lappend body "* Include after the deck's own .control block: no op here; the prints read each device"
        lappend body "* at the end of the deck's last analysis (decks with a co-simulation run one analysis)."
        lappend body ".control"
    } else {
        lappend body "* Include after the circuit, before the deck's own .control block."
        lappend body ".control"
        lappend body "set num_threads=1"
        lappend body "op"
    }
    foreach d $devs {
        lassign $d path from as
        set line "echo margin_expect $path $from"
        if {[llength $as]} { append line " as=[encode_class $as]" }
        if {[string length $line] > 200} { fail "the save line of $path is too long for ngspice's echo: $line" }
        lappend body $line
        foreach p $margin::params { lappend body "print @$path\[$p\]" }
    }
    lappend body ".endc"
    if {[catch {
        set fh [open $out w]
        puts $fh [join $body "\n"]
        close $fh
    } msg]} { fail "cannot write $out: $msg" }
    set note ""
    if {[dict size $skipped]} {
        set note "; not descended (no definition, kit cells): [join [lsort [dict keys $skipped]] { }]"
    }
    puts stderr "margin: saves: [llength $devs] devices ($nn n, $np p, $nx extracted) to $out$note"
}

proc margin::lcount {items} {
    set d {}
    foreach x $items { dict incr d $x }
    return $d
}

# ---------------------------------------------------------------- log report

proc margin::error_at {lineno msg} {
    variable errors
    lappend errors "log line $lineno: $msg"
}

proc margin::report {argv} {
    variable params
    variable kitmos
    variable errors
    if {[llength $argv] < 1} usage
    set log [lindex $argv 0]
    set globs {}
    set excepts {}
    set flag ""
    foreach a [lrange $argv 1 end] {
        if {$a in {-saturated -except}} { set flag $a; continue }
        switch -- $flag {
            -saturated { lappend globs [string tolower $a] }
            -except { lappend excepts [string tolower $a] }
            default usage
        }
    }
    if {[catch {open $log r} fh]} { fail "cannot read log $log" }
    set text [read $fh]
    close $fh

    array set origin {}
    array set alias {}
    set order {}        ;# devices in order of first print
    set expect {}       ;# devices that saves asked for (margin_expect lines)
    array set val {}
    set tranop 0
    set n 0
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        incr n
        set t [string trim $line]
        if {[regexp {^margin_expect\s+(\S+)(?:\s+(schematic|extracted))?(?:\s+as=(\S+))?$} $t -> dev from as]} {
            set dev [string tolower $dev]
            lappend expect $dev
            set origin($dev) [expr {$from eq "" ? "schematic" : $from}]
            set alias($dev) [decode_class [string tolower $as]]
            continue
        }
        if {[regexp {^margin_expect} $t]} {
            error_at $n "cannot parse: $t"
            continue
        }
        if {[regexp -nocase {transient op finished} $t]} { set tranop 1 }
        if {[regexp -nocase {vector\s+@(\S+)\s+is not available} $t -> vec]} {
            error_at $n "missing value: $vec is not available (no such device or parameter)"
            continue
        }
        if {[regexp -nocase {no such (device or model name|parameter)\s+(\S+)} $t -> what name]} {
            error_at $n "missing value: no such $what [string trimright $name .]"
            continue
        }
        set looks [regexp -nocase {@[^\s\[]+\[(vgs|vth|vds|vdss)\]} $t]
        if {[regexp {^@([^\s\[]+)\[(\w+)\]\s*=\s*(.*)$} $t -> dev par value]} {
            set dev [string tolower $dev]
            set par [string tolower $par]
            if {$par ni $params} continue
            if {![regexp {^n\..+\.n(sg13_(?:lv|hv)_(?:nmos|pmos))$} $dev -> sub]} {
                error_at $n "op print of $dev\[$par\] is not a kit MOS device path: $t"
                continue
            }
            set value [string trim $value]
            if {$value eq "" || [regexp {^\(\s*\)$} $value]} {
                error_at $n "missing value: $dev\[$par\] printed empty"
                continue
            }
            if {![string is double -strict $value]} {
                error_at $n "cannot parse the value of $dev\[$par\]: $value"
                continue
            }
            if {$dev ni $order} { lappend order $dev }
            set val($dev,$par) $value
        } elseif {$looks} {
            error_at $n "cannot parse op print: $t"
        }
    }

    foreach dev $expect {
        if {$dev ni $order} { lappend errors "device $dev: saves asked for it, the log has no value of it" }
    }
    set rows {}
    foreach dev $order {
        set miss {}
        foreach p $params { if {![info exists val($dev,$p)]} { lappend miss $p } }
        if {[llength $miss]} {
            lappend errors "device $dev lacks [join $miss {, }]"
            continue
        }
        regexp {\.n(sg13_\w+)$} $dev -> sub
        set type [dict get $kitmos $sub]
        set vov [expr {1000.0 * ($val($dev,vgs) - $val($dev,vth))}]
        set sat [expr {1000.0 * ($val($dev,vds) - $val($dev,vdss))}]
        set from [expr {[info exists origin($dev)] ? $origin($dev) : "schematic"}]
        set as [expr {[info exists alias($dev)] ? $alias($dev) : {}}]
        lappend rows [list $dev $type $vov $sat $from $as]
    }
    if {![llength $order] && ![llength $errors]} { lappend errors "no device op print found in $log" }
    if {[llength $errors]} {
        foreach e $errors { puts stderr "margin: error: $e" }
        puts stderr "margin: report failed: [llength $errors] error(s) in $log"
        exit 1
    }

    set worst_vov {}; set worst_sat {}; set worst_ssat {}
    set nsat 0
    set globhit {}
    foreach row $rows {
        lassign $row dev type vov sat from as
        set line [format "margin %s type=%s vov_mv=%.1f sat_mv=%.1f from=%s" $dev $type $vov $sat $from]
        if {[llength $as]} { append line " as=[encode_class $as]" }
        puts $line
        # An extracted device meets a glob through its schematic names, all or none of them.
        set names [list $dev]
        if {[llength $as] && $as ne "dummy"} {
            set names {}
            foreach a $as { lappend names [regsub {\.[^.]+(\.n[^.]+)$} $dev ".$a\\1"] }
        }
        if {$worst_vov eq "" || $vov < [lindex $worst_vov 1]} { set worst_vov [list $dev $vov] }
        if {$worst_sat eq "" || $sat < [lindex $worst_sat 1]} { set worst_sat [list $dev $sat] }
        set insat [expr {[llength $globs] == 0}]
        foreach g $globs {
            if {[glob_hits $g $names $dev]} { set insat 1; dict set globhit $g 1 }
        }
        foreach g $excepts {
            if {[glob_hits $g $names $dev]} { set insat 0; dict set globhit $g 1 }
        }
        if {$as eq "dummy"} { set insat 0 }
        if {$insat} {
            incr nsat
            if {$worst_ssat eq "" || $sat < [lindex $worst_ssat 1]} { set worst_ssat [list $dev $sat] }
        }
    }
    foreach g [concat $globs $excepts] {
        if {![dict exists $globhit $g]} {
            puts stderr "margin: error: glob $g matches no device"
            exit 1
        }
    }
    if {$worst_ssat eq ""} {
        puts stderr "margin: error: the -saturated and -except globs leave no device"
        exit 1
    }
    puts "margin_worst_vov_device [named $rows [lindex $worst_vov 0]]"
    puts "margin_worst_sat_device [named $rows [lindex $worst_sat 0]]"
    puts "margin_sat_margin_device [named $rows [lindex $worst_ssat 0]] (over $nsat of [llength $rows] devices)"
    if {$tranop} { puts "margin_note the operating point came from a transient op (op did not converge)" }
    puts [format "worst_vov_mv = %.2f" [lindex $worst_vov 1]]
    puts [format "worst_sat_mv = %.2f" [lindex $worst_sat 1]]
    puts [format "sat_margin_mv = %.2f" [lindex $worst_ssat 1]]
}

# A device path with its schematic names, where an extraction gave it other ones.
proc margin::named {rows dev} {
    set as [lindex [lsearch -index 0 -inline -exact $rows $dev] 5]
    if {[llength $as]} { return "$dev as=[encode_class $as]" }
    return $dev
}

# A class of schematic names for an echo line: runs of numbered names as stem[a-b], joined by
# + (ngspice's echo turns commas into spaces and cuts long lines).
proc margin::encode_class {names} {
    set parts {}
    set i 0
    set n [llength $names]
    while {$i < $n} {
        set name [lindex $names $i]
        if {[regexp {^(.*?)([0-9]+)$} $name -> stem k]} {
            set j $i
            while {$j + 1 < $n && [regexp {^(.*?)([0-9]+)$} [lindex $names [expr {$j + 1}]] -> s2 k2] &&
                   $s2 eq $stem && $k2 == $k + ($j + 1 - $i)} { incr j }
            if {$j > $i} {
                lappend parts "$stem\[$k-[expr {$k + $j - $i}]\]"
                set i [expr {$j + 1}]
                continue
            }
        }
        lappend parts $name
        incr i
    }
    return [join $parts +]
}

proc margin::decode_class {text} {
    set names {}
    foreach part [split $text +] {
        if {[regexp {^(.*)\[([0-9]+)-([0-9]+)\]$} $part -> stem a b]} {
            for {set k $a} {$k <= $b} {incr k} { lappend names $stem$k }
        } elseif {$part ne ""} {
            lappend names $part
        }
    }
    return $names
}

# Whether glob G matches every one of NAMES (1) or none (0); a split class is an error.
proc margin::glob_hits {g names dev} {
    set hit 0
    foreach n $names { incr hit [string match $g $n] }
    if {$hit && $hit < [llength $names]} {
        puts stderr "margin: error: glob $g matches only some schematic names of extracted device $dev"
        exit 1
    }
    return [expr {$hit > 0}]
}

# ---------------------------------------------------------------- main

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        saves { margin::saves [lrange $argv 1 end] }
        report { margin::report [lrange $argv 1 end] }
        default { margin::usage }
    }
}

#!/usr/bin/env tclsh
# margins: Vgs - Vth and Vds - Vdsat of every MOS of the closed channel at zero input, mid code.

package require Tcl 8.6

# SATURATED SET, BY SCHEMATIC NAMES
# Left out: the DAC's switches and drivers, the PMOS of Rz (triode), the bias's start-up devices,
# and the cal unit, which is in triode while cal = 0 opens its switch.
set saturated {*.xota.* *.xbias.*}
set except {*.xota.xs* *.xota.xi[pn]* *.xota.xuc.* *.xota.xrzp.* *.xbias.xs*}

set root [file dirname [file dirname [file normalize [info script]]]]
set margin [file join $root tools margin margin.tcl]

proc die {msg} { puts stderr "margins: error: $msg"; exit 1 }

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { die "$v is not set: run through signoff (signoff sim CONFIG margins)" }
}
set dir $env(SIGNOFF_DIR)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
# the cells hold the drawn analog top's flat extraction
set fh [open $env(SIGNOFF_NETLIST)]
set cells [read $fh]
close $fh
if {![regexp -nocase -line {^\.subckt astartrim_analog } $cells]} { die "the cells hold no analog top" }
file mkdir $dir

set deck [file join $dir margins.sp]
set inc [file join $dir saves.inc]

# THE POWER-ON CLEAR AT REST
# benches/poweron_rest.inc names the top xa; here it is xdut. With 10 Gohm shunts and this start
# the op runs at every corner; without them it failed at ss_cold with the level-detecting clear.
set fh [open [file join $root benches poweron_rest.inc]]
set rest [string map {v(xa. v(xdut.} [read $fh]]
close $fh
set fh [open [file join $dir rest.inc] w]
puts -nonewline $fh $rest
close $fh
set log [file join $dir margins.log]
set fh [open $deck w]
puts $fh "* margins: operating point of the closed channel at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
xdut vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear astartrim_analog
.options rshunt=1e11
.include [file join $dir rest.inc]
vdd vdd 0 {vdd}
vref vref 0 {vref}
iref vdd iref {iref}
* RANGE 0
vrng rng 0 0
* SENSE SOURCE
iin iin vref 0
rs iin vref 10meg
cs iin vref 2p
* CLOSED LOOP, MID CODE
vcal cal 0 0
vfol fol 0 0
vrst rst 0 0
vlclk lclk 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.include $inc
.control
set num_threads=1
echo margins deck done
.endc
.end"
close $fh

# OP PRINTS OF EVERY DEVICE
# The extracted top and blocks are named by their schematic devices.
set schematics {}
foreach block {astartrim_analog ota_core bias calsw latch feedback poweron} {
    lappend schematics -schematic [file join $root spice $block.spice]
}
if {[catch {exec [info nameofexecutable] $margin saves {*}$schematics -o $inc $deck 2>@ stderr} msg]} {
    die "margin.tcl saves failed: $msg"
}

# START-UP FILE WITH THE KIT'S OSDI, WHEN SIGNOFF GIVES NONE
if {![info exists env(SPICE_USERINIT_DIR)]} {
    if {![info exists env(PDK_ROOT)]} { die "neither SPICE_USERINIT_DIR nor PDK_ROOT is set" }
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach o [lsort [glob -nocomplain [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $fh "osdi $o"
    }
    close $fh
    set env(SPICE_USERINIT_DIR) $dir
}
set cmd [list ngspice -b $deck]
if {[auto_execok stdbuf] ne ""} { set cmd [linsert $cmd 0 stdbuf -oL] }
cd $dir
if {[catch {exec {*}$cmd > $log 2>@1} msg]} { die "ngspice failed ($msg); see $log" }
set fh [open $log]; set text [read $fh]; close $fh
set bad [regexp -all -inline -line {^\s*(?:(?:Error|ERROR|Fatal|FATAL)\M|error:).*$|^.*(?:simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|Too (?:few|many) parameters for subcircuit).*$|^Undefined parameter.*$} $text]
if {[llength $bad]} { die "ngspice reported: [join [lrange $bad 0 2] { | }]; see $log" }

# REPORT
set args [list report $log]
if {[llength $saturated]} { lappend args -saturated {*}$saturated }
if {[llength $except]} { lappend args -except {*}$except }
if {[catch {exec [info nameofexecutable] $margin {*}$args 2>@ stderr} out]} {
    puts $out
    die "margin.tcl report failed; see $log"
}
puts $out

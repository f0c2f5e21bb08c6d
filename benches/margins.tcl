#!/usr/bin/env tclsh
# margins: operating-point margins of every MOS device of the closed channel, at one corner
# (specification, requirement 2). A signoff command bench: it runs once a corner with
# SIGNOFF_HEADER (corner models, temperature, .param vdd vref iref), SIGNOFF_NETLIST (the listed
# cells), SIGNOFF_DIR (its work folder) and SIGNOFF_CORNER set.
#
# It writes $SIGNOFF_DIR/margins.sp: the analog top closed as in the gain bench (cal = fol =
# rst = lclk = 0, trim code t5..t0 = 100000), the sense source as 10 Mohm // 2 pF to vref with
# zero current; then `margin.tcl saves` writes the op prints, ngspice runs the deck, and
# `margin.tcl report` prints one `margin ...` line a device and the figures worst_vov_mv,
# worst_sat_mv and sat_margin_mv (the lowest Vds - Vdsat over the devices meant to be saturated).
# Exits non-zero when ngspice or the report fails.
#
# MARGIN_TOP may name another file holding the subckt astartrim_analog (a stand-in while the
# analog top is being written); by default spice/astartrim_analog.spice.

package require Tcl 8.6

# Devices meant to be saturated at the operating point: the OTA (pair, tail, load, second
# stage, DAC unit sources XU0..) and the bias mirror. Left out: in ota_core the DAC's steering
# switches XSX*/XSD* and the cal unit's switch XSC (triode or off by design), their inverters
# XIP*/XIN*, and the cal unit source XUC, which falls into triode while cal = 0 opens XSC; and
# the calibration gates (xsw), the latch (xlat) and the logic, which no glob names.
# Instance names of the schematic: an extracted ota_core renames its devices, so these
# globs must follow the extracted names once the layout key is set.
set saturated {*.xota.* *.xbias.*}
set except {*.xota.xs* *.xota.xi[pn]* *.xota.xuc.*}

set root [file dirname [file dirname [file normalize [info script]]]]
set margin [file join $root tools margin margin.tcl]

proc die {msg} { puts stderr "margins: error: $msg"; exit 1 }

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { die "$v is not set: run through signoff (signoff sim CONFIG margins)" }
}
set dir $env(SIGNOFF_DIR)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
set top [expr {[info exists env(MARGIN_TOP)] ? $env(MARGIN_TOP) : [file join $root spice astartrim_analog.spice]}]
if {![file readable $top]} { die "analog top $top cannot be read" }
file mkdir $dir

set deck [file join $dir margins.sp]
set inc [file join $dir saves.inc]
set log [file join $dir margins.log]
set fh [open $deck w]
puts $fh "* margins: operating point of the closed channel at corner $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $top
xdut vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog
vdd vdd 0 {vdd}
vref vref 0 {vref}
* the bench's bias reference, drawn from vdd into iref
iref vdd iref {iref}
* the sense source: zero current, 10 Mohm // 2 pF to the reference
iin iin vref 0
rs iin vref 10meg
cs iin vref 2p
* channel closed, untrimmed mid code 100000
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

# Op prints of every MOS device below xdut.
if {[catch {exec [info nameofexecutable] $margin saves -o $inc $deck 2>@ stderr} msg]} {
    die "margin.tcl saves failed: $msg"
}

# ngspice finds the kit's OSDI through the start-up file signoff provides; by hand, write one.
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

# The report: per-device lines and the figures on stdout, its reasons on stderr.
set args [list report $log]
if {[llength $saturated]} { lappend args -saturated {*}$saturated }
if {[llength $except]} { lappend args -except {*}$except }
if {[catch {exec [info nameofexecutable] $margin {*}$args 2>@ stderr} out]} {
    puts $out
    die "margin.tcl report failed; see $log"
}
puts $out

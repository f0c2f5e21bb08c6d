* Margin tool test deck for the netlist reader: every syntax below must give syntax.paths.
* Not simulated.
.include "syntax_cells.spice"
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param wn = 2u
* Parameters with spaces around = and inside braces, the subckt name on a continuation line
* after a comment line.
XTOP1 vdd in out 0
* a comment between a line and its continuation
+ AMP
+ gain = 2  w = { wn * 2 }
xtop2 vdd in out2 0 amp params: gain=3 ; inline comment
XR1 out 0 0 rhigh w=2e-6 l=20e-6 $ kit resistor: not descended
XU1 out out3 nowhere_defined        $ unknown subckt: not descended
XZ zero
XHV1 vdd in out 0 sg13_hv_pmos w=1u l=0.45u m=2
.control
* an X line inside .control is no netlist
xnot a b amp
op
.endc
.end
XAFTER a b c d amp

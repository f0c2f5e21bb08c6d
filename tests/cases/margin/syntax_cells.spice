* Cells for syntax.sp.
.subckt amp vdd in out vss params: gain=1 w=1u
	XMP	out in vdd vdd	sg13_lv_pmos w={w} l=1u	; tab separated
XMN out out vss vss sg13_lv_nmos
+ w=1u
+ l=1u
xinner vdd out vss inner
.ends amp
.subckt inner a b c
XM1 b a c c sg13_hv_nmos w=1u l=0.45u
.ends inner
.subckt zero
XMZ 0 0 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt orphan a
XMO a a 0 0 sg13_lv_nmos w=1u l=1u
.ends

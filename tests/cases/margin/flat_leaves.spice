* ref: a self-cascoded mirror and its PMOS diode
.subckt ref vdd vss iref vb
XNT0 iref iref n0 vss sg13_lv_nmos w=4u l=1u ng=2
XNB0 n0 iref vss vss sg13_lv_nmos w=1u l=4u ng=1
XNT1 vb iref n1 vss sg13_lv_nmos w=4u l=1u ng=2
XNB1 n1 iref vss vss sg13_lv_nmos w=1u l=4u ng=1
XPV vb vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
.ends ref

* amp: a PMOS pair on an NMOS mirror
.subckt amp vdd vss inp inn out vb
XMT tail vb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XM1 a inn tail vdd sg13_lv_pmos w=4u l=1u ng=1
XM2 out inp tail vdd sg13_lv_pmos w=4u l=1u ng=1
XM3 a a vss vss sg13_lv_nmos w=2u l=2u ng=2
XM4T out a vss vss sg13_lv_nmos w=2u l=2u ng=2
.ends amp

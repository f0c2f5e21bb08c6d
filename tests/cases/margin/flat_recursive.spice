* front instantiates ref, which instantiates front again
.subckt front vdd vss iref inp inn out
xbias vdd vss iref vb ref
.ends front
.subckt ref vdd vss iref vb
XNT0 iref iref n0 vss sg13_lv_nmos w=4u l=1u ng=2
xloop vdd vss iref vb vb vb front
.ends ref

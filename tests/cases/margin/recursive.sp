* A subckt that instantiates itself: saves must fail.
.subckt loop a
XM1 a a 0 0 sg13_lv_nmos w=1u l=1u
xagain a loop
.ends
x1 n1 loop

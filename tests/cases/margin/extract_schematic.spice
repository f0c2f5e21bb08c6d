* a mirror with two units and their switches
.subckt cell vdd vss in out sel
XMA a in vss vss sg13_lv_nmos w=2u l=1u ng=2
XMB out in vss vss sg13_lv_nmos w=2u l=1u ng=1
XU1 u1 in vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XU2 u2 in vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XS1 out sel u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS2 out sel u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cell

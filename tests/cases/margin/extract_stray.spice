* cell, extracted by Magic, with a device the schematic lacks
.subckt cell vdd vss in out sel
X0 a in vss vss sg13_lv_nmos w=2u l=1u pre_layout=0
X1 out in vss vss sg13_lv_nmos w=2u l=1u pre_layout=0
X2 out sel a vss sg13_lv_nmos w=1u l=1u pre_layout=0
.ends cell

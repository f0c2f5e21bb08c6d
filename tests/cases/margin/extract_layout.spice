* cell, extracted by Magic
.subckt cell vdd vss in out sel
X0 a in vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=1u pre_layout=0
X1 vss in a vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=1u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=2u l=1u pre_layout=0
X3 net_4_2 in vdd vdd sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=4u pre_layout=0
X4 net_7_2 in vdd vdd sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=4u pre_layout=0
X5 out sel net_4_2 vdd sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X6 out sel net_7_2 vdd sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=4u pre_layout=0
C0 out vss 1.2f
.ends cell

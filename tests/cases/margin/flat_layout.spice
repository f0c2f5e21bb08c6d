* front, extracted flat as signoff writes a drawn hierarchy: devices numbered, a net n inside
* xbias named xbias_n, one net (xbias/n1) that the extraction could not name, one shorted dummy
.subckt front vdd vss iref inp inn out
X0 xota_a xota_a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 out xota_a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X2 iref iref xbias_n0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X3 xota_tail vb vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 vb iref net_n12_34 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 xbias_n0 iref vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X6 xota_a inn xota_tail vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=4u pre_layout=0
X8 out inp xota_tail vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X9 net_n12_34 iref vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X10 vb vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X11 xota_a xota_a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X12 out xota_a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X13 iref iref xbias_n0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X14 net_n12_34 iref vb vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw0 out vss 2.1f
Cw1 vb xota_tail 0.4f
Cw2 xota_a vss 1.3f
.ends front

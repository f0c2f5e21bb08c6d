* Margin tool test deck: 11 kit MOS devices, two subckt levels below the top.
.include hier_cells.spice
Vdd vdd 0 1.2
Iref vdd iref 2u
Iref2 vdd iref2 1u
xa vdd 0 iref out1 stage
XB vdd 0 iref2 out2 stage k=2
* Source follower at the top level, its drain at vdd: large Vds - Vdsat.
XM6 vdd out1 src 0 sg13_lv_nmos w=2u l=1u ng=1
Is src 0 1u
* A closed switch carrying 1 uA: triode, Vds - Vdsat < 0; a -saturated glob leaves it out.
XS1 swd vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Isw vdd swd 1u

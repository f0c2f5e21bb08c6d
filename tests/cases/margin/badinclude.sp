* An include that cannot be read: saves must fail.
.include no_such_file.spice
XM1 a a 0 0 sg13_lv_nmos w=1u l=1u

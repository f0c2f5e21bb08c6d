* front, the level above: two leaves and no device of its own
.subckt front vdd vss iref inp inn out
xbias vdd vss iref vb ref
xota vdd vss inp inn out vb amp
.ends front

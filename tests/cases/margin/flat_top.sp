* Margin tool test deck: a two-level cell extracted flat
.include flat_layout.spice
Vdd vdd 0 1.2
Iref vdd iref 1u
Vin in 0 0.4
xf vdd 0 iref in in out front

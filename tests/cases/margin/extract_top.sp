* top of the extraction tests
xc vdd 0 in out sel cell
.end

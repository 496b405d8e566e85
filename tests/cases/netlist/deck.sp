* netlist case: dummies, ends joined one level up, a second definition
.include tests/cases/netlist/cells.spice
.include tests/cases/netlist/second.spice
vdd VDD 0 1.8
xtied VDD 0 n1 n1 unit
xopen VDD 0 n1 n2 unit
xtop n2 n2 0 sky130_fd_pr__res_high_po_0p35 l=10
.end

* netlist case: an include named from the deck's own folder
.include cells.spice
xtied VDD 0 n1 n1 unit
.end

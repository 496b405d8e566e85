* netlist case: an include of the project that is not there
.include tests/cases/netlist/absent.spice
.end

* cells of a netlist case: the first unit is the one ngspice keeps
.subckt unit VDD VSS A B
X0 A mid VSS sky130_fd_pr__res_high_po_0p35 l=24
X1 mid B VSS sky130_fd_pr__res_high_po_0p35
+ l=44
X2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=24
X3 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
.ends unit

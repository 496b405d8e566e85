* a later definition of unit, which ngspice ignores
.subckt unit VDD VSS A B
X9 A A VSS sky130_fd_pr__res_high_po_0p35 l=24
.ends unit

.subckt int1_open VDD VSS INP INN
X2 VSS net_36_965_49_365 net_36_965_49_365 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2
.ends int1_open

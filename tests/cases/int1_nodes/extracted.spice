* int1_open, extracted by Magic
.subckt int1_open VDD VSS INP INN
X2 VSS xunit1_x1 xunit1_x1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=2
X3 VSS xunit1_x2 xunit1_x2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=2
.ends int1_open

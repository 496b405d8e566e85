.subckt fdda VDD VSS INAP INAN
XMLN1 X1 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=12 nf=2 mult=1 m=1
.ends

.subckt fdda VDD VSS INAP INAN
XMLN1 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=2
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt fdda VDD VSS INAP INAN T4
XMLN1A X1 X1 SLN1A VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XRLN1A TLN1A SLN1A VSS sky130_fd_pr__res_high_po_0p35 L=28.0
+ mult=1 m=1
XRSLN1A VSS TLN1A VSS sky130_fd_pr__res_high_po_0p35 L=40.0 mult=1 m=1
XMSLN1A TLN1A T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends

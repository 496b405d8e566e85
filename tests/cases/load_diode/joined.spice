.subckt cmfb VDD VSS OUTP OUTN VCM VBG VTAIL VCMC
XMLN1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=6 nf=1 mult=1 m=1
.ends
.subckt fdda VDD VSS INAP INAN
XMLN1 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=12 nf=2 sa=0 sb=0 sd=0 mult=1 m=1
XMLP1 X1 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=8.3 nf=2 mult=1 m=1
.ends

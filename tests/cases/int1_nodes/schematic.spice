.subckt int1_open VDD VSS INP INN
xunit1 VDD VSS INP INN fdda
xunit2 VDD VSS INP INN fdda
.ends int1_open

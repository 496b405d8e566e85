* First integrator: four fdda units in parallel, one cmfb, 2C1 per side

.subckt int1 VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
xopen VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMC VCMC int1_open
.ends int1

* Common-mode loop open at VCMC: VCMCO is the cmfb output, VCMCI the fdda gates
.subckt int1_open VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMCI VCMCO

* FDDA UNITS
* Four equal units in parallel keep int1 a scaled copy of int2 (same density,
* degeneration and MIM unit), so Gm2a/C2 tracks Gm1b/C1 over corners.
xunit1 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 fdda
xunit2 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 fdda
xunit3 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 fdda
xunit4 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 fdda

* COMMON-MODE LOOP
xcm VDD VSS OUTP OUTN VCM VBG VTAIL VCMCO cmfb

* INTEGRATING CAPACITORS
* 19 units of 14 um x 14 um per side, 7.7 pF, so Gm1b T/C1 is near 0.3
xc1p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=19 m=19
xc1n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=19 m=19

* WELL AND WIRE LOADS
* n-well to substrate of the bulk-driven inputs, about 5 fF a well (40 um2,
* 26 um of edge), four wells a pin, plus 10 fF of wire
cwinp INP VSS 30f
cwinn INN VSS 30f
cwfbp FBP VSS 30f
cwfbn FBN VSS 30f
cwvcmc VCMCI VSS 15f
* outputs: the cmfb detector well, int2's input wells and wire
cwoutp OUTP VSS 25f
cwoutn OUTN VSS 25f

.ends int1_open

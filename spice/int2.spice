* Second integrator: one fdda unit, one cmfb, 2C2 per side

.subckt int2 VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
xopen VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMC VCMC int2_open
.ends int2

* Common-mode loop open at VCMC: VCMCO is the cmfb output, VCMCI the fdda gates
.subckt int2_open VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMCI VCMCO

xunit1 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T4 SA1 SA2 SB1 SB2 fdda
xdega VDD VSS SA1 SA2 T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 degen2
xdegb VDD VSS SB1 SB2 T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 degen2
xcm VDD VSS OUTP OUTN VCM VBG VTAIL VCMCO cmfb

* INTEGRATING CAPACITORS
* 3 units per side, 1.21 pF: Gm2a T/C2 near 0.47, so k1 near 0.14
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=3 m=3
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=3 m=3

* WELL AND WIRE LOADS
cwinp INP VSS 10f
cwinn INN VSS 10f
cwfbp FBP VSS 10f
cwfbn FBN VSS 10f
cwvcmc VCMCI VSS 5f

.ends int2_open

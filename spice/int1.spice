* First integrator: four fdda units in parallel, one cmfb, 2C1 per side

.subckt int1 VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
xopen VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMC VCMC int1_open
.ends int1

* Common-mode loop open at VCMC: VCMCO is the cmfb output, VCMCI the fdda gates
.subckt int1_open VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMCI VCMCO

* FDDA UNITS
* Four equal units in parallel keep int1 a scaled copy of int2 (same density,
* degeneration and MIM unit), so Gm2a/C2 tracks Gm1b/C1 over corners. The units
* share their pair sources, so one network a pair degenerates all four at a
* sixteenth of the poly length that four networks of the int2 kind would take.
xunit1 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T4 SA1 SA2 SB1 SB2 fdda
xunit2 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T4 SA1 SA2 SB1 SB2 fdda
xunit3 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T4 SA1 SA2 SB1 SB2 fdda
xunit4 VDD VSS INP INN FBP FBN OUTP OUTN VBG VTAIL VCN VCP VCMCI T4 SA1 SA2 SB1 SB2 fdda

* DEGENERATION
xdega VDD VSS SA1 SA2 T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 degen1
xdegb VDD VSS SB1 SB2 T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 degen1

* COMMON-MODE LOOP
xcm VDD VSS OUTP OUTN VCM VBG VTAIL VCMCO cmfb

* INTEGRATING CAPACITORS
* 19 units of 14 um x 14 um per side, 7.7 pF, so Gm1b T/C1 is near 0.3. Wire and
* well loads come from the extracted layout (cell int1_open, layout/int1.tcl).
xc1p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=19 m=19
xc1n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=19 m=19

.ends int1_open

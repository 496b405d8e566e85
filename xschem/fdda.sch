v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BULK-DRIVEN FDDA, ONE UNIT} -40 -260 0 0 0.5 0.5 {}
T {int1 is four units in parallel, int2 is one. Each pair's degeneration network is placed one level up} -40 -210 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=INAP}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=INAN}
C {devices/ipin.sym} -400 -60 0 0 {name=p5 lab=INBP}
C {devices/ipin.sym} -400 -30 0 0 {name=p6 lab=INBN}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=VBG}
C {devices/ipin.sym} -400 50 0 0 {name=p10 lab=VTAIL}
C {devices/ipin.sym} -400 80 0 0 {name=p11 lab=VCN}
C {devices/ipin.sym} -400 110 0 0 {name=p12 lab=VCP}
C {devices/ipin.sym} -400 140 0 0 {name=p13 lab=VCMC}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=SA1}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=SA2}
C {devices/iopin.sym} -400 250 0 0 {name=p16 lab=SB1}
C {devices/iopin.sym} -400 280 0 0 {name=p17 lab=SB2}

T {PAIR A TAILS} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTA1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMTA1s lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMTA1g lab=VTAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMTA1d lab=SA1}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMTA1b lab=VDD}
T {tail unit, 1.5 uA at code 15; L=4 for output resistance and matching} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MTA2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMTA2s lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMTA2g lab=VTAIL}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMTA2d lab=SA2}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMTA2b lab=VDD}

T {PAIR A} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MIA1 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMIA1s lab=SA1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMIA1g lab=VBG}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMIA1d lab=X1}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMIA1b lab=INAP}
T {own n-well driven by INAP; wide for weak inversion, gmb/I near 4 /V} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MIA2 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=lMIA2s lab=SA2}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMIA2g lab=VBG}
C {devices/lab_pin.sym} 320 230 0 0 {name=lMIA2d lab=X2}
C {devices/lab_pin.sym} 320 200 0 0 {name=lMIA2b lab=INAN}

T {PAIR B TAILS} 1300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MTB1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=lMTB1s lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lMTB1g lab=VTAIL}
C {devices/lab_pin.sym} 1320 30 0 0 {name=lMTB1d lab=SB1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=lMTB1b lab=VDD}
T {pair B is a copy of pair A, so the DAC gain tracks the input gain} 1340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MTB2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=lMTB2s lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMTB2g lab=VTAIL}
C {devices/lab_pin.sym} 1620 30 0 0 {name=lMTB2d lab=SB2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=lMTB2b lab=VDD}

T {PAIR B} 1300 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MIB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=lMIB1s lab=SB1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lMIB1g lab=VBG}
C {devices/lab_pin.sym} 1320 230 0 0 {name=lMIB1d lab=X2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=lMIB1b lab=INBP}
T {drains crossed against pair A: OUT follows (INA) - (INB)} 1340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MIB2 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=lMIB2s lab=SB2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lMIB2g lab=VBG}
C {devices/lab_pin.sym} 1620 230 0 0 {name=lMIB2d lab=X1}
C {devices/lab_pin.sym} 1620 200 0 0 {name=lMIB2b lab=INBN}

T {LOAD} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MBM1 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=lMBM1s lab=SBM1}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMBM1g lab=VTAIL}
C {devices/lab_pin.sym} 20 830 0 0 {name=lMBM1d lab=X1}
C {devices/lab_pin.sym} 20 800 0 0 {name=lMBM1b lab=VDD}
T {standing current, 2.1 uA at code 15, widens the load's range beside the pairs' share; 33 kohm in the source cuts its noise at X, and W=8 restores the current} 40 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MBM2 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=lMBM2s lab=SBM2}
C {devices/lab_pin.sym} 280 800 0 0 {name=lMBM2g lab=VTAIL}
C {devices/lab_pin.sym} 320 830 0 0 {name=lMBM2d lab=X2}
C {devices/lab_pin.sym} 320 800 0 0 {name=lMBM2b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MLN1 L=2 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=lMLN1d lab=X1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMLN1g lab=X1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=lMLN1s lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=lMLN1b lab=VSS}
T {diode in weak inversion, undegenerated, so the output current stays linear in the pair current up to the cutoff; 24 um2 for flicker} 40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MLN2 L=2 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=lMLN2d lab=X2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=lMLN2g lab=X2}
C {devices/lab_pin.sym} 320 1030 0 0 {name=lMLN2s lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=lMLN2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MLP1 L=2 W=8.3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=lMLP1d lab=X1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMLP1g lab=X2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=lMLP1s lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=lMLP1b lab=VSS}
T {cross-coupled, about 0.69 of MLN. Its 4.15 um fingers sit in another width bin of the kit model than the 6 um fingers of MLN and MD, so alpha rises with temperature against the degeneration resistors; 4.15 rather than 4 um brings the held-code fo drift of the extracted int1 under 1% at ff_hot (trim)} 640 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MLP2 L=2 W=8.3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=lMLP2d lab=X2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=lMLP2g lab=X1}
C {devices/lab_pin.sym} 920 1030 0 0 {name=lMLP2s lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=lMLP2b lab=VSS}

T {OUTPUT BRANCH} 1300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=MU1 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=lMU1s lab=VDD}
C {devices/lab_pin.sym} 1280 800 0 0 {name=lMU1g lab=VCMC}
C {devices/lab_pin.sym} 1320 830 0 0 {name=lMU1d lab=DP1}
C {devices/lab_pin.sym} 1320 800 0 0 {name=lMU1b lab=VDD}
T {common-mode current source, copy of the cmfb diode} 1340 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MU2 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=lMU2s lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lMU2g lab=VCMC}
C {devices/lab_pin.sym} 1620 830 0 0 {name=lMU2d lab=DP2}
C {devices/lab_pin.sym} 1620 800 0 0 {name=lMU2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 920 0 0 {name=MCP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 890 0 0 {name=lMCP1s lab=DP1}
C {devices/lab_pin.sym} 1280 920 0 0 {name=lMCP1g lab=VCP}
C {devices/lab_pin.sym} 1320 950 0 0 {name=lMCP1d lab=OUTP}
C {devices/lab_pin.sym} 1320 920 0 0 {name=lMCP1b lab=VDD}
T {cascode raises the output resistance, so the integrator leaks less} 1340 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 920 0 0 {name=MCP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 890 0 0 {name=lMCP2s lab=DP2}
C {devices/lab_pin.sym} 1580 920 0 0 {name=lMCP2g lab=VCP}
C {devices/lab_pin.sym} 1620 950 0 0 {name=lMCP2d lab=OUTN}
C {devices/lab_pin.sym} 1620 920 0 0 {name=lMCP2b lab=VDD}
T {nfet cascode, gate at VCN from the bias cell} 1340 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1080 0 0 {name=MCN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=lMCN1d lab=OUTP}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=lMCN1g lab=VCN}
C {devices/lab_pin.sym} 1320 1110 0 0 {name=lMCN1s lab=DN1}
C {devices/lab_pin.sym} 1320 1080 0 0 {name=lMCN1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1080 0 0 {name=MCN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1050 0 0 {name=lMCN2d lab=OUTN}
C {devices/lab_pin.sym} 1580 1080 0 0 {name=lMCN2g lab=VCN}
C {devices/lab_pin.sym} 1620 1110 0 0 {name=lMCN2s lab=DN2}
C {devices/lab_pin.sym} 1620 1080 0 0 {name=lMCN2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MD1 L=2 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=lMD1d lab=DN1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=lMD1g lab=X1}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=lMD1s lab=VSS}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=lMD1b lab=VSS}
T {equal to MLN, output mirror ratio 1} 1340 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MD2 L=2 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=lMD2d lab=DN2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lMD2g lab=X2}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=lMD2s lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=lMD2b lab=VSS}

C {sky130_fd_pr/res_high_po_0p35.sym} 3900 0 0 0 {name=RBM1 L=34.87 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=lRBM1p lab=VDD}
C {devices/lab_pin.sym} 3900 30 0 0 {name=lRBM1m lab=SBM1}
C {devices/lab_pin.sym} 3880 0 0 0 {name=lRBM1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 0 0 0 {name=RBM2 L=34.87 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=lRBM2p lab=VDD}
C {devices/lab_pin.sym} 4200 30 0 0 {name=lRBM2m lab=SBM2}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lRBM2b lab=VSS}

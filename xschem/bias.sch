v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND TRIM} -40 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 80 0 0 {name=p23 lab=VCM}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -400 -50 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -400 -20 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 10 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=TRIM4}
C {devices/opin.sym} -300 -120 0 0 {name=p9 lab=VTAIL}
C {devices/opin.sym} -300 -90 0 0 {name=p10 lab=VBG}
C {devices/opin.sym} -300 -60 0 0 {name=p11 lab=VCN}
C {devices/opin.sym} -300 -30 0 0 {name=p12 lab=VCP}
C {devices/opin.sym} -300 10 0 0 {name=p13 lab=T0}
C {devices/opin.sym} -300 40 0 0 {name=p14 lab=T1}
C {devices/opin.sym} -300 70 0 0 {name=p15 lab=T2}
C {devices/opin.sym} -300 100 0 0 {name=p16 lab=T3}
C {devices/opin.sym} -300 130 0 0 {name=p17 lab=T4}
C {devices/opin.sym} -300 170 0 0 {name=p18 lab=TB0}
C {devices/opin.sym} -300 200 0 0 {name=p19 lab=TB1}
C {devices/opin.sym} -300 230 0 0 {name=p20 lab=TB2}
C {devices/opin.sym} -300 260 0 0 {name=p21 lab=TB3}
C {devices/opin.sym} -300 290 0 0 {name=p22 lab=TB4}

T {REFERENCE DIODE} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=1 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMB0s lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMB0g lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMB0d lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMB0b lab=VDD}
T {64 units of 78 nA from the 5 uA drawn at IBIAS; same unit as every mirror below} 40 -20 0 0 0.15 0.15 {}

T {TEMPERATURE SHAPING} 2400 -60 0 0 0.3 0.3 {}
T {The trimmed mirror copies VREF, not IBIAS. VREF's current rises with temperature, which holds the held-code fo against the fall of the pairs' Gm} 2400 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBS L=0.5 W=5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=lMBSs lab=SBS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lMBSg lab=IBIAS}
C {devices/lab_pin.sym} 2420 30 0 0 {name=lMBSd lab=NS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=lMBSb lab=VDD}
T {two units under RBS carry 0.99, 1.24 and 1.41 uA at -40 C 1.62 V, 27 C 1.8 V and 85 C 1.98 V (tt, schematic)} 2440 -20 0 0 0.15 0.15 {}
T {The units are short because at a fixed current their VGS falls faster with temperature than MB0's, and the difference adds to the rise above 27 C} 2440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=RBS L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=lRBSp lab=VDD}
C {devices/lab_pin.sym} 2700 30 0 0 {name=lRBSm lab=SBS}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lRBSb lab=VSS}
T {sets VREF's current at 27 C within 0.3% of 16 units of MB0's (1.248 uA, tt, schematic)} 2720 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MNS L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=lMNSd lab=NS}
C {devices/lab_pin.sym} 2380 200 0 0 {name=lMNSg lab=NS}
C {devices/lab_pin.sym} 2420 230 0 0 {name=lMNSs lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 0 {name=lMNSb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MNR L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=lMNRd lab=VREF}
C {devices/lab_pin.sym} 2680 200 0 0 {name=lMNRg lab=NS}
C {devices/lab_pin.sym} 2720 230 0 0 {name=lMNRs lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 0 {name=lMNRb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MBR L=4 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=lMBRs lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lMBRg lab=VREF}
C {devices/lab_pin.sym} 3020 30 0 0 {name=lMBRd lab=VREF}
C {devices/lab_pin.sym} 3020 0 0 0 {name=lMBRb lab=VDD}
T {16 units at the shaped current give the trimmed mirror's units 78 nA each at 27 C, as MB0 did (tt)} 3040 -20 0 0 0.15 0.15 {}

T {TRIMMED MIRROR} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MBASE L=4 W=1 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMBASEs lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMBASEg lab=VREF}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMBASEd lab=ITR}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMBASEb lab=VDD}
T {24 fixed units: fo step near 3.8% at code 0, range 2.1 to 1} 340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MW0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMW0s lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMW0g lab=VREF}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMW0d lab=W0}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMW0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=lMS0s lab=W0}
C {devices/lab_pin.sym} 580 120 0 0 {name=lMS0g lab=TB0}
C {devices/lab_pin.sym} 620 150 0 0 {name=lMS0d lab=ITR}
C {devices/lab_pin.sym} 620 120 0 0 {name=lMS0b lab=VDD}
T {drain switch, on while TRIM0 is high} 640 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MW1 L=4 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMW1s lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMW1g lab=VREF}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMW1d lab=W1}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMW1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=lMS1s lab=W1}
C {devices/lab_pin.sym} 880 120 0 0 {name=lMS1g lab=TB1}
C {devices/lab_pin.sym} 920 150 0 0 {name=lMS1d lab=ITR}
C {devices/lab_pin.sym} 920 120 0 0 {name=lMS1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MW2 L=4 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lMW2s lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMW2g lab=VREF}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lMW2d lab=W2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lMW2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=lMS2s lab=W2}
C {devices/lab_pin.sym} 1180 120 0 0 {name=lMS2g lab=TB2}
C {devices/lab_pin.sym} 1220 150 0 0 {name=lMS2d lab=ITR}
C {devices/lab_pin.sym} 1220 120 0 0 {name=lMS2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MW3 L=4 W=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lMW3s lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lMW3g lab=VREF}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lMW3d lab=W3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lMW3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 0 {name=lMS3s lab=W3}
C {devices/lab_pin.sym} 1480 120 0 0 {name=lMS3g lab=TB3}
C {devices/lab_pin.sym} 1520 150 0 0 {name=lMS3d lab=ITR}
C {devices/lab_pin.sym} 1520 120 0 0 {name=lMS3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MW4 L=4 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=lMW4s lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMW4g lab=VREF}
C {devices/lab_pin.sym} 1820 30 0 0 {name=lMW4d lab=W4}
C {devices/lab_pin.sym} 1820 0 0 0 {name=lMW4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=lMS4s lab=W4}
C {devices/lab_pin.sym} 1780 120 0 0 {name=lMS4g lab=TB4}
C {devices/lab_pin.sym} 1820 150 0 0 {name=lMS4d lab=ITR}
C {devices/lab_pin.sym} 1820 120 0 0 {name=lMS4b lab=VDD}

T {TAIL REFERENCE} 300 240 0 0 0.3 0.3 {}
T {nfet mirror carries 9/8 of the trimmed current to the tail diode. The extra eighth raises the pairs' degeneration D, which sets the mid-supply HD3 at ss_cold} 340 360 0 0 0.15 0.15 {}
T {MNS, MNR, MNT and MNV are long and wide because their flicker noise scales pair B's current, which the DAC state turns into a differential error} 340 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNT L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=lMNTd lab=ITR}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMNTg lab=ITR}
C {devices/lab_pin.sym} 320 330 0 0 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=lMNTb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNV L=16 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=lMNVd lab=VTAIL}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMNVg lab=ITR}
C {devices/lab_pin.sym} 620 330 0 0 {name=lMNVs lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=lMNVb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MTD L=8 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=lMTDs lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMTDg lab=VTAIL}
C {devices/lab_pin.sym} 920 330 0 0 {name=lMTDd lab=VTAIL}
C {devices/lab_pin.sym} 920 300 0 0 {name=lMTDb lab=VDD}
T {two tail units: every tail unit carries 9/16 of the trimmed current} 940 280 0 0 0.15 0.15 {}

T {FIXED SINK REFERENCE} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MF1 L=4 W=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=lMF1s lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=lMF1g lab=IBIAS}
C {devices/lab_pin.sym} 20 530 0 0 {name=lMF1d lab=NF}
C {devices/lab_pin.sym} 20 500 0 0 {name=lMF1b lab=VDD}
T {1.56 uA, untrimmed} 40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNF L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=lMNFd lab=NF}
C {devices/lab_pin.sym} -20 620 0 0 {name=lMNFg lab=NF}
C {devices/lab_pin.sym} 20 650 0 0 {name=lMNFs lab=VSS}
C {devices/lab_pin.sym} 20 620 0 0 {name=lMNFb lab=VSS}

T {VBG sink, 3.1 uA; W = 16 keeps it saturated down to about 0.1 V} 940 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=MRS L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=lMRSd lab=VBG}
C {devices/lab_pin.sym} 880 760 0 0 {name=lMRSg lab=NF}
C {devices/lab_pin.sym} 920 790 0 0 {name=lMRSs lab=VSS}
C {devices/lab_pin.sym} 920 760 0 0 {name=lMRSb lab=VSS}

T {CASCODE GATES} 1200 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MFC L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=lMFCs lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=lMFCg lab=VTAIL}
C {devices/lab_pin.sym} 1220 530 0 0 {name=lMFCd lab=VCN}
C {devices/lab_pin.sym} 1220 500 0 0 {name=lMFCb lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 620 0 0 {name=MCND L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 590 0 0 {name=lMCNDd lab=VCN}
C {devices/lab_pin.sym} 1180 620 0 0 {name=lMCNDg lab=VCN}
C {devices/lab_pin.sym} 1220 650 0 0 {name=lMCNDs lab=SCN}
C {devices/lab_pin.sym} 1220 620 0 0 {name=lMCNDb lab=VSS}
T {narrow and long: VGS of the cascode plus about 0.25 V for MD, above the replica resistor} 1240 600 0 0 0.15 0.15 {}
T {long lvt diode: VCP near VDD - 1.2 V leaves MU about 0.5 V} 1540 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MCPD L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=lMCPDs lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=lMCPDg lab=VCP}
C {devices/lab_pin.sym} 1520 530 0 0 {name=lMCPDd lab=VCP}
C {devices/lab_pin.sym} 1520 500 0 0 {name=lMCPDb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MCPS L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 590 0 0 {name=lMCPSd lab=VCP}
C {devices/lab_pin.sym} 1480 620 0 0 {name=lMCPSg lab=NF}
C {devices/lab_pin.sym} 1520 650 0 0 {name=lMCPSs lab=VSS}
C {devices/lab_pin.sym} 1520 620 0 0 {name=lMCPSb lab=VSS}
T {TRIM BUFFERS} 0 820 0 0 0.3 0.3 {}
T {minimum inverters: TB drives the mirror switches and the fdda pfet switches, T the fdda nfet switches} 0 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=lMIP0s lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=lMIP0g lab=TRIM0}
C {devices/lab_pin.sym} 20 930 0 0 {name=lMIP0d lab=TB0}
C {devices/lab_pin.sym} 20 900 0 0 {name=lMIP0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=lMIN0d lab=TB0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMIN0g lab=TRIM0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=lMIN0s lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=lMIN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=MJP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 0 {name=lMJP0s lab=VDD}
C {devices/lab_pin.sym} 100 900 0 0 {name=lMJP0g lab=TB0}
C {devices/lab_pin.sym} 140 930 0 0 {name=lMJP0d lab=T0}
C {devices/lab_pin.sym} 140 900 0 0 {name=lMJP0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 1000 0 0 {name=MJN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 970 0 0 {name=lMJN0d lab=T0}
C {devices/lab_pin.sym} 100 1000 0 0 {name=lMJN0g lab=TB0}
C {devices/lab_pin.sym} 140 1030 0 0 {name=lMJN0s lab=VSS}
C {devices/lab_pin.sym} 140 1000 0 0 {name=lMJN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=lMIP1s lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=lMIP1g lab=TRIM1}
C {devices/lab_pin.sym} 320 930 0 0 {name=lMIP1d lab=TB1}
C {devices/lab_pin.sym} 320 900 0 0 {name=lMIP1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=lMIN1d lab=TB1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=lMIN1g lab=TRIM1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=lMIN1s lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=lMIN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=MJP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 0 {name=lMJP1s lab=VDD}
C {devices/lab_pin.sym} 400 900 0 0 {name=lMJP1g lab=TB1}
C {devices/lab_pin.sym} 440 930 0 0 {name=lMJP1d lab=T1}
C {devices/lab_pin.sym} 440 900 0 0 {name=lMJP1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MJN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 0 {name=lMJN1d lab=T1}
C {devices/lab_pin.sym} 400 1000 0 0 {name=lMJN1g lab=TB1}
C {devices/lab_pin.sym} 440 1030 0 0 {name=lMJN1s lab=VSS}
C {devices/lab_pin.sym} 440 1000 0 0 {name=lMJN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=lMIP2s lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=lMIP2g lab=TRIM2}
C {devices/lab_pin.sym} 620 930 0 0 {name=lMIP2d lab=TB2}
C {devices/lab_pin.sym} 620 900 0 0 {name=lMIP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=lMIN2d lab=TB2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMIN2g lab=TRIM2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=lMIN2s lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=lMIN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MJP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=lMJP2s lab=VDD}
C {devices/lab_pin.sym} 700 900 0 0 {name=lMJP2g lab=TB2}
C {devices/lab_pin.sym} 740 930 0 0 {name=lMJP2d lab=T2}
C {devices/lab_pin.sym} 740 900 0 0 {name=lMJP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MJN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=lMJN2d lab=T2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=lMJN2g lab=TB2}
C {devices/lab_pin.sym} 740 1030 0 0 {name=lMJN2s lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 0 {name=lMJN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=lMIP3s lab=VDD}
C {devices/lab_pin.sym} 880 900 0 0 {name=lMIP3g lab=TRIM3}
C {devices/lab_pin.sym} 920 930 0 0 {name=lMIP3d lab=TB3}
C {devices/lab_pin.sym} 920 900 0 0 {name=lMIP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=lMIN3d lab=TB3}
C {devices/lab_pin.sym} 880 1000 0 0 {name=lMIN3g lab=TRIM3}
C {devices/lab_pin.sym} 920 1030 0 0 {name=lMIN3s lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=lMIN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MJP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 0 {name=lMJP3s lab=VDD}
C {devices/lab_pin.sym} 1000 900 0 0 {name=lMJP3g lab=TB3}
C {devices/lab_pin.sym} 1040 930 0 0 {name=lMJP3d lab=T3}
C {devices/lab_pin.sym} 1040 900 0 0 {name=lMJP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1000 0 0 {name=MJN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 0 {name=lMJN3d lab=T3}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=lMJN3g lab=TB3}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=lMJN3s lab=VSS}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=lMJN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=lMIP4s lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=lMIP4g lab=TRIM4}
C {devices/lab_pin.sym} 1220 930 0 0 {name=lMIP4d lab=TB4}
C {devices/lab_pin.sym} 1220 900 0 0 {name=lMIP4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=lMIN4d lab=TB4}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lMIN4g lab=TRIM4}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=lMIN4s lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=lMIN4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 900 0 0 {name=MJP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 870 0 0 {name=lMJP4s lab=VDD}
C {devices/lab_pin.sym} 1300 900 0 0 {name=lMJP4g lab=TB4}
C {devices/lab_pin.sym} 1340 930 0 0 {name=lMJP4d lab=T4}
C {devices/lab_pin.sym} 1340 900 0 0 {name=lMJP4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1000 0 0 {name=MJN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 970 0 0 {name=lMJN4d lab=T4}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=lMJN4g lab=TB4}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=lMJN4s lab=VSS}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=lMJN4b lab=VSS}
T {VBG FROM VCM} 300 440 0 0 0.3 0.3 {}
T {VBG sits a VGS multiplier below VCM, so the pair sources follow VCM; int1's Gm then moved by 1.2% at most between 1.62 V and 1.98 V at tt. VCM sources 2.2 uA at code 0 and 1.0 uA at code 31 (tt)} 300 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 620 0 0 {name=MYN L=1 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 0 {name=lMYNd lab=VCM}
C {devices/lab_pin.sym} 280 620 0 0 {name=lMYNg lab=GY}
C {devices/lab_pin.sym} 320 650 0 0 {name=lMYNs lab=VBG}
C {devices/lab_pin.sym} 320 620 0 0 {name=lMYNb lab=VSS}
T {deep weak inversion: VBG rises from 0.20 V at -40 C to 0.36 V at 85 C (tt), which the pair needs against the drift} 340 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 620 0 0 {name=RY1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 590 0 0 {name=lRY1p lab=VCM}
C {devices/lab_pin.sym} 600 650 0 0 {name=lRY1m lab=GY}
C {devices/lab_pin.sym} 580 620 0 0 {name=lRY1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 760 0 0 {name=RY2 W=0.35 L=537.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 730 0 0 {name=lRY2p lab=GY}
C {devices/lab_pin.sym} 600 790 0 0 {name=lRY2m lab=VBG}
C {devices/lab_pin.sym} 580 760 0 0 {name=lRY2b lab=VSS}
T {280 and 536 kohm (op at tt): 1.52 times VGS, so VBG 0.29 V at code 0 and 0.35 V at code 31 (tt, schematic)} 620 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 760 0 0 {name=RCN L=16.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 730 0 0 {name=lRCNp lab=SCN}
C {devices/lab_pin.sym} 1200 790 0 0 {name=lRCNm lab=TCN}
C {devices/lab_pin.sym} 1180 760 0 0 {name=lRCNb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 880 0 0 {name=RSCN L=31.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 850 0 0 {name=lRSCNp lab=TCN}
C {devices/lab_pin.sym} 1200 910 0 0 {name=lRSCNm lab=VSS}
C {devices/lab_pin.sym} 1180 880 0 0 {name=lRSCNb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 880 0 0 {name=MSCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 850 0 0 {name=lMSCNd lab=TCN}
C {devices/lab_pin.sym} 1330 880 0 0 {name=lMSCNg lab=T4}
C {devices/lab_pin.sym} 1370 910 0 0 {name=lMSCNs lab=VSS}
C {devices/lab_pin.sym} 1370 880 0 0 {name=lMSCNb lab=VSS}
T {replica of a load finger's source resistor at a tail unit's current, scaled by the finger's share, so DN follows the load's sources over the codes} 1240 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MVB L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 0 {name=lMVBs lab=VDD}
C {devices/lab_pin.sym} 880 640 0 0 {name=lMVBg lab=VTAIL}
C {devices/lab_pin.sym} 920 670 0 0 {name=lMVBd lab=VBG}
C {devices/lab_pin.sym} 920 640 0 0 {name=lMVBb lab=VDD}
T {a tail unit into VBG takes current from the multiplier as the code rises, so VBG and the pair sources rise with the load's I R} 940 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 640 0 0 {name=MVBS L=8 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 610 0 0 {name=lMVBSs lab=VDD}
C {devices/lab_pin.sym} 1030 640 0 0 {name=lMVBSg lab=VTAIL}
C {devices/lab_pin.sym} 1070 670 0 0 {name=lMVBSd lab=VBS}
C {devices/lab_pin.sym} 1070 640 0 0 {name=lMVBSb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 760 0 0 {name=MVBW L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 730 0 0 {name=lMVBWs lab=VBS}
C {devices/lab_pin.sym} 1030 760 0 0 {name=lMVBWg lab=T4}
C {devices/lab_pin.sym} 1070 790 0 0 {name=lMVBWd lab=VBG}
C {devices/lab_pin.sym} 1070 760 0 0 {name=lMVBWb lab=VDD}
T {MVBS is the part of MVB that MVBW cuts off from code 16 up, when TRIM4 shorts the load's lower segments} 1090 600 0 0 0.15 0.15 {}
T {MSCN and RSCN copy a finger's switch and lower segment, so the replica follows TRIM4 as the load does} 1390 850 0 0 0.15 0.15 {}

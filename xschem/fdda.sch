v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BULK-DRIVEN FDDA, ONE UNIT} -40 -260 0 0 0.5 0.5 {}
T {int1 is four units in parallel, int2 is one. Each pair's degeneration network is placed one level up} -40 -210 0 0 0.3 0.3 {}
T {Typed out by xschem/fdda.py. Edit the script and run it again, not this sheet} -40 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=INAP}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=INAN}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INBP}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=INBN}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=VBG}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=VTAIL}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=VCN}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=VCP}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=VCMC}
C {devices/ipin.sym} -400 190 0 0 {name=p14 lab=T4}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=SA1}
C {devices/iopin.sym} -400 250 0 0 {name=p16 lab=SA2}
C {devices/iopin.sym} -400 280 0 0 {name=p17 lab=SB1}
C {devices/iopin.sym} -400 310 0 0 {name=p18 lab=SB2}
T {PAIR TAILS} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTA1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMTA1t lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMTA1g lab=VTAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMTA1e lab=SA1}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMTA1b lab=VDD}
T {tail unit; four times the area of a W=2 L=4 unit at the same W/L cuts its flicker noise} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MTA2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMTA2t lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMTA2g lab=VTAIL}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMTA2e lab=SA2}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMTA2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTB1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMTB1t lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMTB1g lab=VTAIL}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMTB1e lab=SB1}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMTB1b lab=VDD}
T {pair B tail, the same unit as pair A's, so Gm1b tracks Gm1a} 640 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MTB2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMTB2t lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMTB2g lab=VTAIL}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMTB2e lab=SB2}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMTB2b lab=VDD}
T {INPUT PAIRS} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MIA1 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMIA1t lab=SA1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMIA1g lab=VBG}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMIA1e lab=X1}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMIA1b lab=INAP}
T {own n-well driven by INAP; wide for weak inversion} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MIA2 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=lMIA2t lab=SA2}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMIA2g lab=VBG}
C {devices/lab_pin.sym} 320 230 0 0 {name=lMIA2e lab=X2}
C {devices/lab_pin.sym} 320 200 0 0 {name=lMIA2b lab=INAN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MIB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=lMIB1t lab=SB1}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMIB1g lab=VBG}
C {devices/lab_pin.sym} 620 230 0 0 {name=lMIB1e lab=X2}
C {devices/lab_pin.sym} 620 200 0 0 {name=lMIB1b lab=INBP}
T {drains crossed against pair A: OUT follows (INA) - (INB)} 640 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MIB2 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=lMIB2t lab=SB2}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMIB2g lab=VBG}
C {devices/lab_pin.sym} 920 230 0 0 {name=lMIB2e lab=X1}
C {devices/lab_pin.sym} 920 200 0 0 {name=lMIB2b lab=INBN}
T {LOAD CURRENT MIRROR} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBM1 L=4 W=13 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMBM1t lab=SBM1}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMBM1g lab=VTAIL}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMBM1e lab=X1}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMBM1b lab=VDD}
T {standing current beside the pairs' share widens the load's range; RBM degenerates it} 40 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=RBM1 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=lRBM1p lab=VDD}
C {devices/lab_pin.sym} 300 430 0 0 {name=lRBM1m lab=SBM1}
C {devices/lab_pin.sym} 280 400 0 0 {name=lRBM1b lab=VSS}
T {60 um of poly under MBM, so the mirror's flicker current is degenerated like the load's} 320 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MBM2 L=4 W=13 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=lMBM2t lab=SBM2}
C {devices/lab_pin.sym} 580 400 0 0 {name=lMBM2g lab=VTAIL}
C {devices/lab_pin.sym} 620 430 0 0 {name=lMBM2e lab=X2}
C {devices/lab_pin.sym} 620 400 0 0 {name=lMBM2b lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=RBM2 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=lRBM2p lab=VDD}
C {devices/lab_pin.sym} 900 430 0 0 {name=lRBM2m lab=SBM2}
C {devices/lab_pin.sym} 880 400 0 0 {name=lRBM2b lab=VSS}
T {DEGENERATED LOAD} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MLN1A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=lMLN1At lab=X1}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMLN1Ag lab=X1}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMLN1Ae lab=SLN1A}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMLN1Ab lab=VSS}
T {unit finger: MLN, MLP and MD are 3, 2 and 3 equal fingers, so alpha is 2/3 and all share one current law} 40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=RLN1A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=lRLN1Ap lab=SLN1A}
C {devices/lab_pin.sym} 600 630 0 0 {name=lRLN1Am lab=TLN1A}
C {devices/lab_pin.sym} 580 600 0 0 {name=lRLN1Ab lab=VSS}
T {each finger has its own source resistor, so the load's flicker and thermal current fall by the degeneration} 620 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=RSLN1A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=lRSLN1Ap lab=TLN1A}
C {devices/lab_pin.sym} 1200 630 0 0 {name=lRSLN1Am lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lRSLN1Ab lab=VSS}
T {lower segment, shorted by MSLN1A from code 16 up, keeps I R near constant over the codes} 1220 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSLN1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=lMSLN1At lab=TLN1A}
C {devices/lab_pin.sym} 1780 600 0 0 {name=lMSLN1Ag lab=T4}
C {devices/lab_pin.sym} 1820 630 0 0 {name=lMSLN1Ae lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=lMSLN1Ab lab=VSS}
T {minimum-length switch, on from code 16 up, where it shorts the lower segment} 1840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MLN1B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=lMLN1Bt lab=X1}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMLN1Bg lab=X1}
C {devices/lab_pin.sym} 20 830 0 0 {name=lMLN1Be lab=SLN1B}
C {devices/lab_pin.sym} 20 800 0 0 {name=lMLN1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 800 0 0 {name=RLN1B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=lRLN1Bp lab=SLN1B}
C {devices/lab_pin.sym} 600 830 0 0 {name=lRLN1Bm lab=TLN1B}
C {devices/lab_pin.sym} 580 800 0 0 {name=lRLN1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 800 0 0 {name=RSLN1B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=lRSLN1Bp lab=TLN1B}
C {devices/lab_pin.sym} 1200 830 0 0 {name=lRSLN1Bm lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lRSLN1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MSLN1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=lMSLN1Bt lab=TLN1B}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lMSLN1Bg lab=T4}
C {devices/lab_pin.sym} 1820 830 0 0 {name=lMSLN1Be lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 0 {name=lMSLN1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MLN1C L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=lMLN1Ct lab=X1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMLN1Cg lab=X1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=lMLN1Ce lab=SLN1C}
C {devices/lab_pin.sym} 20 1000 0 0 {name=lMLN1Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1000 0 0 {name=RLN1C L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=lRLN1Cp lab=SLN1C}
C {devices/lab_pin.sym} 600 1030 0 0 {name=lRLN1Cm lab=TLN1C}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lRLN1Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1000 0 0 {name=RSLN1C L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=lRSLN1Cp lab=TLN1C}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=lRSLN1Cm lab=VSS}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lRSLN1Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MSLN1C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=lMSLN1Ct lab=TLN1C}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=lMSLN1Cg lab=T4}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=lMSLN1Ce lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=lMSLN1Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MLP1A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=lMLP1At lab=X1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMLP1Ag lab=X2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=lMLP1Ae lab=SLP1A}
C {devices/lab_pin.sym} 20 1200 0 0 {name=lMLP1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=RLP1A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=lRLP1Ap lab=SLP1A}
C {devices/lab_pin.sym} 600 1230 0 0 {name=lRLP1Am lab=TLP1A}
C {devices/lab_pin.sym} 580 1200 0 0 {name=lRLP1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RSLP1A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=lRSLP1Ap lab=TLP1A}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=lRSLP1Am lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lRSLP1Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MSLP1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=lMSLP1At lab=TLP1A}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lMSLP1Ag lab=T4}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=lMSLP1Ae lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=lMSLP1Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MLP1B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=lMLP1Bt lab=X1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lMLP1Bg lab=X2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=lMLP1Be lab=SLP1B}
C {devices/lab_pin.sym} 20 1400 0 0 {name=lMLP1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1400 0 0 {name=RLP1B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=lRLP1Bp lab=SLP1B}
C {devices/lab_pin.sym} 600 1430 0 0 {name=lRLP1Bm lab=TLP1B}
C {devices/lab_pin.sym} 580 1400 0 0 {name=lRLP1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1400 0 0 {name=RSLP1B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=lRSLP1Bp lab=TLP1B}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=lRSLP1Bm lab=VSS}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=lRSLP1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MSLP1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=lMSLP1Bt lab=TLP1B}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=lMSLP1Bg lab=T4}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=lMSLP1Be lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=lMSLP1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MD1A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=lMD1At lab=DN1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lMD1Ag lab=X1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=lMD1Ae lab=SD1A}
C {devices/lab_pin.sym} 20 1600 0 0 {name=lMD1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RD1A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=lRD1Ap lab=SD1A}
C {devices/lab_pin.sym} 600 1630 0 0 {name=lRD1Am lab=TD1A}
C {devices/lab_pin.sym} 580 1600 0 0 {name=lRD1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RSD1A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=lRSD1Ap lab=TD1A}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=lRSD1Am lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=lRSD1Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MSD1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=lMSD1At lab=TD1A}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=lMSD1Ag lab=T4}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=lMSD1Ae lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=lMSD1Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MD1B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=lMD1Bt lab=DN1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lMD1Bg lab=X1}
C {devices/lab_pin.sym} 20 1830 0 0 {name=lMD1Be lab=SD1B}
C {devices/lab_pin.sym} 20 1800 0 0 {name=lMD1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1800 0 0 {name=RD1B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=lRD1Bp lab=SD1B}
C {devices/lab_pin.sym} 600 1830 0 0 {name=lRD1Bm lab=TD1B}
C {devices/lab_pin.sym} 580 1800 0 0 {name=lRD1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1800 0 0 {name=RSD1B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=lRSD1Bp lab=TD1B}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=lRSD1Bm lab=VSS}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lRSD1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MSD1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=lMSD1Bt lab=TD1B}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=lMSD1Bg lab=T4}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=lMSD1Be lab=VSS}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=lMSD1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MD1C L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=lMD1Ct lab=DN1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lMD1Cg lab=X1}
C {devices/lab_pin.sym} 20 2030 0 0 {name=lMD1Ce lab=SD1C}
C {devices/lab_pin.sym} 20 2000 0 0 {name=lMD1Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2000 0 0 {name=RD1C L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=lRD1Cp lab=SD1C}
C {devices/lab_pin.sym} 600 2030 0 0 {name=lRD1Cm lab=TD1C}
C {devices/lab_pin.sym} 580 2000 0 0 {name=lRD1Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2000 0 0 {name=RSD1C L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=lRSD1Cp lab=TD1C}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=lRSD1Cm lab=VSS}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=lRSD1Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MSD1C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=lMSD1Ct lab=TD1C}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=lMSD1Cg lab=T4}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=lMSD1Ce lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=lMSD1Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MLN2A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=lMLN2At lab=X2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lMLN2Ag lab=X2}
C {devices/lab_pin.sym} 20 2230 0 0 {name=lMLN2Ae lab=SLN2A}
C {devices/lab_pin.sym} 20 2200 0 0 {name=lMLN2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2200 0 0 {name=RLN2A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2170 0 0 {name=lRLN2Ap lab=SLN2A}
C {devices/lab_pin.sym} 600 2230 0 0 {name=lRLN2Am lab=TLN2A}
C {devices/lab_pin.sym} 580 2200 0 0 {name=lRLN2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2200 0 0 {name=RSLN2A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=lRSLN2Ap lab=TLN2A}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=lRSLN2Am lab=VSS}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=lRSLN2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MSLN2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=lMSLN2At lab=TLN2A}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=lMSLN2Ag lab=T4}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=lMSLN2Ae lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=lMSLN2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MLN2B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=lMLN2Bt lab=X2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lMLN2Bg lab=X2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=lMLN2Be lab=SLN2B}
C {devices/lab_pin.sym} 20 2400 0 0 {name=lMLN2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2400 0 0 {name=RLN2B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=lRLN2Bp lab=SLN2B}
C {devices/lab_pin.sym} 600 2430 0 0 {name=lRLN2Bm lab=TLN2B}
C {devices/lab_pin.sym} 580 2400 0 0 {name=lRLN2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2400 0 0 {name=RSLN2B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=lRSLN2Bp lab=TLN2B}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=lRSLN2Bm lab=VSS}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=lRSLN2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MSLN2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=lMSLN2Bt lab=TLN2B}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=lMSLN2Bg lab=T4}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=lMSLN2Be lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=lMSLN2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MLN2C L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=lMLN2Ct lab=X2}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lMLN2Cg lab=X2}
C {devices/lab_pin.sym} 20 2630 0 0 {name=lMLN2Ce lab=SLN2C}
C {devices/lab_pin.sym} 20 2600 0 0 {name=lMLN2Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2600 0 0 {name=RLN2C L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2570 0 0 {name=lRLN2Cp lab=SLN2C}
C {devices/lab_pin.sym} 600 2630 0 0 {name=lRLN2Cm lab=TLN2C}
C {devices/lab_pin.sym} 580 2600 0 0 {name=lRLN2Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2600 0 0 {name=RSLN2C L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=lRSLN2Cp lab=TLN2C}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=lRSLN2Cm lab=VSS}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=lRSLN2Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MSLN2C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=lMSLN2Ct lab=TLN2C}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=lMSLN2Cg lab=T4}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=lMSLN2Ce lab=VSS}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=lMSLN2Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=MLP2A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=lMLP2At lab=X2}
C {devices/lab_pin.sym} -20 2800 0 0 {name=lMLP2Ag lab=X1}
C {devices/lab_pin.sym} 20 2830 0 0 {name=lMLP2Ae lab=SLP2A}
C {devices/lab_pin.sym} 20 2800 0 0 {name=lMLP2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2800 0 0 {name=RLP2A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2770 0 0 {name=lRLP2Ap lab=SLP2A}
C {devices/lab_pin.sym} 600 2830 0 0 {name=lRLP2Am lab=TLP2A}
C {devices/lab_pin.sym} 580 2800 0 0 {name=lRLP2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2800 0 0 {name=RSLP2A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=lRSLP2Ap lab=TLP2A}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=lRSLP2Am lab=VSS}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=lRSLP2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2800 0 0 {name=MSLP2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2770 0 0 {name=lMSLP2At lab=TLP2A}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=lMSLP2Ag lab=T4}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=lMSLP2Ae lab=VSS}
C {devices/lab_pin.sym} 1820 2800 0 0 {name=lMSLP2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MLP2B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=lMLP2Bt lab=X2}
C {devices/lab_pin.sym} -20 3000 0 0 {name=lMLP2Bg lab=X1}
C {devices/lab_pin.sym} 20 3030 0 0 {name=lMLP2Be lab=SLP2B}
C {devices/lab_pin.sym} 20 3000 0 0 {name=lMLP2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3000 0 0 {name=RLP2B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2970 0 0 {name=lRLP2Bp lab=SLP2B}
C {devices/lab_pin.sym} 600 3030 0 0 {name=lRLP2Bm lab=TLP2B}
C {devices/lab_pin.sym} 580 3000 0 0 {name=lRLP2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3000 0 0 {name=RSLP2B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=lRSLP2Bp lab=TLP2B}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=lRSLP2Bm lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=lRSLP2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=MSLP2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=lMSLP2Bt lab=TLP2B}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=lMSLP2Bg lab=T4}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=lMSLP2Be lab=VSS}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=lMSLP2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MD2A L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=lMD2At lab=DN2}
C {devices/lab_pin.sym} -20 3200 0 0 {name=lMD2Ag lab=X2}
C {devices/lab_pin.sym} 20 3230 0 0 {name=lMD2Ae lab=SD2A}
C {devices/lab_pin.sym} 20 3200 0 0 {name=lMD2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3200 0 0 {name=RD2A L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3170 0 0 {name=lRD2Ap lab=SD2A}
C {devices/lab_pin.sym} 600 3230 0 0 {name=lRD2Am lab=TD2A}
C {devices/lab_pin.sym} 580 3200 0 0 {name=lRD2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3200 0 0 {name=RSD2A L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=lRSD2Ap lab=TD2A}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=lRSD2Am lab=VSS}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=lRSD2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3200 0 0 {name=MSD2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3170 0 0 {name=lMSD2At lab=TD2A}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=lMSD2Ag lab=T4}
C {devices/lab_pin.sym} 1820 3230 0 0 {name=lMSD2Ae lab=VSS}
C {devices/lab_pin.sym} 1820 3200 0 0 {name=lMSD2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MD2B L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=lMD2Bt lab=DN2}
C {devices/lab_pin.sym} -20 3400 0 0 {name=lMD2Bg lab=X2}
C {devices/lab_pin.sym} 20 3430 0 0 {name=lMD2Be lab=SD2B}
C {devices/lab_pin.sym} 20 3400 0 0 {name=lMD2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3400 0 0 {name=RD2B L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3370 0 0 {name=lRD2Bp lab=SD2B}
C {devices/lab_pin.sym} 600 3430 0 0 {name=lRD2Bm lab=TD2B}
C {devices/lab_pin.sym} 580 3400 0 0 {name=lRD2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3400 0 0 {name=RSD2B L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=lRSD2Bp lab=TD2B}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=lRSD2Bm lab=VSS}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=lRSD2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3400 0 0 {name=MSD2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3370 0 0 {name=lMSD2Bt lab=TD2B}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=lMSD2Bg lab=T4}
C {devices/lab_pin.sym} 1820 3430 0 0 {name=lMSD2Be lab=VSS}
C {devices/lab_pin.sym} 1820 3400 0 0 {name=lMSD2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MD2C L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=lMD2Ct lab=DN2}
C {devices/lab_pin.sym} -20 3600 0 0 {name=lMD2Cg lab=X2}
C {devices/lab_pin.sym} 20 3630 0 0 {name=lMD2Ce lab=SD2C}
C {devices/lab_pin.sym} 20 3600 0 0 {name=lMD2Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3600 0 0 {name=RD2C L=24.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 3570 0 0 {name=lRD2Cp lab=SD2C}
C {devices/lab_pin.sym} 600 3630 0 0 {name=lRD2Cm lab=TD2C}
C {devices/lab_pin.sym} 580 3600 0 0 {name=lRD2Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3600 0 0 {name=RSD2C L=44.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=lRSD2Cp lab=TD2C}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=lRSD2Cm lab=VSS}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=lRSD2Cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3600 0 0 {name=MSD2C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3570 0 0 {name=lMSD2Ct lab=TD2C}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=lMSD2Cg lab=T4}
C {devices/lab_pin.sym} 1820 3630 0 0 {name=lMSD2Ce lab=VSS}
C {devices/lab_pin.sym} 1820 3600 0 0 {name=lMSD2Cb lab=VSS}
T {OUTPUT BRANCH} 2600 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 600 0 0 {name=MU1 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=lMU1t lab=VDD}
C {devices/lab_pin.sym} 2580 600 0 0 {name=lMU1g lab=VCMC}
C {devices/lab_pin.sym} 2620 630 0 0 {name=lMU1e lab=DP1}
C {devices/lab_pin.sym} 2620 600 0 0 {name=lMU1b lab=VDD}
T {common-mode current source, copy of the cmfb diode} 2640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 720 0 0 {name=MCP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 690 0 0 {name=lMCP1t lab=DP1}
C {devices/lab_pin.sym} 2580 720 0 0 {name=lMCP1g lab=VCP}
C {devices/lab_pin.sym} 2620 750 0 0 {name=lMCP1e lab=OUTP}
C {devices/lab_pin.sym} 2620 720 0 0 {name=lMCP1b lab=VDD}
T {cascode raises the output resistance, so the integrator leaks less} 2640 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 840 0 0 {name=MCN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 810 0 0 {name=lMCN1t lab=OUTP}
C {devices/lab_pin.sym} 2580 840 0 0 {name=lMCN1g lab=VCN}
C {devices/lab_pin.sym} 2620 870 0 0 {name=lMCN1e lab=DN1}
C {devices/lab_pin.sym} 2620 840 0 0 {name=lMCN1b lab=VSS}
T {nfet cascode, gate at VCN from the bias cell's replica of the load finger} 2640 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 600 0 0 {name=MU2 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 0 {name=lMU2t lab=VDD}
C {devices/lab_pin.sym} 2880 600 0 0 {name=lMU2g lab=VCMC}
C {devices/lab_pin.sym} 2920 630 0 0 {name=lMU2e lab=DP2}
C {devices/lab_pin.sym} 2920 600 0 0 {name=lMU2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 720 0 0 {name=MCP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 690 0 0 {name=lMCP2t lab=DP2}
C {devices/lab_pin.sym} 2880 720 0 0 {name=lMCP2g lab=VCP}
C {devices/lab_pin.sym} 2920 750 0 0 {name=lMCP2e lab=OUTN}
C {devices/lab_pin.sym} 2920 720 0 0 {name=lMCP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 840 0 0 {name=MCN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 810 0 0 {name=lMCN2t lab=OUTN}
C {devices/lab_pin.sym} 2880 840 0 0 {name=lMCN2g lab=VCN}
C {devices/lab_pin.sym} 2920 870 0 0 {name=lMCN2e lab=DN2}
C {devices/lab_pin.sym} 2920 840 0 0 {name=lMCN2b lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BULK-DRIVEN FDDA, ONE UNIT} -40 -260 0 0 0.5 0.5 {}
T {int1 is four units in parallel, int2 is one} -40 -210 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -400 190 0 0 {name=p14 lab=T0}
C {devices/ipin.sym} -400 220 0 0 {name=p15 lab=T1}
C {devices/ipin.sym} -400 250 0 0 {name=p16 lab=T2}
C {devices/ipin.sym} -400 280 0 0 {name=p17 lab=T3}
C {devices/ipin.sym} -400 310 0 0 {name=p18 lab=T4}
C {devices/ipin.sym} -400 360 0 0 {name=p19 lab=TB0}
C {devices/ipin.sym} -400 390 0 0 {name=p20 lab=TB1}
C {devices/ipin.sym} -400 420 0 0 {name=p21 lab=TB2}
C {devices/ipin.sym} -400 450 0 0 {name=p22 lab=TB3}
C {devices/ipin.sym} -400 480 0 0 {name=p23 lab=TB4}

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

T {PAIR A DEGENERATION} 0 340 0 0 0.3 0.3 {}
T {Conductance is 24 units plus TRIM units, so D stays constant over codes. Three times the first choice of degeneration, for HD3 near -70 dBc at typical} 0 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RAB W=0.35 L=309 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=lRABp lab=SA1}
C {devices/lab_pin.sym} 0 470 0 0 {name=lRABm lab=SA2}
C {devices/lab_pin.sym} -20 440 0 0 {name=lRABb lab=VSS}
T {base, 24 units, 288 kohm} 20 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=RA0 W=0.35 L=7440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=lRA0p lab=SA1}
C {devices/lab_pin.sym} 200 470 0 0 {name=lRA0m lab=SWA0}
C {devices/lab_pin.sym} 180 440 0 0 {name=lRA0b lab=VSS}
T {1 unit} 220 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 560 0 0 {name=MSA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=lMSA0d lab=SWA0}
C {devices/lab_pin.sym} 180 560 0 0 {name=lMSA0g lab=T0}
C {devices/lab_pin.sym} 220 590 0 0 {name=lMSA0s lab=SA2}
C {devices/lab_pin.sym} 220 560 0 0 {name=lMSA0b lab=VSS}
T {switch width follows its bit, so Ron stays a fixed share of the leg} 240 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 440 0 0 {name=RA1 W=0.35 L=3720 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 410 0 0 {name=lRA1p lab=SA1}
C {devices/lab_pin.sym} 400 470 0 0 {name=lRA1m lab=SWA1}
C {devices/lab_pin.sym} 380 440 0 0 {name=lRA1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=lMSA1d lab=SWA1}
C {devices/lab_pin.sym} 380 560 0 0 {name=lMSA1g lab=T1}
C {devices/lab_pin.sym} 420 590 0 0 {name=lMSA1s lab=SA2}
C {devices/lab_pin.sym} 420 560 0 0 {name=lMSA1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 440 0 0 {name=RA2 W=0.35 L=1860 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 410 0 0 {name=lRA2p lab=SA1}
C {devices/lab_pin.sym} 600 470 0 0 {name=lRA2m lab=SWA2}
C {devices/lab_pin.sym} 580 440 0 0 {name=lRA2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 560 0 0 {name=MSA2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=lMSA2d lab=SWA2}
C {devices/lab_pin.sym} 580 560 0 0 {name=lMSA2g lab=T2}
C {devices/lab_pin.sym} 620 590 0 0 {name=lMSA2s lab=SA2}
C {devices/lab_pin.sym} 620 560 0 0 {name=lMSA2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 440 0 0 {name=RA3 W=0.35 L=930 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 410 0 0 {name=lRA3p lab=SA1}
C {devices/lab_pin.sym} 800 470 0 0 {name=lRA3m lab=SWA3}
C {devices/lab_pin.sym} 780 440 0 0 {name=lRA3b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 560 0 0 {name=MSA3 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=lMSA3d lab=SWA3}
C {devices/lab_pin.sym} 780 560 0 0 {name=lMSA3g lab=T3}
C {devices/lab_pin.sym} 820 590 0 0 {name=lMSA3s lab=SA2}
C {devices/lab_pin.sym} 820 560 0 0 {name=lMSA3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 440 0 0 {name=RA4 W=0.35 L=465 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 410 0 0 {name=lRA4p lab=SA1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=lRA4m lab=SWA4}
C {devices/lab_pin.sym} 980 440 0 0 {name=lRA4b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 560 0 0 {name=MSA4 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=lMSA4d lab=SWA4}
C {devices/lab_pin.sym} 980 560 0 0 {name=lMSA4g lab=T4}
C {devices/lab_pin.sym} 1020 590 0 0 {name=lMSA4s lab=SA2}
C {devices/lab_pin.sym} 1020 560 0 0 {name=lMSA4b lab=VSS}
T {16 units} 1020 430 0 0 0.15 0.15 {}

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

T {PAIR B DEGENERATION} 1300 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 440 0 0 {name=RBB W=0.35 L=309 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 410 0 0 {name=lRBBp lab=SB1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=lRBBm lab=SB2}
C {devices/lab_pin.sym} 1280 440 0 0 {name=lRBBb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=RB0 W=0.35 L=7440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=lRB0p lab=SB1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=lRB0m lab=SWB0}
C {devices/lab_pin.sym} 1480 440 0 0 {name=lRB0b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 560 0 0 {name=MSB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 0 {name=lMSB0d lab=SWB0}
C {devices/lab_pin.sym} 1480 560 0 0 {name=lMSB0g lab=T0}
C {devices/lab_pin.sym} 1520 590 0 0 {name=lMSB0s lab=SB2}
C {devices/lab_pin.sym} 1520 560 0 0 {name=lMSB0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 440 0 0 {name=RB1 W=0.35 L=3720 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 410 0 0 {name=lRB1p lab=SB1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=lRB1m lab=SWB1}
C {devices/lab_pin.sym} 1680 440 0 0 {name=lRB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 560 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 0 0 {name=lMSB1d lab=SWB1}
C {devices/lab_pin.sym} 1680 560 0 0 {name=lMSB1g lab=T1}
C {devices/lab_pin.sym} 1720 590 0 0 {name=lMSB1s lab=SB2}
C {devices/lab_pin.sym} 1720 560 0 0 {name=lMSB1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 440 0 0 {name=RB2 W=0.35 L=1860 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 410 0 0 {name=lRB2p lab=SB1}
C {devices/lab_pin.sym} 1900 470 0 0 {name=lRB2m lab=SWB2}
C {devices/lab_pin.sym} 1880 440 0 0 {name=lRB2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 560 0 0 {name=MSB2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 530 0 0 {name=lMSB2d lab=SWB2}
C {devices/lab_pin.sym} 1880 560 0 0 {name=lMSB2g lab=T2}
C {devices/lab_pin.sym} 1920 590 0 0 {name=lMSB2s lab=SB2}
C {devices/lab_pin.sym} 1920 560 0 0 {name=lMSB2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 440 0 0 {name=RB3 W=0.35 L=930 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 410 0 0 {name=lRB3p lab=SB1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=lRB3m lab=SWB3}
C {devices/lab_pin.sym} 2080 440 0 0 {name=lRB3b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 560 0 0 {name=MSB3 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 530 0 0 {name=lMSB3d lab=SWB3}
C {devices/lab_pin.sym} 2080 560 0 0 {name=lMSB3g lab=T3}
C {devices/lab_pin.sym} 2120 590 0 0 {name=lMSB3s lab=SB2}
C {devices/lab_pin.sym} 2120 560 0 0 {name=lMSB3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 440 0 0 {name=RB4 W=0.35 L=465 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 410 0 0 {name=lRB4p lab=SB1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=lRB4m lab=SWB4}
C {devices/lab_pin.sym} 2280 440 0 0 {name=lRB4b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 560 0 0 {name=MSB4 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 530 0 0 {name=lMSB4d lab=SWB4}
C {devices/lab_pin.sym} 2280 560 0 0 {name=lMSB4g lab=T4}
C {devices/lab_pin.sym} 2320 590 0 0 {name=lMSB4s lab=SB2}
C {devices/lab_pin.sym} 2320 560 0 0 {name=lMSB4b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 680 0 0 {name=MPSA0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=lMPSA0s lab=SWA0}
C {devices/lab_pin.sym} 180 680 0 0 {name=lMPSA0g lab=TB0}
C {devices/lab_pin.sym} 220 710 0 0 {name=lMPSA0d lab=SA2}
C {devices/lab_pin.sym} 220 680 0 0 {name=lMPSA0b lab=VDD}
T {pfet beside each nfet switch: the sources reach 1 V at high common mode and 1.62 V, where the nfet alone is nearly off} 240 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 680 0 0 {name=MPSA1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 650 0 0 {name=lMPSA1s lab=SWA1}
C {devices/lab_pin.sym} 380 680 0 0 {name=lMPSA1g lab=TB1}
C {devices/lab_pin.sym} 420 710 0 0 {name=lMPSA1d lab=SA2}
C {devices/lab_pin.sym} 420 680 0 0 {name=lMPSA1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 680 0 0 {name=MPSA2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 650 0 0 {name=lMPSA2s lab=SWA2}
C {devices/lab_pin.sym} 580 680 0 0 {name=lMPSA2g lab=TB2}
C {devices/lab_pin.sym} 620 710 0 0 {name=lMPSA2d lab=SA2}
C {devices/lab_pin.sym} 620 680 0 0 {name=lMPSA2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 680 0 0 {name=MPSA3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 0 {name=lMPSA3s lab=SWA3}
C {devices/lab_pin.sym} 780 680 0 0 {name=lMPSA3g lab=TB3}
C {devices/lab_pin.sym} 820 710 0 0 {name=lMPSA3d lab=SA2}
C {devices/lab_pin.sym} 820 680 0 0 {name=lMPSA3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 680 0 0 {name=MPSA4 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 650 0 0 {name=lMPSA4s lab=SWA4}
C {devices/lab_pin.sym} 980 680 0 0 {name=lMPSA4g lab=TB4}
C {devices/lab_pin.sym} 1020 710 0 0 {name=lMPSA4d lab=SA2}
C {devices/lab_pin.sym} 1020 680 0 0 {name=lMPSA4b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 680 0 0 {name=MPSB0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 650 0 0 {name=lMPSB0s lab=SWB0}
C {devices/lab_pin.sym} 1480 680 0 0 {name=lMPSB0g lab=TB0}
C {devices/lab_pin.sym} 1520 710 0 0 {name=lMPSB0d lab=SB2}
C {devices/lab_pin.sym} 1520 680 0 0 {name=lMPSB0b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 680 0 0 {name=MPSB1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 650 0 0 {name=lMPSB1s lab=SWB1}
C {devices/lab_pin.sym} 1680 680 0 0 {name=lMPSB1g lab=TB1}
C {devices/lab_pin.sym} 1720 710 0 0 {name=lMPSB1d lab=SB2}
C {devices/lab_pin.sym} 1720 680 0 0 {name=lMPSB1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 680 0 0 {name=MPSB2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 650 0 0 {name=lMPSB2s lab=SWB2}
C {devices/lab_pin.sym} 1880 680 0 0 {name=lMPSB2g lab=TB2}
C {devices/lab_pin.sym} 1920 710 0 0 {name=lMPSB2d lab=SB2}
C {devices/lab_pin.sym} 1920 680 0 0 {name=lMPSB2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 680 0 0 {name=MPSB3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 650 0 0 {name=lMPSB3s lab=SWB3}
C {devices/lab_pin.sym} 2080 680 0 0 {name=lMPSB3g lab=TB3}
C {devices/lab_pin.sym} 2120 710 0 0 {name=lMPSB3d lab=SB2}
C {devices/lab_pin.sym} 2120 680 0 0 {name=lMPSB3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 680 0 0 {name=MPSB4 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 650 0 0 {name=lMPSB4s lab=SWB4}
C {devices/lab_pin.sym} 2280 680 0 0 {name=lMPSB4g lab=TB4}
C {devices/lab_pin.sym} 2320 710 0 0 {name=lMPSB4d lab=SB2}
C {devices/lab_pin.sym} 2320 680 0 0 {name=lMPSB4b lab=VDD}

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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MLP1 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=lMLP1d lab=X1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMLP1g lab=X2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=lMLP1s lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=lMLP1b lab=VSS}
T {cross-coupled, two thirds of MLN; enhancement 2.5 to 2.8 over the corners (gm_cm). Its 4 um fingers sit in another width bin of the kit model than the 6 um fingers of MLN and MD, so alpha rises with temperature and holds the held-code fo drift under 1% against the degeneration resistors} 640 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MLP2 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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

C {sky130_fd_pr/res_high_po.sym} 3900 0 0 0 {name=RBM1 W=0.35 L=34.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=lRBM1p lab=VDD}
C {devices/lab_pin.sym} 3900 30 0 0 {name=lRBM1m lab=SBM1}
C {devices/lab_pin.sym} 3880 0 0 0 {name=lRBM1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=RBM2 W=0.35 L=34.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=lRBM2p lab=VDD}
C {devices/lab_pin.sym} 4200 30 0 0 {name=lRBM2m lab=SBM2}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lRBM2b lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAIR DEGENERATION, SECOND INTEGRATOR} -40 -260 0 0 0.5 0.5 {}
T {one network a pair for int2's single fdda unit} -40 -210 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=S1}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=S2}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=T3}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=T4}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=TB0}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=TB1}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=TB2}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=TB3}
C {devices/ipin.sym} -400 190 0 0 {name=p14 lab=TB4}

T {BASE} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 40 0 0 {name=RD L=309 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 10 0 0 {name=lRDp lab=S1}
C {devices/lab_pin.sym} 0 70 0 0 {name=lRDm lab=S2}
C {devices/lab_pin.sym} -20 40 0 0 {name=lRDb lab=VSS}
T {24 units, 301 kohm at tt, D near 7 with the pair, which keeps the mid-supply HD3 under -70 dBc (transfer). With the tails at 24 + code units, D stays constant over codes} 20 30 0 0 0.15 0.15 {}

T {BINARY LEGS} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 40 0 0 {name=R0 L=7440 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 10 0 0 {name=lR0p lab=S1}
C {devices/lab_pin.sym} 200 70 0 0 {name=lR0m lab=SW0}
C {devices/lab_pin.sym} 180 40 0 0 {name=lR0b lab=VSS}
T {1 unit} 220 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=lMN0d lab=SW0}
C {devices/lab_pin.sym} 180 160 0 0 {name=lMN0g lab=T0}
C {devices/lab_pin.sym} 220 190 0 0 {name=lMN0s lab=S2}
C {devices/lab_pin.sym} 220 160 0 0 {name=lMN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 280 0 0 {name=MP0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=lMP0s lab=SW0}
C {devices/lab_pin.sym} 180 280 0 0 {name=lMP0g lab=TB0}
C {devices/lab_pin.sym} 220 310 0 0 {name=lMP0d lab=S2}
C {devices/lab_pin.sym} 220 280 0 0 {name=lMP0b lab=VDD}

C {sky130_fd_pr/res_high_po_0p35.sym} 450 40 0 0 {name=R1 L=3720 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 10 0 0 {name=lR1p lab=S1}
C {devices/lab_pin.sym} 450 70 0 0 {name=lR1m lab=SW1}
C {devices/lab_pin.sym} 430 40 0 0 {name=lR1b lab=VSS}
T {2 units} 470 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 160 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 130 0 0 {name=lMN1d lab=SW1}
C {devices/lab_pin.sym} 430 160 0 0 {name=lMN1g lab=T1}
C {devices/lab_pin.sym} 470 190 0 0 {name=lMN1s lab=S2}
C {devices/lab_pin.sym} 470 160 0 0 {name=lMN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 280 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 250 0 0 {name=lMP1s lab=SW1}
C {devices/lab_pin.sym} 430 280 0 0 {name=lMP1g lab=TB1}
C {devices/lab_pin.sym} 470 310 0 0 {name=lMP1d lab=S2}
C {devices/lab_pin.sym} 470 280 0 0 {name=lMP1b lab=VDD}

C {sky130_fd_pr/res_high_po_0p35.sym} 700 40 0 0 {name=R2 L=1860 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 10 0 0 {name=lR2p lab=S1}
C {devices/lab_pin.sym} 700 70 0 0 {name=lR2m lab=SW2}
C {devices/lab_pin.sym} 680 40 0 0 {name=lR2b lab=VSS}
T {4 units} 720 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=lMN2d lab=SW2}
C {devices/lab_pin.sym} 680 160 0 0 {name=lMN2g lab=T2}
C {devices/lab_pin.sym} 720 190 0 0 {name=lMN2s lab=S2}
C {devices/lab_pin.sym} 720 160 0 0 {name=lMN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 280 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=lMP2s lab=SW2}
C {devices/lab_pin.sym} 680 280 0 0 {name=lMP2g lab=TB2}
C {devices/lab_pin.sym} 720 310 0 0 {name=lMP2d lab=S2}
C {devices/lab_pin.sym} 720 280 0 0 {name=lMP2b lab=VDD}

C {sky130_fd_pr/res_high_po_0p35.sym} 950 40 0 0 {name=R3 L=930 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 10 0 0 {name=lR3p lab=S1}
C {devices/lab_pin.sym} 950 70 0 0 {name=lR3m lab=SW3}
C {devices/lab_pin.sym} 930 40 0 0 {name=lR3b lab=VSS}
T {8 units} 970 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 160 0 0 {name=MN3 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 130 0 0 {name=lMN3d lab=SW3}
C {devices/lab_pin.sym} 930 160 0 0 {name=lMN3g lab=T3}
C {devices/lab_pin.sym} 970 190 0 0 {name=lMN3s lab=S2}
C {devices/lab_pin.sym} 970 160 0 0 {name=lMN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 280 0 0 {name=MP3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 250 0 0 {name=lMP3s lab=SW3}
C {devices/lab_pin.sym} 930 280 0 0 {name=lMP3g lab=TB3}
C {devices/lab_pin.sym} 970 310 0 0 {name=lMP3d lab=S2}
C {devices/lab_pin.sym} 970 280 0 0 {name=lMP3b lab=VDD}

C {sky130_fd_pr/res_high_po_0p35.sym} 1200 40 0 0 {name=R4 L=465 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 10 0 0 {name=lR4p lab=S1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=lR4m lab=SW4}
C {devices/lab_pin.sym} 1180 40 0 0 {name=lR4b lab=VSS}
T {16 units} 1220 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=MN4 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=lMN4d lab=SW4}
C {devices/lab_pin.sym} 1180 160 0 0 {name=lMN4g lab=T4}
C {devices/lab_pin.sym} 1220 190 0 0 {name=lMN4s lab=S2}
C {devices/lab_pin.sym} 1220 160 0 0 {name=lMN4b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 280 0 0 {name=MP4 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 0 {name=lMP4s lab=SW4}
C {devices/lab_pin.sym} 1180 280 0 0 {name=lMP4g lab=TB4}
C {devices/lab_pin.sym} 1220 310 0 0 {name=lMP4d lab=S2}
C {devices/lab_pin.sym} 1220 280 0 0 {name=lMP4b lab=VDD}

T {switch width follows its bit, so Ron stays a fixed share of the leg} 220 120 0 0 0.15 0.15 {}
T {pfet beside each nfet: the sources reach 1 V at high common mode and 1.62 V, where the nfet alone is nearly off} 220 340 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BULK-DRIVEN COMMON-MODE DETECTOR} -40 -260 0 0 0.5 0.5 {}
T {One cmfb serves every fdda unit of an integrator: each unit's MU copies MUC} -40 -210 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -60 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 -30 0 0 {name=p6 lab=VBG}
C {devices/ipin.sym} -400 0 0 0 {name=p7 lab=VTAIL}
C {devices/opin.sym} -300 -120 0 0 {name=p8 lab=VCMC}

T {TAILS} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMT1s lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMT1g lab=VTAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMT1d lab=S1}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMT1b lab=VDD}
T {one tail unit from the trimmed mirror, so the detector stays balanced at every code} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MT2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMT2s lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMT2g lab=VTAIL}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMT2d lab=S2}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMT2b lab=VDD}

T {DETECTOR PAIRS} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MC1 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMC1s lab=S1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMC1g lab=VBG}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMC1d lab=Y1}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMC1b lab=OUTP}
T {bulk-driven, so the detector never limits the output swing} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MC2 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=lMC2s lab=S1}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMC2g lab=VBG}
C {devices/lab_pin.sym} 320 230 0 0 {name=lMC2d lab=Y2}
C {devices/lab_pin.sym} 320 200 0 0 {name=lMC2b lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MC3 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=lMC3s lab=S2}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMC3g lab=VBG}
C {devices/lab_pin.sym} 620 230 0 0 {name=lMC3d lab=Y1}
C {devices/lab_pin.sym} 620 200 0 0 {name=lMC3b lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MC4 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=lMC4s lab=S2}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMC4g lab=VBG}
C {devices/lab_pin.sym} 920 230 0 0 {name=lMC4d lab=Y2}
C {devices/lab_pin.sym} 920 200 0 0 {name=lMC4b lab=VCM}

T {PARTIALLY POSITIVE FEEDBACK LOAD} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MLN1 L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMLN1d lab=Y1}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMLN1g lab=Y1}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMLN1s lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMLN1b lab=VSS}
T {3 units against 2 cross-coupled, as in the fdda; L=2 as the fdda load, so MDC tracks MD over process} 40 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MLN2 L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=lMLN2d lab=Y2}
C {devices/lab_pin.sym} 280 400 0 0 {name=lMLN2g lab=Y2}
C {devices/lab_pin.sym} 320 430 0 0 {name=lMLN2s lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=lMLN2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MLP1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=lMLP1d lab=Y1}
C {devices/lab_pin.sym} 580 400 0 0 {name=lMLP1g lab=Y2}
C {devices/lab_pin.sym} 620 430 0 0 {name=lMLP1s lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=lMLP1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MLP2 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=lMLP2d lab=Y2}
C {devices/lab_pin.sym} 880 400 0 0 {name=lMLP2g lab=Y1}
C {devices/lab_pin.sym} 920 430 0 0 {name=lMLP2s lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=lMLP2b lab=VSS}

T {LEVEL SHIFT TO VCMC} 1200 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MUC L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=lMUCs lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMUCg lab=VCMC}
C {devices/lab_pin.sym} 1220 230 0 0 {name=lMUCd lab=VCMC}
C {devices/lab_pin.sym} 1220 200 0 0 {name=lMUCb lab=VDD}
T {diode equal to each fdda MU} 1240 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MDC L=2 W=17 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=lMDCd lab=VCMC}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMDCg lab=Y1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=lMDCs lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=lMDCb lab=VSS}
T {carries the current of one fdda output side when OUT equals VCM; 17 um set on the closed loop at tt, ss_cold and ff_hot} 1240 380 0 0 0.15 0.15 {}


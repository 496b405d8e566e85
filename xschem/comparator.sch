v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1020 -780 0 0 0.3 0.3 {}
T {CLOCK BUFFER} -760 -820 0 0 0.3 0.3 {}
T {STRONGARM LATCH} -40 -1020 0 0 0.3 0.3 {}
T {NAND SR LATCH} 2360 -820 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1000 -720 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 -690 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -960 -640 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -960 -610 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -960 -580 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -1000 -530 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -1000 -500 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} -700 -700 0 0 {name=MCP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -720 -700 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -680 -670 0 1 {name=l3 lab=CLKN}
C {devices/lab_pin.sym} -680 -700 0 1 {name=l4 lab=VDD}
T {Minimum size so that the CLK pin
sees under 2 fF} -760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -500 0 0 {name=MCN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -720 -500 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} -680 -530 0 1 {name=l6 lab=CLKN}
C {devices/lab_pin.sym} -680 -470 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -500 0 1 {name=l8 lab=VSS}
T {Minimum size so that the CLK pin
sees under 2 fF} -760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MCP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l9 lab=CLKN}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l11 lab=CLKBUF}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l12 lab=VDD}
T {Raises CLKBUF fast, so that the tail
opens at once on the rising edge} -460 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=MCN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l13 lab=CLKN}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l14 lab=CLKBUF}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l16 lab=VSS}
T {Half the pfet. The falling edge only
starts reset, which has the low phase} -460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MRON
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l17 lab=CLKBUF}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l19 lab=OUTN}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l20 lab=VDD}
T {Minimum width. Reset has most of the
low phase, so the least load wins} -60 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MROP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l21 lab=CLKBUF}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l24 lab=VDD}
T {Minimum width. Reset has most of the
low phase, so the least load wins} 340 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MRDP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l25 lab=CLKBUF}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l27 lab=DP}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l28 lab=VDD}
T {Minimum width. Precharging the pair
drains clears the last decision} 740 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MRDN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l29 lab=CLKBUF}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l31 lab=DN}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l32 lab=VDD}
T {Minimum width. Precharging the pair
drains clears the last decision} 1140 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l36 lab=VDD}
T {Cross-coupled pfet, 1 um like the nfet
latch. Restores the high side to VDD} -60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l40 lab=VDD}
T {Cross-coupled pfet, 1 um like the nfet
latch. Restores the high side to VDD} 340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l42 lab=OUTN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l43 lab=DP}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l44 lab=VSS}
T {Regeneration gm, sized with the
pfet latch for a short time constant} -60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MNP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l47 lab=DN}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l48 lab=VSS}
T {Regeneration gm, sized with the
pfet latch for a short time constant} 340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MINP
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l50 lab=DP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l52 lab=VSS}
T {Moderate pair at twice minimum length
for matching. Its gate charge is small
against the 2 pF input node} -60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MINN
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l53 lab=INN}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l54 lab=DN}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l56 lab=VSS}
T {Moderate pair at twice minimum length
for matching. Its gate charge is small
against the 2 pF input node} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MTAIL
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l57 lab=CLKBUF}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l60 lab=VSS}
T {Sets the integration current. A 1 mV
decision takes about 2 ns at ss cold} 140 -50 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1460 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MDPP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l103 lab=DECP}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l104 lab=VDD}
T {Minimum size, the least load on the
latch nodes. Without it the NAND latch
state gave millivolts of hysteresis} 1440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MDPN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l106 lab=DECP}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l108 lab=VSS}
T {Minimum size, the least load on the
latch nodes. Without it the NAND latch
state gave millivolts of hysteresis} 1440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MSBP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l109 lab=DECP}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l111 lab=SETB}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l112 lab=VDD}
T {Restores the active-low set and reset
levels. pfet doubled for even edges} 1740 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MSBN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l113 lab=DECP}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l114 lab=SETB}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l116 lab=VSS}
T {Restores the active-low set and reset
levels. pfet doubled for even edges} 1740 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MDNP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l117 lab=OUTP}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l119 lab=DECN}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l120 lab=VDD}
T {Minimum size, the least load on the
latch nodes. Without it the NAND latch
state gave millivolts of hysteresis} 1440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MDNN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l122 lab=DECN}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l124 lab=VSS}
T {Minimum size, the least load on the
latch nodes. Without it the NAND latch
state gave millivolts of hysteresis} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MRBP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l125 lab=DECN}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l127 lab=RSTB}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l128 lab=VDD}
T {Restores the active-low set and reset
levels. pfet doubled for even edges} 1740 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MRBN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l129 lab=DECN}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l130 lab=RSTB}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l132 lab=VSS}
T {Restores the active-low set and reset
levels. pfet doubled for even edges} 1740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MQP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l61 lab=SETB}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l64 lab=VDD}
T {Sets Q. Twice minimum to drive the
7 fF of flip-flop and wire load} 2340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=MQP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l68 lab=VDD}
T {Minimum width. Only holds Q high
while the StrongARM resets} 2640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -500 0 0 {name=MQN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2530 -500 0 0 {name=l69 lab=QB}
C {devices/lab_pin.sym} 2570 -530 0 1 {name=l70 lab=Q}
C {devices/lab_pin.sym} 2570 -470 0 1 {name=l71 lab=XQ}
C {devices/lab_pin.sym} 2570 -500 0 1 {name=l72 lab=VSS}
T {Late input QB sits next to the output.
Twice minimum for the series stack} 2490 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -300 0 0 {name=MQN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2530 -300 0 0 {name=l73 lab=SETB}
C {devices/lab_pin.sym} 2570 -330 0 1 {name=l74 lab=XQ}
C {devices/lab_pin.sym} 2570 -270 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2570 -300 0 1 {name=l76 lab=VSS}
T {Twice minimum for the series stack} 2490 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -700 0 0 {name=MBP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l77 lab=RSTB}
C {devices/lab_pin.sym} 3120 -730 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 3120 -670 0 1 {name=l79 lab=QB}
C {devices/lab_pin.sym} 3120 -700 0 1 {name=l80 lab=VDD}
T {Sets QB. Twice minimum to drive the
7 fF of flip-flop and wire load} 3040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -700 0 0 {name=MBP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 3420 -730 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 3420 -670 0 1 {name=l83 lab=QB}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=l84 lab=VDD}
T {Minimum width. Only holds QB high
while the StrongARM resets} 3340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -500 0 0 {name=MBN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3230 -500 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 3270 -530 0 1 {name=l86 lab=QB}
C {devices/lab_pin.sym} 3270 -470 0 1 {name=l87 lab=XQB}
C {devices/lab_pin.sym} 3270 -500 0 1 {name=l88 lab=VSS}
T {Late input Q sits next to the output.
Twice minimum for the series stack} 3190 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -300 0 0 {name=MBN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l89 lab=RSTB}
C {devices/lab_pin.sym} 3270 -330 0 1 {name=l90 lab=XQB}
C {devices/lab_pin.sym} 3270 -270 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3270 -300 0 1 {name=l92 lab=VSS}
T {Twice minimum for the series stack} 3190 -250 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -720 -780 0 0 0.3 0.3 {}
T {SP SELECTS VREFP ON OUTP AND VREFN ON OUTN} -60 -780 0 0 0.3 0.3 {}
T {SN SELECTS VREFN ON OUTP AND VREFP ON OUTN} 740 -780 0 0 0.3 0.3 {}
T {TS SELECTS V2 IN TEST MODE} 1540 -780 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -660 -620 0 0 {name=p3 lab=SP}
C {devices/ipin.sym} -660 -590 0 0 {name=p4 lab=SPB}
C {devices/ipin.sym} -660 -560 0 0 {name=p5 lab=SN}
C {devices/ipin.sym} -660 -530 0 0 {name=p6 lab=SNB}
C {devices/ipin.sym} -660 -500 0 0 {name=p7 lab=TS}
C {devices/ipin.sym} -660 -470 0 0 {name=p8 lab=TSB}
C {devices/iopin.sym} -700 -420 0 0 {name=p9 lab=VREFP}
C {devices/iopin.sym} -700 -390 0 0 {name=p10 lab=VREFN}
C {devices/iopin.sym} -700 -360 0 0 {name=p11 lab=V2P}
C {devices/iopin.sym} -700 -330 0 0 {name=p12 lab=V2N}
C {devices/opin.sym} -700 -280 0 0 {name=p13 lab=OUTP}
C {devices/opin.sym} -700 -250 0 0 {name=p14 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPHP
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=SPB}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VREFP}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {Low-Vt pfet carries VREFP, where the nfet
is nearly off. Four times the nfet's width
aligns rising and falling edges within
0.03 ns at tt, ss and ff} -60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -350 0 0 {name=MPHN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l5 lab=SP}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l7 lab=VREFP}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l8 lab=VSS}
T {Same gate as on VREFN. Identical gates
give OUTP and OUTN the same load and
the same injection over each pair of
edges} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MNLP
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 lab=SPB}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l10 lab=VREFN}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=OUTN}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
T {Same gate as on VREFP. Identical gates
give OUTP and OUTN the same load and
the same injection over each pair of
edges} 340 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -350 0 0 {name=MNLN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l13 lab=SP}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l15 lab=VREFN}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l16 lab=VSS}
T {Low-Vt nfet carries VREFN. 1 um gives
about 2 kohm at ss cold and 1.62 V,
for 0.1% settling in about 7 ns} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MPLP
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l17 lab=SNB}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l18 lab=VREFN}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l20 lab=VDD}
T {Same gate as on VREFP. Identical gates
give OUTP and OUTN the same load and
the same injection over each pair of
edges} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -350 0 0 {name=MPLN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l21 lab=SN}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l23 lab=VREFN}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l24 lab=VSS}
T {Low-Vt nfet carries VREFN. 1 um gives
about 2 kohm at ss cold and 1.62 V,
for 0.1% settling in about 7 ns} 740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MNHP
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l25 lab=SNB}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l26 lab=VREFP}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l28 lab=VDD}
T {Low-Vt pfet carries VREFP, where the nfet
is nearly off. Four times the nfet's width
aligns rising and falling edges within
0.03 ns at tt, ss and ff} 1140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -350 0 0 {name=MNHN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l29 lab=SN}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l31 lab=VREFP}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l32 lab=VSS}
T {Same gate as on VREFN. Identical gates
give OUTP and OUTN the same load and
the same injection over each pair of
edges} 1140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MPTP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l33 lab=TSB}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l34 lab=V2P}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l36 lab=VDD}
T {Small helper for V2 above mid-rail,
where the nfet fades. Its well stays
at VDD, since a well tied to V2 would
add its capacitance to V2 and become
forward biased in conversion mode} 1540 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -350 0 0 {name=MPTN
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l37 lab=TS}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l38 lab=OUTP}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l39 lab=V2P}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l40 lab=VSS}
T {Low-Vt nfet carries V2 near VDD/2.
8 um keeps the phase into 0.3 pF under
0.1 degree at 0.46 MHz at ss cold, and
adds no well to V2} 1540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MNTP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l41 lab=TSB}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l42 lab=V2N}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l44 lab=VDD}
T {Small helper for V2 above mid-rail,
where the nfet fades. Its well stays
at VDD, since a well tied to V2 would
add its capacitance to V2 and become
forward biased in conversion mode} 1940 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -350 0 0 {name=MNTN
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l45 lab=TS}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l47 lab=V2N}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l48 lab=VSS}
T {Low-Vt nfet carries V2 near VDD/2.
8 um keeps the phase into 0.3 pF under
0.1 degree at 0.46 MHz at ss cold, and
adds no well to V2} 1940 -300 0 0 0.2 0.2 {}

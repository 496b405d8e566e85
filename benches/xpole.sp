* xpole: transconductance, output admittance and nodes X of int1 and int2 as they convert, from .ac
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/int1.spice
.include spice/int2.spice
.include $SIGNOFF_DIR/xpole_code.spice

* SUPPLY, REFERENCES AND BIAS
* Both references sit at VCM, the mean DAC level at zero input, behind the dc bench's
* source impedance, as in the noise bench. Their AC sources drive pair B.
vdd vddsrc 0 {vdd}
rvdd vddsrc VDD 0.5
vcm cmsrc 0 {vdd/2}
rcm cmsrc VCM 100
ccm VCM 0 20p
vrefp refpsrc 0 dc {vdd/2} ac 0
vrefn refnsrc 0 dc {vdd/2} ac 0 180
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
crefp VREFP 0 20p
crefn VREFN 0 20p
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* INPUT
vd vd 0 dc 0 ac 0
einp inpsrc cmsrc vd 0 0.5
einn innsrc cmsrc vd 0 -0.5
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* LOOP FILTER AND ITS LOADS
vsp SP 0 {vdd}
vspb SPB 0 0
vsn SN 0 0
vsnb SNB 0 {vdd}
vts TS 0 0
vtsb TSB 0 {vdd}
vclk CLK 0 0
xint1 VDD 0 VINP VINN FB1P FB1N V1P V1N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1
xint2 VDD 0 V1P V1N FB2P FB2N V2P V2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2
xdac1 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB1P FB1N dac
xdac2 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB2P FB2N dac
xcmp VDD 0 CLK V2P V2N Q QB comparator
cwv1p V1P 0 20f
cwv1n V1N 0 20f
cwv2p V2P 0 30f
cwv2n V2N 0 30f

* OUTPUT HOLDS
* The inductors tie each output to VCM at DC only, as in the noise bench. In
* parallel, a 1 mohm path through a 0 V source holds the output at AC and reads
* its current; set to 1e15 ohm, it leaves the output free. The sources of V1
* also drive int2's pair A.
lh1p V1P cmsrc 1e9
lh1n V1N cmsrc 1e9
lh2p V2P cmsrc 1e9
lh2n V2N cmsrc 1e9
rh1p V1P h1p 1m
rh1n V1N h1n 1m
rh2p V2P h2p 1m
rh2n V2N h2n 1m
vh1p h1p cmsrc dc 0 ac 0
vh1n h1n cmsrc dc 0 ac 0 180
vh2p h2p cmsrc dc 0 ac 0
vh2n h2n cmsrc dc 0 ac 0 180

.control
set num_threads=1

* INT1 PAIR A, HELD AND FREE
alter @vd[acmag] = 1
ac dec 10 100 100meg
let gm1a = (i(vh1p) - i(vh1n)) / v(VINP,VINN)
wrdata $SIGNOFF_DIR/xpole_gm1a.txt gm1a
alter rh1p = 1e15
alter rh1n = 1e15
ac dec 10 100 100meg
let h1 = v(V1P,V1N) / v(VINP,VINN)
wrdata $SIGNOFF_DIR/xpole_h1.txt h1

* INT2 PAIR A, HELD AND FREE
alter @vd[acmag] = 0
alter rh1p = 1m
alter rh1n = 1m
alter @vh1p[acmag] = 0.5
alter @vh1n[acmag] = 0.5
ac dec 10 100 100meg
let gm2a = (i(vh2p) - i(vh2n)) / v(V1P,V1N)
wrdata $SIGNOFF_DIR/xpole_gm2a.txt gm2a
alter rh2p = 1e15
alter rh2n = 1e15
ac dec 10 100 100meg
let h2 = v(V2P,V2N) / v(V1P,V1N)
wrdata $SIGNOFF_DIR/xpole_h2.txt h2

* PAIR B OF BOTH, HELD
* The DAC pushes against pair A, so its transconductance is read with the sign turned.
alter @vh1p[acmag] = 0
alter @vh1n[acmag] = 0
alter rh2p = 1m
alter rh2n = 1m
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
ac dec 10 100 100meg
let gm1b = -(i(vh1p) - i(vh1n)) / v(FB1P,FB1N)
let gm2b = -(i(vh2p) - i(vh2n)) / v(FB2P,FB2N)
wrdata $SIGNOFF_DIR/xpole_gm1b.txt gm1b
wrdata $SIGNOFF_DIR/xpole_gm2b.txt gm2b
.endc
.end

* confirm: tobera in test mode, a sine at the applied frequency read through BIT at planned clock edges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
.include build/logic/tobera_logic.spice
.include $SIGNOFF_DIR/confirm_stimulus.spice

* SUPPLY AND REFERENCES
vdd vddsrc 0 {vdd}
rvdd vddsrc VDD 0.5
vrefp refpsrc 0 {vdd/2+0.3}
vrefn refnsrc 0 {vdd/2-0.3}
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
crefp VREFP 0 20p
crefn VREFN 0 20p
vcm cmsrc 0 {vdd/2}
rcm cmsrc VCM 100
ccm VCM 0 20p
ibias IBIAS 0 5u

* INPUT
* The sine starts at zero phase at time zero, which is the readout's phase reference.
vinp inpsrc 0 sin({vdd/2} {amplitude/2} {frequency} 0 0 0)
vinn innsrc 0 sin({vdd/2} {-amplitude/2} {frequency} 0 0 0)
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* CLOCK, RESET, MODE, TRIM
* The clock source with its planned edges is in the stimulus file.
rclk clksrc CLK 50
vrst rstsrc 0 pwl(0 0 100n 0 101n {vdd})
rrst rstsrc RST_N 1k
vtest testsrc 0 {vdd}
rtest testsrc TEST 1k
.include benches/trim_code.spice

xdut VDD 0 VINP VINN VREFP VREFN VCM IBIAS CLK RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT tobera
cbit BIT 0 20f

.ic v(xdut.xcore.v1p)={vdd/2} v(xdut.xcore.v1n)={vdd/2} v(xdut.xcore.v2p)={vdd/2} v(xdut.xcore.v2n)={vdd/2}
* KLU takes the same steps as the default Sparse 1.3 on this netlist and a third less
* CPU time. It is kept out of .noise decks, where it fails.
.options method=gear klu
.save v(CLK) v(BIT) v(xdut.ts) v(xdut.sp) v(xdut.sn) v(xdut.xcore.v2p) v(xdut.xcore.v2n)

.control
set num_threads=1
* At reltol 1e-3 the comparator's decisions err by several millivolts on V2, which is
* more than a degree of the readout, so this deck runs at 1e-4.
option reltol=1e-4
tran 1n $&tstop 0 4n
wrdata $SIGNOFF_DIR/confirm_bits.txt v(CLK) v(BIT)
let v2d = v(xdut.xcore.v2p)-v(xdut.xcore.v2n)
wrdata $SIGNOFF_DIR/confirm_states.txt v(xdut.ts) v(xdut.sp) v(xdut.sn) v2d
.endc
.end

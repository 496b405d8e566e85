* tone: -6 dBFS sine at mid-supply common mode through the whole macro, bit stream at BIT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
.include build/logic/tobera_logic.spice

.param period=156.25n
.include $SIGNOFF_DIR/tone_settings.spice
.param tstop={(settle+count)*period}
.csparam tstop={tstop}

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
* amplitude is the peak differential level, split evenly between the pins.
vinp inpsrc 0 sin({cm} {amplitude/2} {frequency})
vinn innsrc 0 sin({cm} {-amplitude/2} {frequency})
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* CLOCK, RESET, MODE, TRIM
vclk clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clksrc CLK 50
vrst rstsrc 0 pwl(0 0 100n 0 101n {vdd})
rrst rstsrc RST_N 1k
vtest TEST 0 0
.include benches/trim_code.spice

xdut VDD 0 VINP VINN VREFP VREFN VCM IBIAS CLK RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT tobera
cbit BIT 0 20f

.ic v(xdut.xcore.v1p)={vdd/2} v(xdut.xcore.v1n)={vdd/2} v(xdut.xcore.v2p)={vdd/2} v(xdut.xcore.v2n)={vdd/2}
.options method=gear reltol=1e-3 klu
.save v(CLK) v(BIT)

.control
set num_threads=1
tran 1n $&tstop
wrdata $SIGNOFF_DIR/tone_bits.txt v(CLK) v(BIT)
.endc
.end

* dc: +0.3 V or -0.3 V differential (sign) at mid-supply common mode (or cm), 256 counted clocks
* after the settling clocks. dc.py runs the two signs side by side, each from reset.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
.include build/logic/tobera_logic.spice

.param period=156.25n
.param vin=0.3
.include $SIGNOFF_DIR/dc_code.spice
.param tstop={(settle+count)*period}
.csparam tstop={tstop}
.csparam tstart={settle*period}
.csparam tend={(settle+count)*period}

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
* VREFP - VREFN = 0.6 V sets a 0.6 V differential full scale, so +/-0.3 V is ideal density 0.75 and 0.25.
vinp inpsrc 0 {cm+sign*vin/2}
vinn innsrc 0 {cm-sign*vin/2}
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
* KLU took a tenth less CPU time than the default Sparse 1.3 over 176 clocks at tt.
* Its steps differ, so single decisions differ as with any change of the numerics.
* The largest step is 5 ns, 31 steps a clock between the edges, which set the steps
* near them: over 120 clocks at tt it took 56301 Newton iterations against 80369 with
* 1 ns (note "CPU time of the benches").
.options method=gear reltol=1e-3 klu
.save v(CLK) v(BIT) v(VCM) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
.save v(vddsrc) v(refpsrc) v(refnsrc) v(cmsrc) i(vdd) i(vrefp) i(vrefn) i(vcm)
.save v(xdut.xcore.xint1.xopen.$UNIT1_X1) v(xdut.xcore.xint1.xopen.$UNIT1_X2)

.control
set num_threads=1
tran 5n $&tstop

* POWER
let psupply = -v(vddsrc)*i(vdd) - v(refpsrc)*i(vrefp) - v(refnsrc)*i(vrefn) - v(cmsrc)*i(vcm)
meas tran pwindow avg psupply from=$&tstart to=$&tend
let power_uw = 1e6*pwindow
echo "power_uw = $&power_uw"

* STATE PEAKS
let v1dev = abs(v(xdut.xcore.v1p)-v(xdut.xcore.v1n))/2
let v2diff = abs(v(xdut.xcore.v2p)-v(xdut.xcore.v2n))
meas tran v1win max v1dev from=$&tstart to=$&tend
meas tran v2win max v2diff from=$&tstart to=$&tend
let v1_peak_v = v1win
let v2_peak_v = v2win
echo "v1_peak_v = $&v1_peak_v"
echo "v2_peak_v = $&v2_peak_v"

* LEAST LOAD VOLTAGE
* MLN is a diode, so its least current comes with the least X-node voltage. dc.py
* turns that voltage into a current on a copy of MLN, because the extracted int1 has
* no device names.
meas tran x1min min v(xdut.xcore.xint1.xopen.$UNIT1_X1) from=$&tstart to=$&tend
meas tran x2min min v(xdut.xcore.xint1.xopen.$UNIT1_X2) from=$&tstart to=$&tend
let x_min_v = x1min*(x1min le x2min) + x2min*(x2min lt x1min)
echo "x_min_v = $&x_min_v"

wrdata $SIGNOFF_DIR/dc_bits.txt v(CLK) v(BIT)
let v1d = v(xdut.xcore.v1p)-v(xdut.xcore.v1n)
let v2d = v(xdut.xcore.v2p)-v(xdut.xcore.v2n)
wrdata $SIGNOFF_DIR/dc_states.txt v(CLK) v1d v2d
.endc
.end

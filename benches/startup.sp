* startup: VDD ramp to both integrator common modes within 20 mV of VCM
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
.include build/logic/tobera_logic.spice

.param vdd=1.8
.param period=156.25n
.param ramp=1u
.csparam supply={vdd}

* SUPPLY RAMP
* The bench's VCM and references follow the supply, as a divider on the board would.
vdd vddsrc 0 pwl(0 0 {ramp} {vdd})
rvdd vddsrc VDD 0.5
vrefp refpsrc 0 pwl(0 0 {ramp} {vdd/2+0.3})
vrefn refnsrc 0 pwl(0 0 {ramp} {vdd/2-0.3})
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
vcm cmsrc 0 pwl(0 0 {ramp} {vdd/2})
rcm cmsrc VCM 100
ccm VCM 0 20p
ibias IBIAS 0 pwl(0 0 {ramp} 5u)
vinp inpsrc 0 pwl(0 0 {ramp} {vdd/2})
vinn innsrc 0 pwl(0 0 {ramp} {vdd/2})
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* CLOCK AND RESET
* The clock starts once the supply is up, and reset is released two clocks later.
vclk clksrc 0 pulse(0 {vdd} {ramp+period/2} 1n 1n {period/2-1n} {period})
rclk clksrc CLK 50
vrst rstsrc 0 pwl(0 0 {ramp+2*period} 0 {ramp+2*period+1n} {vdd})
rrst rstsrc RST_N 1k
vtest TEST 0 0
vtr0 TRIM0 0 pwl(0 0 {ramp} {vdd})
vtr1 TRIM1 0 pwl(0 0 {ramp} {vdd})
vtr2 TRIM2 0 pwl(0 0 {ramp} {vdd})
vtr3 TRIM3 0 pwl(0 0 {ramp} {vdd})
vtr4 TRIM4 0 0

xdut VDD 0 VINP VINN VREFP VREFN VCM IBIAS CLK RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT tobera
cbit BIT 0 20f

.options method=gear reltol=1e-3
.save v(VDD) v(VCM) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)

.control
set num_threads=1
tran 2n 15u uic
let cm1 = abs((v(xdut.xcore.v1p)+v(xdut.xcore.v1n))/2 - v(VCM))
let cm2 = abs((v(xdut.xcore.v2p)+v(xdut.xcore.v2n))/2 - v(VCM))
let worst = cm1*(cm1 ge cm2) + cm2*(cm2 gt cm1)
let v90 = 0.9*supply
meas tran t90 when v(VDD)=$&v90 rise=1
meas tran tin when worst=0.02 fall=last
let settle_us = 1e6*(tin - t90)
echo "settle_us = $&settle_us"
.endc
.end

* decision: comparator threshold on a slow ramp up and down, and decision time at 1 mV
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include build/kit/cells.spice

.param period=156.25n first=78.125n
.param span=1m steps=40
.param tup={first+2*period-period/2}
.param tdown={tup+steps*period}
.param tpulse={tdown+steps*period}
.param tstop={tpulse+4*period}
.csparam tstop={tstop}
.csparam period={period}
.csparam first={first}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tpulse={tpulse}
.csparam rampstep={2*span/steps}
.csparam vhalf={vdd/2}

* SUPPLIES
vdd VDD 0 {vdd}
vload VLOAD 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {first} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc CLK 1k
vclkb clkbsrc 0 pulse({vdd} 0 {first} 0.5n 0.5n {period/2-0.5n} {period})
rclkb clkbsrc CLKB 1k

* INPUT
* A ramp from -span to +span over steps clocks and back, so the decision flips once
* each way, then +1 mV, -1 mV and +1 mV on three clocks, each set mid low phase. V2's
* common mode and source impedance are those of int2's output, 2C2 on each side.
vdiff diff 0 pwl(0 {-span} {tup} {-span} {tdown} {span} {tpulse+period/4} {-span}
+ {tpulse+period/4+0.5n} 1m {tpulse+5*period/4} 1m {tpulse+5*period/4+0.5n} -1m
+ {tpulse+9*period/4} -1m {tpulse+9*period/4+0.5n} 1m)
vincm incm 0 {vdd/2}
einp inpsrc incm diff 0 0.5
einn innsrc incm diff 0 -0.5
rinp inpsrc INP 1k
rinn innsrc INN 1k
cinp INP 0 1.2p
cinn INN 0 1.2p

xdut VDD 0 CLK INP INN Q QB comparator

* LOADS
* Q feeds the retiming flip-flop and the two select flip-flops of tobera_logic, all on
* the falling edge, plus the wire of spice/tobera.spice.
xflopd CLKB Q 0 0 VLOAD VLOAD qd sky130_fd_sc_hd__dfxtp_1
xflopp CLKB Q 0 0 VLOAD VLOAD qp sky130_fd_sc_hd__dfxtp_1
xflopn CLKB Q 0 0 VLOAD VLOAD qn sky130_fd_sc_hd__dfxtp_1
cwq Q 0 5f
cwqb QB 0 5f

.control
set num_threads=1
save v(CLK) v(Q) v(QB) v(diff)
tran 50p $&tstop 0 50p

let dclk = v(CLK) - vhalf
let dq = v(Q) - vhalf
let dqb = v(QB) - vhalf

* THRESHOLDS
* The input at the sampling edge before each flip, less half a ramp step, since the
* flip comes on the first edge past the threshold.
let tflipup = -1
let tflipdown = -1
meas tran tflipup when dq=0 rise=1 from=$&tup
meas tran tflipdown when dq=0 fall=1 from=$&tdown
let edgeup = first + floor((tflipup - first) / period) * period
let edgedown = first + floor((tflipdown - first) / period) * period
let vup = 1
let vdown = -1
meas tran vup find v(diff) at=$&edgeup
meas tran vdown find v(diff) at=$&edgedown
let up = vup - rampstep / 2
let down = vdown + rampstep / 2
let offset_mv = 1e3 * (up + down) / 2
let hysteresis_mv = 1e3 * (up - down)

* DECISION TIME
* A failed measure leaves a time that fails the figure.
let from1 = tpulse + period / 4
let from2 = from1 + period
let from3 = from2 + period
let tclk1 = 0
let tclk2 = 0
let tclk3 = 0
let tq1 = 1
let tqb2 = 1
let tq3 = 1
meas tran tclk1 when dclk=0 rise=1 from=$&from1
meas tran tclk2 when dclk=0 rise=1 from=$&from2
meas tran tclk3 when dclk=0 rise=1 from=$&from3
meas tran tq1 when dq=0 rise=1 from=$&tclk1
meas tran tqb2 when dqb=0 rise=1 from=$&tclk2
meas tran tq3 when dq=0 rise=1 from=$&tclk3
let delay_ns = 1e9 * max(max(tq1 - tclk1, tqb2 - tclk2), tq3 - tclk3)

print offset_mv
print hysteresis_mv
print delay_ns
.endc
.end

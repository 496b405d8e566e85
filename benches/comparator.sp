Comparator decision time, polarity and supply current
.param supply=1.8
.temp 27
.include ../build/kit/models_tt.spice
.include ../build/xschem/comparator.spice
.include ../build/kit/cells.spice

.param vcm={supply/2} vdiff=1m
.csparam vhalf={supply/2}

* SUPPLIES
vdd vdd 0 {supply}
vss vss 0 0
vload vload 0 {supply}

* CLOCK
* 6.4 MHz with 0.5 ns edges, first rising edge at 78.125 ns
vclk clk_source 0 pulse(0 {supply} 78.125n 0.5n 0.5n 77.625n 156.25n)
rclk clk_source clk 1k
vclk_fall clk_fall_source 0 pulse({supply} 0 78.125n 0.5n 0.5n 77.625n 156.25n)
rclk_fall clk_fall_source clk_fall 1k

* INPUTS
* Polarity alternates +, -, +, -, + on successive rising edges, so that every
* decision after the first moves the latch. Each change lands mid low phase.
vinp inp_source 0 pwl(0 {vcm+vdiff/2}
+ 195.0n {vcm+vdiff/2} 195.5n {vcm-vdiff/2}
+ 351.3n {vcm-vdiff/2} 351.8n {vcm+vdiff/2}
+ 507.5n {vcm+vdiff/2} 508.0n {vcm-vdiff/2}
+ 663.8n {vcm-vdiff/2} 664.3n {vcm+vdiff/2})
vinn inn_source 0 pwl(0 {vcm-vdiff/2}
+ 195.0n {vcm-vdiff/2} 195.5n {vcm+vdiff/2}
+ 351.3n {vcm+vdiff/2} 351.8n {vcm-vdiff/2}
+ 507.5n {vcm-vdiff/2} 508.0n {vcm+vdiff/2}
+ 663.8n {vcm+vdiff/2} 664.3n {vcm-vdiff/2})
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 2p  ; smallest integrator capacitance, worst for kickback
cinn inn 0 2p

xdut vdd vss clk inp inn q qb comparator

* LOADS
* Each output drives the D pin of a retiming flip-flop clocked on the falling
* edge, plus 5 fF of wire. The flip-flops sit on their own supply.
xflop_q clk_fall q vss vss vload vload q_retimed sky130_fd_sc_hd__dfxtp_1
xflop_qb clk_fall qb vss vss vload vload qb_retimed sky130_fd_sc_hd__dfxtp_1
cwire_q q 0 5f
cwire_qb qb 0 5f

.control
set num_threads=1
save v(clk) v(q) v(qb) i(vdd)

* Hold the step to 50 ps. Without HSPICE compatibility mode the kit
* flip-flops otherwise stop the run with a timestep error at the first input
* change.
tran 20p 860n 0 50p

let dclk = v(clk) - vhalf
let dq = v(q) - vhalf
let dqb = v(qb) - vhalf

* DECISIONS
* A failed meas keeps its old value, so every time starts at a sentinel
* that fails the figure.
let tclk2 = 1
let tclk3 = 1
let tclk4 = 1
let tclk5 = 1
let tqb2 = 2
let tq3 = 2
let tqb4 = 2
let tq5 = 2
meas tran tclk2 when dclk=0 rise=2
meas tran tclk3 when dclk=0 rise=3
meas tran tclk4 when dclk=0 rise=4
meas tran tclk5 when dclk=0 rise=5
meas tran tqb2 when dqb=0 rise=1 from=$&tclk2
meas tran tq3 when dq=0 rise=1 from=$&tclk3
meas tran tqb4 when dqb=0 rise=1 from=$&tclk4
meas tran tq5 when dq=0 rise=1 from=$&tclk5
let decision_negative = max(tqb2 - tclk2, tqb4 - tclk4)
let decision_positive = max(tq3 - tclk3, tq5 - tclk5)
let decision_ns = 1e9 * max(decision_negative, decision_positive)

* POLARITY
* Q and QB are read late in the evaluation phase and again just before the
* next rising edge, which checks that the NAND latch holds through reset. A
* failed read leaves both at -10 V, which fails either polarity.
let ok = 1
foreach cycle 2 3 4 5
  if $cycle = 2 or $cycle = 4
    let want_q = 0
  else
    let want_q = 1
  end
  let t_evaluate = 78.375e-9 + ($cycle - 1) * 156.25e-9 + 60e-9
  let t_reset = t_evaluate + 95e-9
  let vq_evaluate = -10
  let vqb_evaluate = -10
  let vq_reset = -10
  let vqb_reset = -10
  meas tran vq_evaluate find v(q) at=$&t_evaluate
  meas tran vqb_evaluate find v(qb) at=$&t_evaluate
  meas tran vq_reset find v(q) at=$&t_reset
  meas tran vqb_reset find v(qb) at=$&t_reset
  let q_evaluate = vq_evaluate gt vhalf
  let qb_evaluate = vqb_evaluate gt vhalf
  let q_reset = vq_reset gt vhalf
  let qb_reset = vqb_reset gt vhalf
  if q_evaluate ne want_q or qb_evaluate eq want_q or q_reset ne want_q or qb_reset eq want_q
    let ok = 0
  end
end
let polarity_ok = ok

* SUPPLY CURRENT
* Four whole periods from the falling edge after the first decision
let iavg = -1
meas tran iavg avg i(vdd) from=156.25n to=781.25n
let supply_ua = -1e6 * iavg

print decision_ns
print polarity_ok
print supply_ua
.endc
.end

* offset: input-referred offset of int1, int2 and the comparator, untrimmed, one mismatch sample
.include spice/int1.spice
.include spice/int2.spice
.include build/logic/tobera_logic.spice

.param vdd=1.8 code=15
.param period=156.25n
.param ramp=30m clocks=120
.param tstart={2*period} tturn={(clocks+2)*period} tstop={(2*clocks+4)*period}
.csparam period={period}
.csparam midsupply={vdd/2}
.csparam supply={vdd}
.csparam tstart={tstart}
.csparam tturn={tturn}
.csparam tstop={tstop}

* The figure is the modulator's offset, the input at which the ones density is
* one half. int2 and the comparator reach it only through the DC gains of the
* integrators, so the bench refers them to the input through int2 rather than
* adding them. In conversion the loop holds each integrator's current at zero on
* average while pair B alternates between the DAC levels, so each integrator is
* solved with its output held and the sum of its currents at the two DAC levels
* set to zero.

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
vinp inpsrc 0 {vdd/2}
vinn innsrc 0 {vdd/2}
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* CLOCK, RESET, DAC SELECTS, TRIM
* The bench holds the DAC selects, so that each state can be solved alone. The
* trim code stays at 15, the middle of its range, with no search.
vclk clksrc 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clksrc CLK 50
vrst RST_N 0 {vdd}
vsp SP 0 {vdd}
vspb SPB 0 0
vsn SN 0 0
vsnb SNB 0 {vdd}
vts TS 0 0
vtsb TSB 0 {vdd}
.include benches/trim_code.spice

* MODULATOR CORE
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias
xint1 VDD 0 VINP VINN FB1P FB1N V1P V1N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1
xint2 VDD 0 V1P V1N FB2P FB2N V2P V2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2
xcmp VDD 0 CLK V2P V2N Q QB comparator
xdac1 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB1P FB1N dac
xdac2 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB2P FB2N dac

* Q's next stage is the retiming flip-flop of the logic.
xretime CLK Q RST_N 0 0 VDD VDD RETIMED sky130_fd_sc_hd__dfrtn_1

* WIRE LOADS
* as in the modulator netlist, on the nodes that this bench moves
cwv1p V1P 0 20f
cwv1n V1N 0 20f
cwv2p V2P 0 30f
cwv2n V2N 0 30f
cwfb1p FB1P 0 10f
cwfb1n FB1N 0 10f
cwfb2p FB2P 0 10f
cwfb2n FB2N 0 10f
cwq Q 0 5f
cwqb QB 0 5f

* HOLDING SOURCES
* vhold1 holds the differential part of V1 and reads int1's differential output
* current, and vhold2 does the same on V2; the common modes stay with the cmfb
* loops. For the comparator's transient rhold2 is raised to 1 Meg, and vhold2
* ramps V2 slowly up and back down in parallel with int2's own output and 2C2.
vhold1 V1P V1N 0
vhold2 V2HOLD V2N dc 0 pwl(0 {-ramp} {tstart} {-ramp} {tturn} {ramp} {tstop-2*period} {-ramp} {tstop} {-ramp})
rhold2 V2P V2HOLD 1m

.control
set num_threads=1
save v(Q) v(V2P) v(V2N) i(vhold1) i(vhold2)

* INT2 BALANCE
* V2 held at zero, and V1 stepped until int2's current summed over both DAC
* levels is zero.
set x = 0
set count = 0
repeat 5
  alter vhold1 dc = $x
  set total = 0
  foreach level 1 0
    let high = supply*$level
    let low = supply - high
    alter vsp dc = $&high
    alter vspb dc = $&low
    alter vsn dc = $&low
    alter vsnb dc = $&high
    op
    let total = $total + i(vhold2)
    set total = "$&total"
  end
  if $count = 0
    let next = 1m
  else
    let change = $total - $totalold
    let next = $x
    if change ne 0
      let next = $x - $total*($x - $xold)/change
    end
  end
  set xold = $x
  set totalold = $total
  set x = "$&next"
  let count = $count + 1
  set count = "$&count"
end
set v1zero = $x

* ONE DAC LEVEL FOR THE TRANSIENT
* The level that needs the smaller V1, and the V1 at which int2's current is
* zero there, so that the ramp alone moves V2. That V1 lies about a full-scale
* step (0.6 V) from the balance above.
let positive = $v1zero lt 0
let sign = 2*positive - 1
set sign = "$&sign"
let high = supply*positive
let low = supply - high
alter vsp dc = $&high
alter vspb dc = $&low
alter vsn dc = $&low
alter vsnb dc = $&high
let start = $v1zero + 0.5*$sign
set x = "$&start"
set count = 0
repeat 5
  alter vhold1 dc = $x
  op
  let current = i(vhold2)
  if $count = 0
    let next = $x + 0.2*$sign
  else
    let change = current - $currentold
    let next = $x
    if change ne 0
      let next = $x - current*($x - $xold)/change
    end
  end
  set xold = $x
  set currentold = "$&current"
  set x = "$&next"
  let count = $count + 1
  set count = "$&count"
end
alter vhold1 dc = $x

* COMPARATOR THRESHOLD
* V2 is read 1 ns before each rising edge. The threshold on the way up lies
* between the sample that first set Q and the one before it, and on the way
* down between the sample that first cleared Q and the one before it, so the
* ramp's 0.5 mV a clock is the resolution. From here on the bench runs at
* reltol=1e-4, because at 1e-3 the transient at tt cleared Q with 28 mV on V2.
alter rhold2 = 1meg
option reltol=1e-4
tran 1n $&tstop 0 4n
let v2 = v(V2P) - v(V2N)
meas tran trise when v(Q)=$&midsupply rise=1 from=$&tstart
meas tran tfall when v(Q)=$&midsupply fall=1 from=$&tturn
meas tran qturn find v(Q) at=$&tturn
let edge = period/2 + period*floor((trise - period/2)/period) - 1n
meas tran set_above find v2 at=$&edge
let edge = edge - period
meas tran set_below find v2 at=$&edge
let rising = (set_above + set_below)/2
let edge = period/2 + period*floor((tfall - period/2)/period) - 1n
meas tran clear_below find v2 at=$&edge
let edge = edge - period
meas tran clear_above find v2 at=$&edge
let falling = (clear_above + clear_below)/2
let threshold = (rising + falling)/2
let hysteresis = rising - falling
let ok = qturn gt midsupply
set threshold = "$&threshold"
set hysteresis = "$&hysteresis"
set ok = "$&ok"
alter rhold2 = 1m

* INT2 BALANCE AT THE THRESHOLD
* As above, with V2 held at the threshold, which stands for its mean in
* conversion.
alter vhold2 dc = $threshold
set x = $v1zero
set count = 0
repeat 5
  alter vhold1 dc = $x
  set total = 0
  foreach level 1 0
    let high = supply*$level
    let low = supply - high
    alter vsp dc = $&high
    alter vspb dc = $&low
    alter vsn dc = $&low
    alter vsnb dc = $&high
    op
    let total = $total + i(vhold2)
    set total = "$&total"
  end
  if $count = 0
    let next = $x + 1m
  else
    let change = $total - $totalold
    let next = $x
    if change ne 0
      let next = $x - $total*($x - $xold)/change
    end
  end
  set xold = $x
  set totalold = $total
  set x = "$&next"
  let count = $count + 1
  set count = "$&count"
end
set v1balance = $x
alter vhold1 dc = $v1balance

* INT1 BALANCE
* V1 held where int2 balances, and the input stepped until int1's current
* summed over both DAC levels is zero.
set vd = 0
set count = 0
repeat 5
  let inp = midsupply + $vd/2
  let inn = midsupply - $vd/2
  alter vinp dc = $&inp
  alter vinn dc = $&inn
  set total = 0
  foreach level 1 0
    let high = supply*$level
    let low = supply - high
    alter vsp dc = $&high
    alter vspb dc = $&low
    alter vsn dc = $&low
    alter vsnb dc = $&high
    op
    let total = $total + i(vhold1)
    set total = "$&total"
  end
  if $count = 0
    let next = 1m
  else
    let change = $total - $totalold
    let next = $vd
    if change ne 0
      let next = $vd - $total*($vd - $vdold)/change
    end
  end
  set vdold = $vd
  set totalold = $total
  set vd = "$&next"
  let count = $count + 1
  set count = "$&count"
end

* FIGURES
* The hysteresis is the rising trip less the falling one.
let offset_mv = 1e3*abs($vd)
let balance_input_mv = 1e3*$vd
let balance_v1_mv = 1e3*$v1balance
let comparator_threshold_mv = 1e3*$threshold
let comparator_hysteresis_mv = 1e3*$hysteresis
if $ok
  echo "offset_mv = $&offset_mv"
  echo "balance_input_mv = $&balance_input_mv"
  echo "balance_v1_mv = $&balance_v1_mv"
  echo "comparator_threshold_mv = $&comparator_threshold_mv"
  echo "comparator_hysteresis_mv = $&comparator_hysteresis_mv"
else
  echo "Q was not set at the turn of the ramp, so no threshold was found"
end
.endc
.end

Tobera-sigma logic in kit cells, retiming, switch sequence, trim register and reset
.include ../build/kit/models_tt.spice
.include ../build/logic/tobera_logic.spice

.param supply=1.8
.temp 27
.param period=156.25n
.csparam supply={supply}
.csparam period={period}

* SUPPLY
Vsupply supply_source 0 {supply}
Rsupply supply_source vdd 1 ; bench supply impedance

* CLOCK
* First rising edge at 10 ns, rising edge k at 10 ns + k period.
Vclock clock_source 0 PULSE(0 {supply} 10n 0.5n 0.5n {period/2-0.5n} {period})
Rclock clock_source clk 100 ; clock buffer output

* RESET AND TEST
* Test is high and cmp is high while reset holds, so a flip-flop that escapes reset shows.
Vreset reset_source 0 PWL(0 0 680n 0 680.5n {supply})
Rreset reset_source rst_n 100 ; reset driver
Vtest test_source 0 PWL(0 {supply} 600n {supply} 600.5n 0 1950n 0 1950.5n {supply}
+ 2950n {supply} 2950.5n 0 3500n 0 3500.5n {supply} 3640n {supply} 3640.5n 0)
Rtest test_source test 100 ; tester pin driver

* TRIM PINS
* Code 21 (10101), then 10 (01010) while reset holds, then 21 again after release, so
* every bit of the register sees its input move both ways while open and while closed.
.param trim_a=21 trim_b=10
.func trim_bit(code, bit) {supply*(floor(code/2**bit) - 2*floor(code/2**(bit+1)))}
Vtrim0 trim_source0 0 PWL(0 {trim_bit(trim_a,0)} 300n {trim_bit(trim_a,0)} 300.5n {trim_bit(trim_b,0)}
+ 1000n {trim_bit(trim_b,0)} 1000.5n {trim_bit(trim_a,0)})
Vtrim1 trim_source1 0 PWL(0 {trim_bit(trim_a,1)} 300n {trim_bit(trim_a,1)} 300.5n {trim_bit(trim_b,1)}
+ 1000n {trim_bit(trim_b,1)} 1000.5n {trim_bit(trim_a,1)})
Vtrim2 trim_source2 0 PWL(0 {trim_bit(trim_a,2)} 300n {trim_bit(trim_a,2)} 300.5n {trim_bit(trim_b,2)}
+ 1000n {trim_bit(trim_b,2)} 1000.5n {trim_bit(trim_a,2)})
Vtrim3 trim_source3 0 PWL(0 {trim_bit(trim_a,3)} 300n {trim_bit(trim_a,3)} 300.5n {trim_bit(trim_b,3)}
+ 1000n {trim_bit(trim_b,3)} 1000.5n {trim_bit(trim_a,3)})
Vtrim4 trim_source4 0 PWL(0 {trim_bit(trim_a,4)} 300n {trim_bit(trim_a,4)} 300.5n {trim_bit(trim_b,4)}
+ 1000n {trim_bit(trim_b,4)} 1000.5n {trim_bit(trim_a,4)})
Rtrim0 trim_source0 trim_in0 100 ; tester pin driver
Rtrim1 trim_source1 trim_in1 100 ; tester pin driver
Rtrim2 trim_source2 trim_in2 100 ; tester pin driver
Rtrim3 trim_source3 trim_in3 100 ; tester pin driver
Rtrim4 trim_source4 trim_in4 100 ; tester pin driver

* COMPARATOR DECISIONS
* Decisions settle 3 ns after the rising edge, except cycles 9 and 21, which settle
* 60 ns late as from a slow comparator.
Vcmp cmp_source 0 PWL(0 {supply} 794.25n {supply} 794.55n 0 950.50n 0 950.80n {supply}
+ 1106.75n {supply} 1107.05n 0 1476.25n 0 1476.55n {supply} 1731.75n {supply} 1732.05n 0
+ 1888.00n 0 1888.30n {supply} 2044.25n {supply} 2044.55n 0 2200.50n 0 2200.80n {supply}
+ 2513.00n {supply} 2513.30n 0 2669.25n 0 2669.55n {supply} 2825.50n {supply} 2825.80n 0
+ 3138.00n 0 3138.30n {supply} 3351.25n {supply} 3351.55n 0 3606.75n 0 3607.05n {supply}
+ 3763.00n {supply} 3763.30n 0 3919.25n 0 3919.55n {supply} 4075.50n {supply} 4075.80n 0
+ 4231.75n 0 4232.05n {supply})
Rcmp cmp_source cmp 1k ; SR latch output

* LOGIC AND LOADS
Xlogic vdd 0 clk rst_n test cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ bit sel_p sel_p_n sel_n sel_n_n test_gate test_gate_n trim0 trim1 trim2 trim3 trim4 tobera_logic
Cbit bit 0 20f ; macro pin and wire
Csel_p sel_p 0 30f ; switch gates of two dac cells and wire
Csel_p_n sel_p_n 0 30f ; switch gates of two dac cells and wire
Csel_n sel_n 0 30f ; switch gates of two dac cells and wire
Csel_n_n sel_n_n 0 30f ; switch gates of two dac cells and wire
Ctest_gate test_gate 0 30f ; switch gates of two dac cells and wire
Ctest_gate_n test_gate_n 0 30f ; switch gates of two dac cells and wire
Ctrim0 trim0 0 15f ; trim line to the bias cell
Ctrim1 trim1 0 15f ; trim line to the bias cell
Ctrim2 trim2 0 15f ; trim line to the bias cell
Ctrim3 trim3 0 15f ; trim line to the bias cell
Ctrim4 trim4 0 15f ; trim line to the bias cell

.control
set num_threads=1
save v(clk) v(cmp) v(test) v(bit) v(sel_p) v(sel_p_n) v(sel_n) v(sel_n_n) v(test_gate) v(test_gate_n)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* At the default gmin of 1e-12 the transient of this netlist stopped at 2978.75 ns, on a
* clock edge, with a timestep too small. It runs through at 1e-15.
option gmin=1e-15
tran 20p 4400n 0 100p

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let release = 680.5n
let failures = 0

* SYNCHRONISER EDGES
* Falling edge k crosses VDD/2 at 88.375 ns + k period. Test is sampled on falling edges and
* the switch lines follow the state a clock later. The long test pulse parks the switches
* at edge 14 (2275.875 ns), turns the test gates on at edge 15 and off at edge 21, and
* releases the switches at edge 22 (3525.875 ns). The 140 ns pulse, shorter than a period,
* is caught by edge 22 and parks them again at edges 24 to 27, with the gates on from 25 to
* 26, because t1 holds until t2 has followed it.
compose parked_from values 2275.875n 3838.375n
compose parked_to values 3525.875n 4307.125n
compose testing_from values 2432.125n 3994.625n
compose testing_to values 3369.625n 4150.875n

* RETIMING AND DECODE
* Every falling edge after reset is checked a quarter period later.
let retime_errors = 0
let decode_errors = 0
let checks = 0
let k = 1
while k le 28
  let edge = -1
  meas tran edge when v(clk)=$&half fall=$&k
  if edge gt release
    let later = edge + period/4
    let sampled = -1
    let out = -1
    meas tran sampled find v(cmp) at=$&edge
    meas tran out find v(bit) at=$&later
    if (sampled lt -0.5) or (out lt -0.5)
      let retime_errors = retime_errors + 1
    else
      if (sampled gt half) ne (out gt half)
        let retime_errors = retime_errors + 1
      end
    end

    let parked = 0
    let testing = 0
    let i = 0
    while i lt 2
      let parked = parked or ((later gt parked_from[i]) and (later lt parked_to[i]))
      let testing = testing or ((later gt testing_from[i]) and (later lt testing_to[i]))
      let i = i + 1
    end
    let decision = sampled gt half
    let want_p = decision and not parked
    let want_n = (not decision) and (not parked)
    let p = -1
    let pn = -1
    let n = -1
    let nn = -1
    let g = -1
    let gn = -1
    meas tran p find v(sel_p) at=$&later
    meas tran pn find v(sel_p_n) at=$&later
    meas tran n find v(sel_n) at=$&later
    meas tran nn find v(sel_n_n) at=$&later
    meas tran g find v(test_gate) at=$&later
    meas tran gn find v(test_gate_n) at=$&later
    let wrong = ((p gt half) ne want_p) + ((pn gt half) eq want_p)
    let wrong = wrong + ((n gt half) ne want_n) + ((nn gt half) eq want_n)
    let wrong = wrong + ((g gt half) ne testing) + ((gn gt half) eq testing)
    let wrong = wrong + (p lt -0.5) + (pn lt -0.5) + (n lt -0.5) + (nn lt -0.5) + (g lt -0.5) + (gn lt -0.5)
    if wrong gt 0
      let decode_errors = decode_errors + 1
    end
    let checks = checks + 1
  end
  let k = k + 1
end
if checks ne 24
  echo error: $&checks falling edges checked after reset instead of 24
  let retime_errors = retime_errors + abs(24 - checks)
  let decode_errors = decode_errors + abs(24 - checks)
end

* RESET
* Sampled twice while reset holds, after clock edges that would have loaded test and cmp.
let reset_ok = 1
compose held_at values 550n 590n
let i = 0
while i lt 2
  let instant = held_at[i]
  let c = -1
  let t = -1
  let b = 2*supply
  let p = 2*supply
  let pn = -1
  let n = -1
  let nn = 2*supply
  let g = 2*supply
  let gn = -1
  meas tran c find v(cmp) at=$&instant
  meas tran t find v(test) at=$&instant
  meas tran b find v(bit) at=$&instant
  meas tran p find v(sel_p) at=$&instant
  meas tran pn find v(sel_p_n) at=$&instant
  meas tran n find v(sel_n) at=$&instant
  meas tran nn find v(sel_n_n) at=$&instant
  meas tran g find v(test_gate) at=$&instant
  meas tran gn find v(test_gate_n) at=$&instant
  let held = (c gt high) and (t gt high) and (b lt low) and (p lt low) and (pn gt high)
  let held = held and (n lt low) and (nn gt high) and (g lt low) and (gn gt high)
  if not held
    let reset_ok = 0
  end
  let i = i + 1
end

* TRIM REGISTER
* Open while reset holds (codes 21 then 10), closed on code 10 after release.
let trim_errors = 0
compose trim_at values 250n 600n 1500n 4390n
compose trim_want values 21 10 10 10
let i = 0
while i lt 4
  let instant = trim_at[i]
  let code = 0
  let bit = 0
  while bit lt 5
    let level = -1
    if bit eq 0
      meas tran level find v(trim0) at=$&instant
    end
    if bit eq 1
      meas tran level find v(trim1) at=$&instant
    end
    if bit eq 2
      meas tran level find v(trim2) at=$&instant
    end
    if bit eq 3
      meas tran level find v(trim3) at=$&instant
    end
    if bit eq 4
      meas tran level find v(trim4) at=$&instant
    end
    if ((level gt low) and (level lt high)) or (level lt -0.5)
      let code = -100
    end
    let code = code + (level gt half)*(2^bit)
    let bit = bit + 1
  end
  if code ne trim_want[i]
    let trim_errors = trim_errors + 1
  end
  let i = i + 1
end

* OVERLAP
* Each search below ends on a measurement that fails, so ngspice prints one out of interval
* error for every loop.
* The longest stretch in which two of sel_p, sel_n and test_gate are above VDD/2 together,
* found on the lower of each pair. Pair 0 is sel_n alone, whose longest stretch runs from
* edge 7 to edge 9 (two periods), and shows that the search works.
let overlap = 0
let probe = 0
let pair = 0
while pair le 3
  if pair eq 0
    let m = v(sel_n)
  end
  if pair eq 1
    let m = (v(sel_p) + v(sel_n) - abs(v(sel_p) - v(sel_n)))/2
  end
  if pair eq 2
    let m = (v(sel_p) + v(test_gate) - abs(v(sel_p) - v(test_gate)))/2
  end
  if pair eq 3
    let m = (v(sel_n) + v(test_gate) - abs(v(sel_n) - v(test_gate)))/2
  end
  let finish = time[length(time)-1]
  let longest = 0
  if m[0] gt half
    let down = finish
    meas tran down when m=$&half fall=1
    let longest = down
  end
  let k = 1
  while k le 100
    let up = -1
    meas tran up when m=$&half rise=$&k
    if up lt 0
      break
    end
    let down = finish
    meas tran down when m=$&half fall=1 from=$&up
    if down - up gt longest
      let longest = down - up
    end
    let k = k + 1
  end
  if pair eq 0
    let probe = longest
  else
    if longest gt overlap
      let overlap = longest
    end
  end
  let pair = pair + 1
end
if (probe lt 305n) or (probe gt 320n)
  echo error: longest sel_n stretch $&probe s instead of about 312 ns
  let failures = failures + 1
end

* BREAK BEFORE MAKE
* The shortest time with every switch line below VDD/2 at each mode change: from the
* selects' fall to the test gates' rise on entry, and back on exit.
let gap = 1
let i = 0
while i lt 2
  let start = parked_from[i] - 20n
  let off = -1
  let on = -1
  meas tran on when v(test_gate)=$&half rise=1 from=$&start
  let last = (v(sel_p) + v(sel_n) + abs(v(sel_p) - v(sel_n)))/2
  meas tran off when last=$&half fall=1 from=$&start
  if (off lt 0) or (on lt 0) or (on - off lt gap)
    let gap = on - off
  end
  let start = testing_to[i] - 20n
  let off = -1
  let on = -1
  meas tran off when v(test_gate)=$&half fall=1 from=$&start
  meas tran on when last=$&half rise=1 from=$&start
  if (off lt 0) or (on lt 0) or (on - off lt gap)
    let gap = on - off
  end
  let i = i + 1
end

* SKEW
* Each output against its complement, crossing by crossing, with the crossing count of the
* stimulus, so that a glitch through VDD/2 fails here.
let skew = 0
compose crossings values 11 10 4
let group = 0
while group le 2
  if group eq 0
    let a = v(sel_p)
    let b = v(sel_p_n)
  end
  if group eq 1
    let a = v(sel_n)
    let b = v(sel_n_n)
  end
  if group eq 2
    let a = v(test_gate)
    let b = v(test_gate_n)
  end
  let k = 1
  let paired = 1
  while k le 100
    let ta = -1
    meas tran ta when a=$&half cross=$&k
    if ta lt 0
      break
    end
    let tb = -1
    meas tran tb when b=$&half cross=$&k
    if tb lt 0
      let paired = 0
      break
    end
    if abs(ta - tb) gt skew
      let skew = abs(ta - tb)
    end
    let k = k + 1
  end
  let found = k - 1
  let tb = -1
  meas tran tb when b=$&half cross=$&k
  let want = crossings[group]
  if (not paired) or (tb gt 0) or (found ne want)
    echo error: output group $&group crossed $&found times instead of $&want
    let failures = failures + 1
  end
  let group = group + 1
end

* QUIET LINES
* The largest excursion of a switch line from the rail where it must rest, away from its edges.
let glitch = 0
let i = 0
while i lt 2
  let start = parked_from[i] + 5n
  let stop = parked_to[i] - 5n
  let worst = 2*supply
  meas tran worst max v(sel_p) from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let worst = 2*supply
  meas tran worst max v(sel_n) from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let lift = supply - v(sel_p_n)
  let worst = 2*supply
  meas tran worst max lift from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let lift = supply - v(sel_n_n)
  let worst = 2*supply
  meas tran worst max lift from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2

  let start = testing_from[i] + 5n
  let stop = testing_to[i] - 5n
  let lift = supply - v(test_gate)
  let worst = 2*supply
  meas tran worst max lift from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let worst = 2*supply
  meas tran worst max v(test_gate_n) from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let i = i + 1
end
compose idle_from values 5n 3374.625n 4155.875n
compose idle_to values 2427.125n 3989.625n 4400n
let i = 0
while i lt 3
  let start = idle_from[i]
  let stop = idle_to[i]
  let worst = 2*supply
  meas tran worst max v(test_gate) from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let lift = supply - v(test_gate_n)
  let worst = 2*supply
  meas tran worst max lift from=$&start to=$&stop
  let glitch = (glitch + worst + abs(glitch - worst))/2
  let i = i + 1
end

echo
echo retime_errors = $&retime_errors
echo decode_errors = $&decode_errors
echo reset_ok = $&reset_ok
echo trim_errors = $&trim_errors
let glitch_mv = 1e3*glitch
echo glitch_mv = $&glitch_mv
if failures eq 0
  let overlap_ns = 1e9*overlap
  let skew_ps = 1e12*skew
  echo overlap_ns = $&overlap_ns
  echo skew_ps = $&skew_ps
  let gap_ns = 1e9*gap
  echo gap_ns = $&gap_ns
end
quit
.endc

.end

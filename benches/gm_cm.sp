* gm_cm: first-integrator Gm over input common mode, HD3 at 0.3 V peak, enhancement, codes 0 and 31
.include spice/int1.spice
.include spice/int2.spice

.param vdd=1.8
.param cm=0.9 vd=0 code=0
.csparam supply={vdd}
.csparam midsupply={vdd/2}

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* Outputs held at VCM, so the output currents read Gm directly.
vinp inpsrc 0 dc {cm+vd/2} ac 0.5
vinn innsrc 0 dc {cm-vd/2} ac -0.5
rinp inpsrc INP 1k
rinn innsrc INN 1k
vfbp FBP 0 {vdd/2}
vfbn FBN 0 {vdd/2}
voutp OUTP 0 {vdd/2}
voutn OUTN 0 {vdd/2}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1

* The load's gm ratio is read in int2, whose unit is int1's on the schematic, because
* the extracted int1 has no device names. Its DC point equals int1's.
vin2 IN2 0 {cm}
vout2p OUT2P 0 {vdd/2}
vout2n OUT2N 0 {vdd/2}
xint2 VDD 0 IN2 IN2 FBP FBN OUT2P OUT2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2

.control
set num_threads=1
set ratio = 0
foreach code 0 31
  alterparam code = $code

  * GM OVER INPUT COMMON MODE
  set gmhigh = 0
  set gmlow = 1
  * Nine points from 0.3 V to VDD - 0.3 V, both ends included.
  foreach share 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1
    let cmv = 0.3 + $share*(supply - 0.6)
    alterparam cm = $&cmv
    alterparam vd = 0
    reset
    ac lin 1 10k 10k
    let gm = abs(real(i(voutn) - i(voutp)))/2
    if gm gt $gmhigh
      set gmhigh = "$&gm"
    end
    if gm lt $gmlow
      set gmlow = "$&gm"
    end
  end
  let ratio_code = $gmhigh/$gmlow
  echo "ratio_code$code = $&ratio_code"
  if ratio_code gt $ratio
    set ratio = "$&ratio_code"
  end

  * HD3 AT 0.3 V PEAK FROM THE DC TRANSFER
  alterparam cm = $&midsupply
  alterparam vd = 0.3
  reset
  op
  let iout = i(voutn) - i(voutp)
  set fullpos = "$&iout"
  alterparam vd = -0.3
  reset
  op
  let iout = i(voutn) - i(voutp)
  set fullneg = "$&iout"
  alterparam vd = 0.15
  reset
  op
  let iout = i(voutn) - i(voutp)
  set halfpos = "$&iout"
  alterparam vd = -0.15
  reset
  op
  let iout = i(voutn) - i(voutp)
  set halfneg = "$&iout"
  let full = ($fullpos - $fullneg)/2
  let half = ($halfpos - $halfneg)/2
  let cubic = (full - 2*half)/0.75
  let linear = full - cubic
  let hd3_dbc = 20*log10(abs(cubic/4/linear))
  echo "hd3_dbc_code$code = $&hd3_dbc"

  * ENHANCEMENT FROM THE LOAD GM RATIO
  alterparam vd = 0
  reset
  op
  * Equal fingers with equal source resistors, so the ratio of their gm is the
  * ratio of their degenerated transconductances.
  let cross = @m.xint2.xopen.xunit1.xmlp1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xint2.xopen.xunit1.xmlp1b.msky130_fd_pr__nfet_01v8_lvt[gm]
  let diode = @m.xint2.xopen.xunit1.xmln1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xint2.xopen.xunit1.xmln1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xint2.xopen.xunit1.xmln1c.msky130_fd_pr__nfet_01v8_lvt[gm]
  let alpha = cross/diode
  let enhancement = 1/(1-alpha)
  echo "enhancement_code$code = $&enhancement"
end
echo "ratio = $ratio"
.endc
.end

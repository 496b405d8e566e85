* balance: first integrator alone, pair A against pair B transconductance at mid-supply, codes 0 and 31
.include build/xschem/bias.spice
.include spice/int1.spice

.param vdd=1.8 code=0 side=0

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* Every input at VCM through 1 kohm, outputs held at VCM, so the output currents read
* Gm directly. side selects the pair that gets the AC drive.
vinp inpsrc 0 dc {vdd/2} ac {0.5*(1-side)}
vinn innsrc 0 dc {vdd/2} ac {-0.5*(1-side)}
vfbp fbpsrc 0 dc {vdd/2} ac {0.5*side}
vfbn fbnsrc 0 dc {vdd/2} ac {-0.5*side}
rinp inpsrc INP 1k
rinn innsrc INN 1k
rfbp fbpsrc FBP 1k
rfbn fbnsrc FBN 1k
voutp OUTP 0 {vdd/2}
voutn OUTN 0 {vdd/2}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1

.control
set num_threads=1
set worst = 0
foreach code 0 31
  alterparam code = $code
  alterparam side = 0
  reset
  ac lin 1 10k 10k
  let gma = real(i(voutn) - i(voutp))/2
  let gma_us = 1e6*abs(gma)
  set gma_value = "$&gma"
  set gma_text = "$&gma_us"
  alterparam side = 1
  reset
  ac lin 1 10k 10k
  let gmb = real(i(voutn) - i(voutp))/2
  * The pairs' drains are crossed, so their currents are compared with a sign.
  let balance = 100*abs($gma_value/(-gmb) - 1)
  echo "gma_us_code$code = $gma_text"
  echo "balance_pct_code$code = $&balance"
  if balance gt $worst
    set worst = "$&balance"
  end
end
echo "balance_pct = $worst"
.endc
.end

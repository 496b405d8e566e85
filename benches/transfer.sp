* transfer: int1 output current over differential input with pair B at each DAC level, three input common modes, codes 0 and 31
.include spice/int1.spice

.param vdd=1.8
.param cm=0.9 state=1 code=0
.csparam supply={vdd}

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
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* INPUT
* A balanced source around the common mode cm, swept by vdiff, behind the
* dc bench's 1 k per pin.
vdiff DIFF 0 0
vincm incmsrc 0 {cm}
einp inpsrc incmsrc DIFF 0 0.5
einn innsrc incmsrc DIFF 0 -0.5
rinp inpsrc INP 1k
rinn innsrc INN 1k

* FEEDBACK DAC
* Pair B is driven through one dac cell with static selects, as the modulator
* holds it between edges. state=1 asserts SP (VREFP on FBP, VREFN on FBN) and
* state=0 asserts SN. The test gates are off, with V2 at VCM behind 1 k.
vsp SP 0 {vdd*state}
vspb SPB 0 {vdd*(1-state)}
vsn SN 0 {vdd*(1-state)}
vsnb SNB 0 {vdd*state}
vts TS 0 0
vtsb TSB 0 {vdd}
vv2 v2src 0 {vdd/2}
rv2p v2src V2P 1k
rv2n v2src V2N 1k
xdac VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FBP FBN dac

* Outputs held at VCM, so the output currents read the transfer directly.
voutp OUTP 0 {vdd/2}
voutn OUTN 0 {vdd/2}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1

* The sweep is solved far tighter than reltol=1e-3 to keep solver error well
* below an HD3 near -100 dBc. At tt and code 15 on the schematic, reltol=1e-3
* gave the same HD3 within 0.02 dB in the same CPU time.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set levels = ( low mid high )
set shares = ( 0 0.5 1 )
set states = ( plus minus )
set selects = ( 1 0 )
foreach code 0 31
  alterparam code = $code
  foreach index 1 2 3
    set level = $levels[$index]
    let cmv = 0.3 + $shares[$index]*(supply - 0.6)
    alterparam cm = $&cmv
    foreach side 1 2
      set state = $states[$side]
      alterparam state = $selects[$side]
      reset

      * 121 points over twice full scale. At tt and code 15 on the schematic,
      * 2.5 mV steps gave the same figures within 0.01 dB.
      dc vdiff -0.6 0.6 0.01
      let current = i(voutp) - i(voutn)
      wrdata transfer_code{$code}_{$level}_{$state}.txt current v(refpsrc) v(refnsrc)
    end
  end
end
.endc
.end

* cmloop: common-mode loops of int1 and int2 broken at VCMC, codes 0 and 31
.include spice/int1.spice
.include spice/int2.spice

.param vdd=1.8 code=0

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* Series injection at VCMC: the cmfb output drives the fdda gates through vinj,
* which keeps the DC loop closed and every load in place.
vin VIN 0 {vdd/2}
vfb VFB 0 {vdd/2}
xint1 VDD 0 VIN VIN VFB VFB O1P O1N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 G1 C1 int1_open
vinj1 G1 C1 dc 0 ac 1
xint2 VDD 0 O1P O1N VFB VFB O2P O2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 G2 C2 int2_open
vinj2 G2 C2 dc 0 ac 0

.control
set num_threads=1
set pm1 = 180
set pm2 = 180
foreach code 0 31
  alterparam code = $code
  reset
  alter vinj1 ac = 1
  alter vinj2 ac = 0
  ac dec 40 1k 1g
  let loop = -v(C1)/v(G1)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu1 when gain=1 fall=1
  meas ac phu1 find phase at=fu1
  let pm = 180 + phu1
  echo "pm1_deg_code$code = $&pm"
  if pm lt $pm1
    set pm1 = "$&pm"
  end
  alter vinj1 ac = 0
  alter vinj2 ac = 1
  ac dec 40 1k 1g
  let loop = -v(C2)/v(G2)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu2 when gain=1 fall=1
  meas ac phu2 find phase at=fu2
  let pm = 180 + phu2
  echo "pm2_deg_code$code = $&pm"
  if pm lt $pm2
    set pm2 = "$&pm"
  end
end
echo "pm1_deg = $pm1"
echo "pm2_deg = $pm2"
.endc
.end

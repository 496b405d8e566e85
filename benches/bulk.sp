* bulk: input bulk current per pin of int1 at 0.3 V input common mode
.include spice/int1.spice

.param vdd=1.8

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias IBIAS 0 5u
vtr0 TRIM0 0 {vdd}
vtr1 TRIM1 0 {vdd}
vtr2 TRIM2 0 {vdd}
vtr3 TRIM3 0 {vdd}
vtr4 TRIM4 0 0
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

vinp INP 0 0.3
vinn INN 0 0.3
vfbp FBP 0 {vdd/2}
vfbn FBN 0 {vdd/2}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1
coutp OUTP 0 1p
coutn OUTN 0 1p
* The inductors hold the outputs at VCM when the pins differ, as the loop would.
lhp OUTP VCM 1e9
lhn OUTN VCM 1e9

.control
set num_threads=1
op
let current_na = 1e9*max(abs(i(vinp)), abs(i(vinn)))
echo "current_na = $&current_na"

* PIN AT 0.15 V
* A -6 dBFS tone at 0.3 V common mode takes one pin to 0.15 V and the other to 0.45 V.
alter vinp dc = 0.15
alter vinn dc = 0.45
op
let current_pin_na = 1e9*max(abs(i(vinp)), abs(i(vinn)))
echo "current_pin_na = $&current_pin_na"
.endc
.end

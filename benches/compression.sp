Pair B compression of int1 at the full DAC step against its small-signal Gm
.param supply=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/fdda.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../spice/int1.spice

.param vd=0

* BIAS AT CODE 18
vdd VDD 0 {supply}
vcm VCM 0 {supply/2}
ibias IBIAS 0 5u
vtr0 TRIM0 0 0
vtr1 TRIM1 0 {supply}
vtr2 TRIM2 0 0
vtr3 TRIM3 0 0
vtr4 TRIM4 0 {supply}
xbias VDD 0 IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* PAIR B DRIVEN, OUTPUTS HELD AT VCM
vinp INP 0 {supply/2}
vinn INN 0 {supply/2}
vfbp FBP 0 {supply/2+vd/2}
vfbn FBN 0 {supply/2-vd/2}
voutp OUTP 0 {supply/2}
voutn OUTN 0 {supply/2}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1

.control
set num_threads=1
alterparam vd=0.01
reset
op
let small = (i(voutn)-i(voutp))/0.01
set small = "$&small"
alterparam vd=0.6
reset
op
let step = (i(voutn)-i(voutp))/0.6
let compression_pct = 100*(1 - step/$small)
echo "compression_pct = $&compression_pct"
.endc
.end

* noise: in-band input-referred noise of the loop filter as it converts, codes 0 and 31
.include spice/int1.spice
.include spice/int2.spice

.param vdd=1.8
.param code=0

* SUPPLY, REFERENCES AND BIAS
* The references sit at VCM +/- 0.3 V behind the dc bench's source impedance, and SP
* holds pair B in one DAC state, as at every moment of conversion. Either state gives
* the same figure. A small-signal analysis cannot follow the DAC's switching, so a
* source that scales pair B's current (the tail bias) is counted at the full DAC step
* here, while in conversion the bitstream alternates its sign.
vdd vddsrc 0 {vdd}
rvdd vddsrc VDD 0.5
vcm cmsrc 0 {vdd/2}
rcm cmsrc VCM 100
ccm VCM 0 20p
vrefp refpsrc 0 {vdd/2+0.3}
vrefn refnsrc 0 {vdd/2-0.3}
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
crefp VREFP 0 20p
crefn VREFN 0 20p
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* INPUT
* One differential source, so that .noise refers everything to it.
vd vd 0 dc 0 ac 1
einp inpsrc cmsrc vd 0 0.5
einn innsrc cmsrc vd 0 -0.5
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* LOOP FILTER AND ITS LOADS
* The comparator loads V2 with its clock low.
vsp SP 0 {vdd}
vspb SPB 0 0
vsn SN 0 0
vsnb SNB 0 {vdd}
vts TS 0 0
vtsb TSB 0 {vdd}
vclk CLK 0 0
xint1 VDD 0 VINP VINN FB1P FB1N V1P V1N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1
xint2 VDD 0 V1P V1N FB2P FB2N V2P V2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2
xdac1 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB1P FB1N dac
xdac2 VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB2P FB2N dac
xcmp VDD 0 CLK V2P V2N Q QB comparator
cwv1p V1P 0 20f
cwv1n V1N 0 20f
cwv2p V2P 0 30f
cwv2n V2N 0 30f

* DC HOLD OF THE INTEGRATOR OUTPUTS
* An open integrator has no operating point of its own. The inductors tie both
* outputs to VCM at DC and are above 600 Gohm from the first FFT bin up, far
* above the output resistance, so the noise transfer in band is the integrators'.
lh1p V1P cmsrc 1e9
lh1n V1N cmsrc 1e9
lh2p V2P cmsrc 1e9
lh2n V2N cmsrc 1e9

.control
set num_threads=1
set filetype=ascii

* CODE 0
alterparam code = 0
reset
noise v(V2P,V2N) vd dec 20 97.65625 30k 1
setplot noise1
write noise_code0.raw

* CODE 31
alterparam code = 31
reset
noise v(V2P,V2N) vd dec 20 97.65625 30k 1
setplot noise3
write noise_code31.raw
.endc
.end

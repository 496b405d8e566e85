* Tobera-sigma modulator: int1, int2, comparator, two DACs, bias, retiming logic

.subckt tobera VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT
xcore VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK TQ0 TQ1 TQ2 TQ3 TQ4 Q SP SPB SN SNB TS TSB tobera_core
xlogic VDD VSS CLK RST_N TEST Q TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT SP SPB SN SNB TS TSB TQ0 TQ1 TQ2 TQ3 TQ4 tobera_logic

* ESTIMATED WIRE LOADS
* The DAC selects run to both DACs, about 300 um each.
cwsp SP VSS 30f
cwspb SPB VSS 30f
cwsn SN VSS 30f
cwsnb SNB VSS 30f
cwts TS VSS 30f
cwtsb TSB VSS 30f
cwq Q VSS 5f
* The trim register's outputs run to the bias cell, about 150 um each.
cwtq0 TQ0 VSS 15f
cwtq1 TQ1 VSS 15f
cwtq2 TQ2 VSS 15f
cwtq3 TQ3 VSS 15f
cwtq4 TQ4 VSS 15f
.ends tobera

* The analog part alone, so that a bench can hold the DAC selects static (test-mode .ac)
.subckt tobera_core VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q SP SPB SN SNB TS TSB

* BIAS
xbias VDD VSS IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* LOOP FILTER
xint1 VDD VSS VINP VINN FB1P FB1N V1P V1N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1
xint2 VDD VSS V1P V1N FB2P FB2N V2P V2N VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2

* QUANTIZER
xcmp VDD VSS CLK V2P V2N Q QB comparator

* FEEDBACK DACS
* In test mode both DACs pass V2 to pair B, which closes the OTA-C biquad.
xdac1 VDD VSS SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB1P FB1N dac
xdac2 VDD VSS SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FB2P FB2N dac

* ESTIMATED WIRE LOADS
* V1 runs from int1 to int2 (about 150 um), V2 to the comparator and both
* DACs (about 250 um).
cwv1p V1P VSS 20f
cwv1n V1N VSS 20f
cwv2p V2P VSS 30f
cwv2n V2N VSS 30f
cwfb1p FB1P VSS 10f
cwfb1n FB1N VSS 10f
cwfb2p FB2P VSS 10f
cwfb2n FB2N VSS 10f
cwqb QB VSS 5f
cwvtail VTAIL VSS 40f
cwvbg VBG VSS 40f
cwvcn VCN VSS 30f
cwvcp VCP VSS 30f
cwvcm VCM VSS 40f
cwvrefp VREFP VSS 40f
cwvrefn VREFN VSS 40f

.ends tobera_core

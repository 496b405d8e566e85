* load: degeneration of the fdda load at code 0 and headroom of MD and both pairs at code 31, in int2's unit
.include spice/int2.spice

.param vdd=1.8
.param code=0 cm=0.9 step=0.3

* BIAS
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* UNIT
* int2 is one fdda unit at int1's current density, and unlike the extracted int1 it
* keeps the schematic's device names. For the headroom, pair B takes the full DAC
* step, as it does at every moment of conversion, and pair A sits at the input
* common mode cm. The degeneration is read at rest, with no step.
vinp inpsrc 0 {cm}
vinn innsrc 0 {cm}
rinp inpsrc INP 1k
rinn innsrc INN 1k
vfbp fbpsrc 0 {vdd/2+step}
vfbn fbnsrc 0 {vdd/2-step}
rfbp fbpsrc FBP 1k
rfbn fbnsrc FBN 1k
xint2 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int2
coutp OUTP 0 1p
coutn OUTN 0 1p
lhp OUTP VCM 1e9
lhn OUTN VCM 1e9

.control
set num_threads=1

* DEGENERATION AT CODE 0
* k = gm R of each MLN finger, R read as the finger's source voltage over its current,
* so the switch's on-resistance counts. The least of the six fingers is printed.
alterparam code = 0
alterparam step = 0
reset
op
set k = 1e9
foreach tag ln1a ln1b ln1c ln2a ln2b ln2c
  let gm = @m.xint2.xopen.xunit1.xm{$tag}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id = @m.xint2.xopen.xunit1.xm{$tag}.msky130_fd_pr__nfet_01v8_lvt[id]
  let this = gm*v(xint2.xopen.xunit1.s{$tag})/id
  if this < $k
    set k = "$&this"
  end
end
echo "load_k = $k"

* HEADROOM
* VDS - VDSAT of the six MD fingers and of the four input devices, least of each
* over mid-supply and 0.3 V input common mode, in mV, at code 31 and at code 15.
* Code 15 has the largest I R, since TRIM4 shorts the lower resistor segments from
* code 16 up.
alterparam step = 0.3
foreach value 31 15
  set md = 1e9
  set pair = 1e9
  foreach level 0.9 0.3
    alterparam code = $value
    alterparam cm = $level
    reset
    op
    foreach finger md1a md1b md1c md2a md2b md2c
      let this = 1e3*(@m.xint2.xopen.xunit1.x{$finger}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xint2.xopen.xunit1.x{$finger}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if this < $md
        set md = "$&this"
      end
    end
    foreach device mia1 mia2 mib1 mib2
      let this = 1e3*(abs(@m.xint2.xopen.xunit1.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xopen.xunit1.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if this < $pair
        set pair = "$&this"
      end
    end
  end
  if $value = 31
    echo "md_headroom_mv = $md"
    echo "pair_headroom_mv = $pair"
  else
    echo "md_headroom_code15_mv = $md"
    echo "pair_headroom_code15_mv = $pair"
  end
end
.endc
.end

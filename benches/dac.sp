DAC settling, edge timing and test-mode phase
.param supply=1.8
.temp 27
.include ../build/kit/models_tt.spice
.include ../build/xschem/dac.spice
.include ../build/kit/cells.spice

.param vcm={supply/2} vhigh={supply}
.csparam vhalf={supply/2}
.csparam vmid={supply/2}
.csparam vsupply={supply}

* SUPPLY
vdd vdd 0 {supply}
vss vss 0 0

* REFERENCES
* Source impedance and decoupling as on the modulator's own benches
vrefp refp_source 0 {vcm+0.3}
vrefn refn_source 0 {vcm-0.3}
rrefp refp_source vrefp 50
rrefn refn_source vrefn 50
crefp vrefp 0 20p
crefn vrefn 0 20p

* SECOND INTEGRATOR OUTPUT
* The smallest integrator capacitance on each side, with an ammeter into the cell
vv2p v2p_source 0 dc {vcm} ac 1
vv2n v2n_source 0 dc {vcm} ac 1
rv2p v2p_source v2p 1k
rv2n v2n_source v2n 1k
cv2p v2p 0 2p
cv2n v2n 0 2p
vmeter_v2p v2p v2p_pin 0
vmeter_v2n v2n v2n_pin 0

* SELECT DRIVERS
* Each select comes from its own kit inverter, as from the logic. The
* inverter inputs carry the complement of the wanted select. SP hands over
* to SN on the first and third edges and back on the second and fourth, each
* time with 1 ns of break before make.
vsp_drive sp_drive_source 0 dc 0 pwl(0 0 100n 0 100.5n {vhigh} 257.25n {vhigh}
+ 257.75n 0 412.5n 0 413n {vhigh} 569.75n {vhigh} 570.25n 0)
vspb_drive spb_drive_source 0 dc {vhigh} pwl(0 {vhigh} 100n {vhigh} 100.5n 0 257.25n 0
+ 257.75n {vhigh} 412.5n {vhigh} 413n 0 569.75n 0 570.25n {vhigh})
vsn_drive sn_drive_source 0 dc {vhigh} pwl(0 {vhigh} 101n {vhigh} 101.5n 0 256.25n 0
+ 256.75n {vhigh} 413.5n {vhigh} 414n 0 568.75n 0 569.25n {vhigh})
vsnb_drive snb_drive_source 0 dc 0 pwl(0 0 101n 0 101.5n {vhigh} 256.25n {vhigh}
+ 256.75n 0 413.5n 0 414n {vhigh} 568.75n {vhigh} 569.25n 0)
vts_drive ts_drive_source 0 dc {vhigh}
vtsb_drive tsb_drive_source 0 dc 0
rsp_drive sp_drive_source sp_drive 1k
rspb_drive spb_drive_source spb_drive 1k
rsn_drive sn_drive_source sn_drive 1k
rsnb_drive snb_drive_source snb_drive 1k
rts_drive ts_drive_source ts_drive 1k
rtsb_drive tsb_drive_source tsb_drive 1k
xinv_sp sp_drive vss vss vdd vdd sp sky130_fd_sc_hd__inv_2
xinv_spb spb_drive vss vss vdd vdd spb sky130_fd_sc_hd__inv_2
xinv_sn sn_drive vss vss vdd vdd sn sky130_fd_sc_hd__inv_2
xinv_snb snb_drive vss vss vdd vdd snb sky130_fd_sc_hd__inv_2
xinv_ts ts_drive vss vss vdd vdd ts sky130_fd_sc_hd__inv_2
xinv_tsb tsb_drive vss vss vdd vdd tsb sky130_fd_sc_hd__inv_2

* SELECT WIRES
* About 300 um to each of the two DACs
cwire_sp sp 0 30f
cwire_spb spb 0 30f
cwire_sn sn 0 30f
cwire_snb snb 0 30f
cwire_ts ts 0 30f
cwire_tsb tsb 0 30f

xdut vdd vss sp spb sn snb ts tsb vrefp vrefn v2p_pin v2n_pin outp outn dac

* LOADS
* Pair B n-well of an integrator on each output, behind an ammeter. The other
* DAC of the modulator shares the selects, references and V2.
vmeter_outp outp outp_load 0
vmeter_outn outn outn_load 0
cload_p outp_load 0 0.3p
cload_n outn_load 0 0.3p
xneighbour vdd vss sp spb sn snb ts tsb vrefp vrefn v2p v2n neighbour_p neighbour_n dac
cneighbour_p neighbour_p 0 0.3p
cneighbour_n neighbour_n 0 0.3p

.control
set num_threads=1

* CONVERSION MODE
save v(sp) v(sn) v(outp) v(outn)
tran 10p 725n 0 50p
let dsp = v(sp) - vhalf
let dsn = v(sn) - vhalf
let doutp = v(outp) - vmid
let doutn = v(outn) - vmid

* A failed meas keeps its old value, so every time starts at a sentinel
* that fails the figure.
let tmake1 = 0
let tmake2 = 0
let tmake3 = 0
let tmake4 = 0
meas tran tmake1 when dsn=0 rise=1
meas tran tmake2 when dsp=0 rise=1
meas tran tmake3 when dsn=0 rise=2
meas tran tmake4 when dsp=0 rise=2

* EDGE TIMING
* OUTP falls on edges 1 and 3 and rises on 2 and 4, OUTN the other way round
let tp1 = 1
let tp2 = 1
let tp3 = 1
let tp4 = 1
let tn1 = 1
let tn2 = 1
let tn3 = 1
let tn4 = 1
meas tran tp1 when doutp=0 fall=1 from=$&tmake1
meas tran tp2 when doutp=0 rise=1 from=$&tmake2
meas tran tp3 when doutp=0 fall=1 from=$&tmake3
meas tran tp4 when doutp=0 rise=1 from=$&tmake4
meas tran tn1 when doutn=0 rise=1 from=$&tmake1
meas tran tn2 when doutn=0 fall=1 from=$&tmake2
meas tran tn3 when doutn=0 rise=1 from=$&tmake3
meas tran tn4 when doutn=0 fall=1 from=$&tmake4
let fall_p1 = tp1 - tmake1
let rise_p2 = tp2 - tmake2
let fall_p3 = tp3 - tmake3
let rise_p4 = tp4 - tmake4
let rise_n1 = tn1 - tmake1
let fall_n2 = tn2 - tmake2
let rise_n3 = tn3 - tmake3
let fall_n4 = tn4 - tmake4
let mismatch = max(abs(rise_p2 - fall_p1), abs(rise_p4 - fall_p3))
let mismatch = max(mismatch, abs(rise_n1 - fall_n2))
let mismatch = max(mismatch, abs(rise_n3 - fall_n4))
let edge_mismatch_ns = 1e9 * mismatch

* SETTLING
* Each output must stay within 0.1% of the 0.6 V step of the level it holds
* 1 ns before the next break. The last edge is held to the end of the run.
let tolerance = 0.6e-3
let settle = 0
foreach edge 1 2 3 4
  let tmake = tmake$edge
  if $edge = 4
    let tend = 724e-9
  else
    let tend = 99e-9 + $edge * 156.25e-9
  end
  foreach node outp outn
    let vfinal = 10
    meas tran vfinal find v($node) at=$&tend
    let error = abs(v($node) - vfinal)
    let tsettle = 1
    meas tran tsettle when error=$&tolerance fall=last from=$&tmake to=$&tend
    let settle = max(settle, tsettle - tmake)
  end
end
let settle_ns = 1e9 * settle
print settle_ns
print edge_mismatch_ns

* CHARGE INJECTION
* Step on each output while every select is off, from just before the break
* to the make edge at the inverter inputs 1 ns later. Symmetric injection
* gives differential steps of equal size and opposite sign on successive edges.
let injection = 0
let asymmetry = 0
let previous_step = 0
foreach edge 1 2 3 4
  let tbreak = 100e-9 + ($edge - 1) * 156.25e-9
  let tbefore = tbreak - 0.2e-9
  let tafter = tbreak + 1e-9
  foreach node outp outn
    let vbefore = 10
    let vafter = -10
    meas tran vbefore find v($node) at=$&tbefore
    meas tran vafter find v($node) at=$&tafter
    let injection = max(injection, abs(vafter - vbefore))
    let step_$node = vafter - vbefore
  end
  let step = step_outp - step_outn
  if $edge gt 1
    let asymmetry = max(asymmetry, abs(step + previous_step))
  end
  let previous_step = step
end
let injection_mv = 1e3 * injection
let injection_asymmetry_mv = 1e3 * asymmetry
print injection_mv
print injection_asymmetry_mv

* TEST MODE
* SP and SN off, TS on, with V2 at VDD/2 on both sides
alter vsp_drive dc = $&vsupply
alter vspb_drive dc = 0
alter vsn_drive dc = $&vsupply
alter vsnb_drive dc = 0
alter vts_drive dc = 0
alter vtsb_drive dc = $&vsupply
save all
ac lin 1 460k 460k
let phase_p = -180 / pi * ph(v(outp) / v(v2p_pin))
let phase_n = -180 / pi * ph(v(outn) / v(v2n_pin))
let test_phase_deg = max(phase_p, phase_n)

* Everything that the cell hangs on V2, less the current into the load
let omega = 2 * pi * 460e3
let cell_p = imag((i(vmeter_v2p) - i(vmeter_outp)) / v(v2p_pin)) / omega
let cell_n = imag((i(vmeter_v2n) - i(vmeter_outn)) / v(v2n_pin)) / omega
let v2_load_ff = 1e15 * max(cell_p, cell_n)

print test_phase_deg
print v2_load_ff
.endc
.end

* mln_replica: current of a copy of the fdda's diode load MLN at a given X-node voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/mln_replica.spice

* One MLN finger with its source resistors and switch as the fdda schematic sizes
* them, written out by dc.py. MLN is three such fingers. TRIM4 of the held code
* sets the switch.
vx X 0 {vx}
vt4 T4 0 {vdd*floor(code/16)}
.include $SIGNOFF_DIR/mln_device.spice

.control
set num_threads=1
op
let mln_min_ua = -3e6*i(vx)
echo "mln_min_ua = $&mln_min_ua"
.endc
.end

* mln_replica: current of a copy of the fdda's diode load MLN at a given X-node voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/mln_replica.spice

* MLN1 as the fdda schematic sizes it, written out by dc.py, as a diode to ground
vx X 0 {vx}
.include $SIGNOFF_DIR/mln_device.spice

.control
set num_threads=1
op
let mln_min_ua = -1e6*i(vx)
echo "mln_min_ua = $&mln_min_ua"
.endc
.end

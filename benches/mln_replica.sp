* mln_replica: current of a copy of the fdda's diode load MLN at a given X-node voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/mln_replica.spice

* MLN as drawn in the fdda: nfet_01v8_lvt L=2 W=12 in two 6 um fingers, diode to VSS.
vx X 0 {vx}
xmln X X 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let mln_min_ua = -1e6*i(vx)
echo "mln_min_ua = $&mln_min_ua"
.endc
.end

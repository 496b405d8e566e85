Layout of the first integrator
==============================

int1 is drawn in Magic by ``layout/int1.tcl``, which ``make layout`` runs in
build/layout. It sources one file a block (``fdda.tcl``, ``degen1.tcl``, ``cmfb.tcl``
and ``c1.tcl``), each of which draws its cell with the kit's device generators and
wires it explicitly, then places the blocks and wires them. Nothing is routed
automatically. The drawn cell is int1_open, whose common-mode loop is left open
between the pins VCMCO (cmfb output) and VCMCI (fdda gates), so that the cmloop bench
can break it; spice/int1.spice joins them one level up, and the drawn top of the
modulator will join them with a short strap.

.. image:: int1_layout.png
   :width: 600

Floorplan
---------

The upper row holds the four fdda units and the cmfb, with their pins on their bottom
edge. The lower row holds the two pair networks (degen1) on either side of the
capacitor array, with their pins on their top edge. Between the rows a channel of 29
met3 tracks, one a net, joins the pins through vertical met2 stubs and one via2 each.
The ports are labelled on met3 at the left end of their tracks. The upper row is
centred over the lower one and moved by 0.2 um, so that no stub from one row meets a
stub from the other between their tracks; the script checks this and stops if it
happens.

* The fdda unit (41.6 um x 24.3 um) is mirror-symmetric, with the side-1 devices on
  the left. Units 2 and 3 are placed mirrored, so along x the four units read ABBA and
  each device's twin has the same centroid. Each input device sits in its own n-well
  with an n-tap ring on its input net. The cross-coupled MLP1 and MLP2 are one
  four-finger device whose fingers are gated MLP1, MLP2, MLP2, MLP1. MLN and MD keep
  their 6 um fingers and MLP its 4.15 um fingers, because the held-code fo drift rests
  on the kit model's width bins (note "Design failures").
* The cmfb (36.7 um x 20.0 um) places its four detector pfets in own wells in the
  order MC1 MC2 MC4 MC3, mirrored about the centre.
* Each degen1 (53.9 um x 64.8 um) holds its six resistors as kit snakes side by side
  at the generator's pitch inside one guard ring, with the switches in a row above.
  Extracted lengths agree with the schematic within 0.03 um a leg.
* The capacitor array c1 (164.7 um x 110.4 um) holds 70 units of 14 um x 14 um: 19 a
  side in a 5 x 8 core with 2 dummies, and a ring of dummies, every dummy shorted to
  VSS. A checkerboard cannot give 19 units a side one centroid, so the pattern departs
  from it at one pair of same-side neighbours, and both sides' centroids coincide at
  (82.863, 55.642) um, measured on the GDS. The bottom plates are one met3 sheet on
  VSS, the top plates join on met4.

Unit 1's load nodes carry labels xunit1_X1 and xunit1_X2 in the top cell, because the
four units are interchangeable to LVS and their inner nets otherwise come out of the
extraction with coordinates for names. The dc bench reads the least load voltage
there.

Checks and figures
------------------

``signoff run signoff/int1.toml`` gives zero DRC errors in Magic's full rules and the
kit's KLayout deck, an LVS match of 142 devices and 25 ports, and SIGNOFF PASS with
the balance row and the planted layout fault (a mirrored unit with its pair B inputs
crossed) caught. The figures below are from that run in CI on a clean clone of this
release, read from the capacitance-only netlist it extracts, which every simulation
of int1 uses.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - int1_open area
     - 46,558 um2
     - signoff, GDS outline (budget 60,000)
   * - outline
     - 278.8 um x 167.0 um
     - layout/plot.py
   * - wiring capacitance, all nets
     - 2.50 pF
     - extracted
   * - OUTP, OUTN to everything besides the MIM devices
     - 565 fF, 566 fF
     - extracted
   * - pair sources SA1, SA2, SB1, SB2
     - 58, 77, 60, 85 fF
     - extracted
   * - unit 1 load nodes X1, X2
     - 24.9 fF, 23.8 fF
     - extracted
   * - inputs INP, INN, FBP, FBN
     - 59, 67, 67, 65 fF
     - extracted, n-wells included

By a hand estimate, about 0.3 pF of each output's 0.57 pF is met4 over met3 under
the top plates, which the capm plate should shield, so the extracted C1 may read up
to 4% high. We have not corrected for it. The pair sources
on the S2 side carry about 20 fF more than on the S1 side, mostly the switch
drains of the two largest legs.

What is not done
----------------

* The resistors keep the generator's 0.48 um spacing, where both DRC decks would allow
  0.21 um, which would make each network about a third narrower.
* The networks are shorter than the capacitor array, so about 0.007 mm2 under them is
  empty.
* RBM1 and RBM2 are each drawn as two 17.435 um segments in series, which adds one
  resistor head, about 1.5% of their 34.8 kohm. This is in the extracted netlist.
* Antenna rules and density are not run (signoff notes both).

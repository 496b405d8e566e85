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
The ports are labelled on met3 at the left end of their tracks. The two rows are about
equally wide, and the upper one starts 0.9 um to the right of the lower one, where no
stub from one row meets a stub from the other between their tracks; the script checks
this and stops if it happens.

The fdda unit (55.7 um x 56.4 um) is mirror-symmetric, with the side-1 devices on the
left. Units 2 and 3 are placed mirrored, so along x the four units read ABBA and each
device's twin has the same centroid. From the pins upward the unit holds:

* the tail row, with the four tails at the centre and the output branch (MCP, MU) at
  each end, on one n-well with a VDD tap strip along its bottom. MU (W=2 L=2) is half
  as tall as the other devices and shares their top edge, where the gate pads lie.
  The VDD riser stands beyond it, midway between the SBM and DN risers of the load
  row, and the well and the strip reach out to it;
* the pairs, each input device in its own n-well with an n-tap ring on its input net,
  and the load mirror MBM beside them with an n-tap strip on VDD;
* a band of met3 lanes, one a net, which the devices reach through met2 risers. X1
  and X2 run over the lower end of the load row, 1 um from each other and from the DN
  lanes below them;
* the load row of 16 unit fingers of 8 um at L=1 inside a p-tap ring, eight a side in
  the order MLN, MD, MLP, MD, MLN, MLP, MLN, MD from the centre line outward. Each
  finger sits at the outer edge of its 2.85 um column, so that its source column lies
  under its upper segment, and the centroids of MLN, MLP and MD lie 11.4, 11.9 and
  12.4 um from the centre line. A dummy finger with every terminal on VSS closes each
  end, and the nfet cascode MCN sits beyond it;
* the 16 switches, one above each finger, on the ring's top strip;
* the resistor row under a VSS tap rail. Each finger's upper segment (24 um) is a
  straight bar over the finger's source column, whose met2 riser reaches the bar's top
  head. Its lower segment (44 um) is a two-leg snake beside it, with its VSS head
  dropped to the ring's top strip. The bar sets the row's height. A dummy bar closes
  each end, and the mirror's resistor RBM lies beyond it in four legs.

Every size sits in one block at the top of ``fdda.tcl``. RBM takes as many legs as fit
the resistor row, and the rows move with the mirror's and the fingers' widths. The
script records every piece of met2 with its net and stops where two nets come closer
than 0.14 um.

* The cmfb (36.7 um x 20.0 um) places its four detector pfets in own wells in the
  order MC1 MC2 MC4 MC3, mirrored about the centre. MUC, a copy of MU, is one finger
  of 2 um, as tall as the tails beside it, so that their ring tops still form the VDD
  bus.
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
kit's KLayout deck, an LVS match of 374 devices and 25 ports, and SIGNOFF PASS with
the balance row and the planted layout fault (a mirrored unit with its pair B inputs
crossed) caught. The figures below are from that run on the extracted layout, with the
fdda schematic of 8 um load fingers at L=1 and segments of 24 um and 44 um. The
capacitances are read from the capacitance-only netlist it extracts, which every
simulation of int1 uses.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - int1_open area
     - 55,471 um2
     - signoff, GDS outline (budget 60,000)
   * - outline
     - 278.8 um x 199.0 um
     - layout/plot.py
   * - pair A against pair B Gm, worse of codes 0 and 31
     - 0.0003 %
     - extracted, tt (limit 2 %)
   * - wiring capacitance, all nets
     - 3.21 pF
     - extracted
   * - OUTP, OUTN to everything besides the MIM devices
     - 575 fF, 575 fF
     - extracted
   * - pair sources SA1, SA2, SB1, SB2
     - 68, 85, 71, 96 fF
     - extracted
   * - unit 1 load nodes X1, X2
     - 34.0 fF, 34.0 fF
     - extracted
   * - inputs INP, INN, FBP, FBN
     - 61, 70, 72, 69 fF
     - extracted, n-wells included
   * - T4, which also gates the 64 switches of the load fingers
     - 138 fF
     - extracted

With the fault planted, the balance row reads 100 % at every corner. By a hand
estimate, about 0.3 pF of each output's 0.58 pF is met4 over met3 under the top
plates, which the capm plate should shield, so the extracted C1 may read up to 4% high.
We have not corrected for it. The pair sources on the S2 side carry about 20 fF more
than on the S1 side, mostly the switch drains of the two largest legs.

The load nodes carry about a third less wiring capacitance than with 12 um fingers at
L=2 (50.7 fF and 48.4 fF in the sign-off run of that layout). Each X lane still
crosses the unit to reach the other side's MLP gates. Of X1's 34.0 fF, 7.0 fF is to
X2, 6.3 fF to VSS and about 8 fF to the sources of the unit's fingers, and most of the
rest is to DN and the pairs' nets. A Magic extraction of the unit alone with the X2
lane left out puts about half of the X1 to X2 coupling at the four MLP fingers, where
one node's gate lies beside the other's drain. ``signoff extract`` of this layout with
X1 and X2 on adjacent lanes 0.3 um apart, as before, gave 36.2 fF and 34.3 fF. The
shorter fingers and resistor row take 8 um off the unit's height, about 2,200 um2 in
all.

What is not done
----------------

* The resistors of degen1 keep the generator's 0.48 um spacing, where both DRC decks
  would allow 0.21 um, which would make each network about a third narrower.
* The networks are shorter than the capacitor array, so about 0.007 mm2 under them is
  empty.
* Antenna rules and density are not run (signoff notes both).

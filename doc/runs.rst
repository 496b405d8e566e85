Runs outside CI
===============

These runs were made once, each by the command shown with it (``signoff sim`` or ngspice in batch mode),
on the schematic netlists built by ``make``.
Each names the command that made it. None of them is repeated by CI.

Bulk junction at the fast, hot, low-supply crossing
---------------------------------------------------

The bulk-driven pairs are most at risk of forward source-to-well current at the
fast corner, 85 C, the lowest supply and the lowest input common mode (0.3 V).
We ran the gm_cm and bulk benches there:

.. code-block:: sh

   signoff sim signoff/tobera.toml gm_cm --corner ff_hot --at vdd=1.62
   signoff sim signoff/tobera.toml bulk --corner ff_hot --at vdd=1.62

==============================  ========  ========  ====================
Figure (schematic)              Code 0    Code 31   Limit or budget
==============================  ========  ========  ====================
Gm largest over smallest,        1.32      1.26     at most 2.2
0.3 V to VDD-0.3 V
HD3 at 0.3 V peak (dBc)          -64.1     -62.2    budget -74
Enhancement 1/(1-alpha)          3.07      3.04     near 3
Bulk current per pin (nA),             9.6          stretch 50, budget 30
0.3 V common mode, code 15
==============================  ========  ========  ====================

The Gm spread and the bulk current hold there. HD3 misses its budget, as it
does at typical (about -70 dBc), and is listed in ``signoff/pending``.

Pair B compression at the full DAC step
---------------------------------------

The tester applies one target frequency, so a difference between corners in pair
B's Gm at the full DAC step (0.6 V differential) against its small-signal Gm
becomes fo error after trim. We ran ``benches/compression.sp`` from ``benches/``
with ngspice, on the int1 schematic at code 18, once for each corner (the .lib
line, ``supply`` and ``.temp`` edited for ff at 1.98 V and 85 C, and ss at
1.62 V and -40 C):

=========  ===============================
Corner     Compression at the DAC step (%)
=========  ===============================
tt         0.49
ff_hot     0.37
ss_cold    0.74
=========  ===============================

The heavy degeneration keeps pair B nearly linear over the step. The corners
differ by at most 0.4%, or about 0.2% in fo, which the trim rows do not count
yet.

Runs outside CI
===============

These runs were made once, each by the command shown with it (``signoff sim`` or ngspice in batch mode),
on the schematic netlists built by ``make``.
Each names the command that made it. None of them is repeated by CI.

Bulk junction at the fast, hot, low-supply crossing (first cut)
---------------------------------------------------------------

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

The first cut's figures (0.49% at tt, 0.37% at ff_hot, 0.74% at ss_cold) came from
a deck run by ngspice without signoff's start-up file, which reads 0.49% where the
same deck under signoff reads 0.59% at tt, code 18. That deck is gone: the trim
bench now measures the compression at each corner (``compression_pct``) and counts
its difference from the typical value as fo error. On this release's netlists it
read 0.51% at tt, 0.54% at ss_cold and 0.55% at ff_hot.

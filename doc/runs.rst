Runs outside CI
===============

These runs were made once, by hand, on the schematic netlists built by ``make``.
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
Gm largest over smallest,        1.28      1.22     at most 2.2
0.3 V to VDD-0.3 V
HD3 at 0.3 V peak (dBc)          -64.2     -62.2    budget -74
Enhancement 1/(1-alpha)          3.07      3.04     near 3
Bulk current per pin (nA),             9.6          stretch 50, budget 30
0.3 V common mode, code 15
==============================  ========  ========  ====================

The Gm spread and the bulk current hold there. HD3 misses its budget, as it
does at typical (about -70 dBc), and is listed in ``signoff/pending``.

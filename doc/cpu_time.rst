CPU time of the dc bench
========================

The dc bench is the longest transient in CI: the whole modulator in transistors,
with the logic as kit cells, for 608 clocks (48 settling and 256 counted clocks
at +0.3 V, then the same at -0.3 V). We timed one run at the typical corner:

.. code-block:: sh

   time signoff sim signoff/tobera.toml dc --corner tt

It took 9 min 24 s of CPU on one thread (ngspice 45, schematic netlists), which
is 0.93 s of CPU a clock. That is above the 0.5 s a clock assumed when CI was
planned at 30 minutes on 8 cores. The corners run in parallel, so dc costs about
10 minutes of CI today. Once the model_dc bench runs the same transient, each
corner needs two such runs, and the step control of the dc deck (now 1 ns
maximum, gear integration, reltol 1e-3) is the first place to save time.

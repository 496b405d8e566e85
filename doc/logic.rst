Modulator logic
===============

tobera_logic (``rtl/tobera_logic.sv``) retimes the comparator's decision, drives the
bitstream and the switch lines of both DACs, sequences the test mode and holds the trim
code. Every flip-flop is clocked on the falling edge of CLK, half a period after the
comparator samples V2 on the rising edge, and is cleared by RST_N. ``make logic``
synthesises it with Yosys onto sky130_fd_sc_hd (33 cells, 12 of them output buffers) and
writes the SPICE netlist that the modulator's benches include.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - SPICE pin
     - Direction
     - Use
   * - clk, rst_n, test
     - clk, rst_n, test
     - in
     - macro pins CLK, RST_N, TEST
   * - cmp
     - cmp
     - in
     - comparator's SR latch output (Q)
   * - trim_in[4:0]
     - trim_in0 to trim_in4
     - in
     - macro pins TRIM0 to TRIM4
   * - bit
     - bit
     - out
     - macro pin BIT
   * - sel_p, sel_p_n, sel_n, sel_n_n
     - same
     - out
     - DAC selects and their complements (SP, SPB, SN, SNB)
   * - test_gate, test_gate_n
     - same
     - out
     - test-mode gates of both DACs (TS, TSB)
   * - trim[4:0]
     - trim0 to trim4
     - out
     - trim code to the bias cell (TQ0 to TQ4 in ``spice/tobera.spice``)

The macro's own port list is unchanged. The pins TRIM0 to TRIM4 now enter the logic,
and the register's outputs drive the TRIM inputs of tobera_core, which keeps its ports
so that the trim bench can still drive the bias cell directly.

Timing
------

The retiming flip-flop d and the two select flip-flops all take cmp on the falling
edge, so the excess loop delay is T/2 plus one clock-to-Q delay and a buffer. Each
switch line is a flip-flop output, with its complement one inverter later, so no line
can glitch from a decode of signals that move on the same edge. The selects are loaded
with ``cmp`` gated by the test state, never with ``d``, to keep a gate out of the
loop's delay. The three flip-flops see the same cmp level because the SR latch holds
it from well before the falling edge until the next rising edge.

The test pin is asynchronous. It passes through one synchroniser flip-flop before it
reaches the state, and the switch lines are loaded from the state before the edge, so
no switch line ever depends on a flip-flop that can be metastable.

Trim register
-------------

We chose five latches (dlxtn_1) that are transparent while RST_N is low, rather than
flip-flops loaded on a clock edge during reset. A latch needs no clock, so the tester
can set the code with CLK stopped, and it adds no load and no enable logic on CLK. The
latch closes on the rising edge of RST_N, so TRIM0 to TRIM4 must be held until RST_N
is high. After that the pins are ignored until the next reset. The latches are not
timed by the flow, since their gate is not a clock.

Test sequence
-------------

The state (t1, t2) moves in Gray order. t1 is held until t2 has followed it, so every
request completes the whole sequence, even a test pulse that is seen at a single edge.

.. list-table::
   :header-rows: 1

   * - State t1 t2
     - Name
     - DAC selects
     - Test gates
     - Length
   * - 00
     - converting
     - follow cmp
     - open
     - while test is low
   * - 10
     - entering
     - open
     - open
     - one clock
   * - 11
     - test
     - open
     - closed
     - while test is high
   * - 01
     - leaving
     - open
     - open
     - one clock

The switch lines follow the state one clock later. When test is first seen high at
falling edge k, the selects open at edge k+2 and the test gates close at edge k+3. On
exit the gates open two edges after test is seen low and the selects close one edge
after that. Every switch therefore stays open for one full clock between the two modes.

Reset
-----

RST_N clears every flip-flop at once, with no clock. While it is low, BIT, both
selects and the test gates are low (every DAC switch open), their complements are
high, and trim follows TRIM0 to TRIM4. Conversion resumes at the first falling edge
after release.

Verification
------------

* ``benches/logic_gates.sp`` runs the kit-cell netlist in ngspice at tt, 1.8 V and
  27 C with 30 fF on each switch line. It gave no retiming, decode, reset or trim
  errors, no overlap between a select and the test gates, 52 ps of skew between a line
  and its complement, 0.73 mV of glitch on a resting line, and 156.3 ns with every
  switch open at each mode change. The deck runs at gmin 1e-15 because at the default
  the transient of this netlist stopped on a clock edge with a timestep too small.
* The logic bench (``benches/logic.py``, figure logic.failures) compiles
  ``benches/logic/logic_bench.sv`` around tobera_model with Verilator. With the
  model's ideal loop it checks the ones density at +0.3, -0.15 and +0.15 V against the
  ideal within 0.01 over 1024 clocks, that BIT and every switch line move only half a
  period after a sampling edge, that the selects follow BIT, that no select is on with
  the test gates and that one full clock separates them at each mode change, that a
  test pulse shorter than a period completes the sequence, that trim loads in reset
  and holds after it, and that a reset during conversion or in test mode opens every
  switch at once and conversion resumes. It prints one line a failed check.
* The reset test (``benches/logic/reset_test.sv``, figure logic.reset_unknowns) drives
  known but arbitrary inputs from a fixed seed, asserts RST_N after power-up and again
  mid-run, and counts output bits that are x or z at 50 points in and after reset. It
  runs in Icarus on the RTL and on the Yosys gate netlist with the kit's functional
  cell models. Both counts were 0. Before the first reset 9 of the 12 output bits are
  unknown, which shows that the probe sees them.
* In the modulator at tt (int1 extracted, the other blocks on the schematic), the
  startup bench settled in 1.19 us and the dc bench converted with a density error of
  0 at code 18, with this logic's reset values and trim register in place.
* The planted fault ``tests/faults/retime_on_sampling_edge.patch`` clocks d on the
  rising edge. The logic bench then fails its decode and edge-timing checks.

Flow
----

``benches/flow.py`` runs the stock OpenROAD flow for sky130hd with ``flow/config.mk``
and ``flow/constraint.sdc`` in its own run folder, with the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty views as its two corners, a 0.1 ns hold margin,
a 6.4 MHz clock and a 5% derate. The core is set to 80 um x 80 um because the kit's
power grid needs a core wider than its met5 strap pitch. OpenSTA then times the routed
netlist with its extracted parasitics at one corner at a time.

The run of ``signoff sim`` on the flow bench gave 0 routing DRC violations, 0 antenna
nets and 0 unrouted nets, and a worst slack of 0.768 ns at the slow corner and
0.250 ns at the fast corner (routed layout, extracted parasitics). Both are hold
slacks from t1 to t2 of the test state. Setup slack is 38.4 ns and 38.9 ns, set by the
input delay of cmp. The cells take 672 um2 in a 100 um x 100 um die.

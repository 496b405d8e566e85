// Retiming, trim register and switch sequencing of the Tobera-sigma modulator.
module tobera_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       cmp,
  input  logic [4:0] trim_in,    // pins TRIM0 to TRIM4, TRIM4 is the MSB
  // The pin keeps the macro's name BIT, which is a SystemVerilog keyword, so it is escaped.
  output logic       \bit ,
  output logic       sel_p,
  output logic       sel_p_n,
  output logic       sel_n,
  output logic       sel_n_n,
  output logic       test_gate,
  output logic       test_gate_n,
  output logic [4:0] trim        // to the bias cell
);

  logic d;          // retimed decision
  logic test_sync;  // test pin, first synchroniser stage
  logic t1;         // test state, first bit
  logic t2;         // test state, second bit

  // TRIM REGISTER
  // A latch open while rst_n is low captures the code without a clock, and closes on the
  // release of reset, so trim_in must be held until rst_n has risen.
  always_latch
    if (!rst_n) trim = trim_in;

  // RETIMING
  // The decision and both DAC selects are sampled from cmp on the falling edge, half a
  // period after the comparator's rising sampling edge, so the selects never wait on a decode.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) d <= 1'b0;
    else        d <= cmp;

  // TEST STATE
  // t1 holds until t2 has followed it, which keeps the state in Gray order (00, 10, 11, 01)
  // even when test_sync is high for one period only.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      test_sync <= 1'b0;
      t1        <= 1'b0;
      t2        <= 1'b0;
    end else begin
      test_sync <= test;
      t1        <= t2 ? test_sync & t1 : test_sync | t1;
      t2        <= t1;
    end

  // SWITCH REGISTERS
  // Each switch line is a flip-flop loaded from the state before the edge, so the lines
  // follow the state one clock later and never glitch. Only state 00 converts and only
  // state 11 closes the test gates, so one clock with every switch open lies between them.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sel_p     <= 1'b0;
      sel_n     <= 1'b0;
      test_gate <= 1'b0;
    end else begin
      sel_p     <= cmp & ~t1 & ~t2;
      sel_n     <= ~cmp & ~t1 & ~t2;
      test_gate <= t1 & t2;
    end

  // OUTPUTS
  assign \bit        = d;
  assign sel_p_n     = ~sel_p;
  assign sel_n_n     = ~sel_n;
  assign test_gate_n = ~test_gate;

endmodule

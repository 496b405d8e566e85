// Retiming, bitstream and switch decode of the Tobera-sigma modulator.
module tobera_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic cmp,
  // The pin keeps the macro's name BIT, which is a SystemVerilog keyword, so it is escaped.
  output logic \bit ,
  output logic sel_p,
  output logic sel_p_n,
  output logic sel_n,
  output logic sel_n_n,
  output logic test_gate,
  output logic test_gate_n
);

  logic d;  // retimed decision
  logic t1; // test synchroniser, first stage
  logic t2; // test synchroniser, second stage
  logic conversion;

  // RETIMING
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) d <= 1'b0;
    else        d <= cmp;

  // TEST SYNCHRONISER
  // The test state moves on the rising edge, half a period away from d, so no decode
  // output sees two inputs change at once. t1 holds until t2 has followed it, which keeps
  // the state in Gray order (00, 10, 11, 01) even for a test pulse of one period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t1 <= 1'b0;
      t2 <= 1'b0;
    end else begin
      t1 <= t2 ? test & t1 : test | t1;
      t2 <= t1;
    end

  // DECODE
  assign conversion  = ~t1 & ~t2;
  assign \bit        = d;
  assign sel_p       = d & conversion;
  assign sel_n       = ~d & conversion;
  assign test_gate   = t1 & t2;
  assign sel_p_n     = ~sel_p;
  assign sel_n_n     = ~sel_n;
  assign test_gate_n = ~test_gate;

endmodule

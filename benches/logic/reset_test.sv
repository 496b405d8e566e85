// Reset test of tobera_logic: every output known once reset is asserted.
`timescale 1ns/1ps
module reset_test;

  localparam real PERIOD = 156.25;
  localparam int SEED_RESET_TEST = 20_261_224;  // fixed, so every run drives the same inputs

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] trim_in = 5'b00000;
  logic out_bit, sel_p, sel_p_n, sel_n, sel_n_n, test_gate, test_gate_n;
  logic [4:0] trim;

  int seed = SEED_RESET_TEST;
  int unknowns = 0;
  int unknowns_at_power_up = 0;
  int samples = 0;

  tobera_logic dut (
    .clk, .rst_n, .test, .cmp, .trim_in,
    .\bit (out_bit), .sel_p, .sel_p_n, .sel_n, .sel_n_n, .test_gate, .test_gate_n, .trim
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic int count_unknown();
    logic [11:0] outputs;
    int count;
    outputs = {out_bit, sel_p, sel_p_n, sel_n, sel_n_n, test_gate, test_gate_n, trim};
    count = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(string where);
    int count;
    count = count_unknown();
    samples++;
    if (count > 0) begin
      unknowns += count;
      $display("unknown: %0d output bits at %0t ns, %s", count, $time, where);
    end
  endtask

  // Arbitrary but known levels on cmp and test, moved a third of a period apart
  task automatic wander(int clocks);
    repeat (3 * clocks) begin
      #(PERIOD / 3);
      cmp = $random(seed);
      test = $random(seed);
    end
  endtask

  initial begin
    #1;
    wander(4);
    unknowns_at_power_up = count_unknown();

    // RESET AFTER POWER-UP
    #(PERIOD / 7);
    rst_n = 1'b0;
    trim_in = $random(seed);
    #5 check("reset asserted after power-up");
    repeat (6) begin
      wander(1);
      check("reset held");
    end
    #(PERIOD / 5);
    rst_n = 1'b1;
    #5 check("reset released");
    repeat (8) begin
      wander(1);
      check("after release, trim_in held");
    end

    // RESET MID-RUN
    repeat (20) begin
      wander(1);
      trim_in = $random(seed);
      check("running");
    end
    #(PERIOD / 11);
    rst_n = 1'b0;
    #5 check("reset asserted mid-run");
    repeat (4) begin
      wander(1);
      check("reset held mid-run");
    end
    rst_n = 1'b1;
    #5 check("reset released mid-run");
    repeat (8) begin
      wander(1);
      check("after release mid-run, trim_in held");
    end

    $display("power_up_unknowns = %0d", unknowns_at_power_up);
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $display("reset test done");
    $finish;
  end

endmodule

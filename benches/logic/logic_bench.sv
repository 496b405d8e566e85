// Self-checking bench of the modulator's logic around the real-number model.
`timescale 1ns/1ps
module logic_bench;

  localparam real PERIOD = 156.25;
  localparam real FULL_SCALE = 0.6;       // VREFP - VREFN of the model's ideal loop
  localparam real DENSITY_TOLERANCE = 0.01;
  localparam real COMMON_MODE = 0.9;
  localparam int SETTLE = 64;
  localparam int COUNTED = 1024;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic [4:0] trim_in = 5'd22;
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  logic bit_out;
  logic [4:0] trim;
  real v1, v2;

  int fail_count[string];                 // failed events of each check
  string first_failure[string];
  realtime last_rise = 0.0;
  realtime select_off_at = -1.0e9;        // last fall of a DAC select
  realtime gate_off_at = -1.0e9;          // last fall of the test gates
  int gate_rises = 0;
  int select_rises = 0;
  logic select_was, gate_was, bit_was;

  tobera_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(string check, string detail);
    if (!fail_count.exists(check)) begin
      fail_count[check] = 0;
      first_failure[check] = $sformatf("%s at %0.3f ns", detail, $realtime);
    end
    fail_count[check]++;
  endtask

  // One line a failed check, with its first event and the number of events
  task automatic report();
    string check;
    if (fail_count.first(check))
      do $display("failed: %s: %s (%0d times)", check, first_failure[check], fail_count[check]);
      while (fail_count.next(check));
    $display("failures = %0d", fail_count.num());
  endtask

  task automatic set_input(real differential);
    vinp = COMMON_MODE + differential / 2;
    vinn = COMMON_MODE - differential / 2;
  endtask

  // Reset values: bitstream low, every switch open, complements high
  task automatic check_reset_values(string check);
    if (bit_out !== 1'b0 || dut.sel_p !== 1'b0 || dut.sel_n !== 1'b0 || dut.test_gate !== 1'b0
        || dut.sel_p_n !== 1'b1 || dut.sel_n_n !== 1'b1 || dut.test_gate_n !== 1'b1)
      fail(check, $sformatf("bit %b, sel_p %b, sel_n %b, test_gate %b, complements %b%b%b",
                            bit_out, dut.sel_p, dut.sel_n, dut.test_gate,
                            dut.sel_p_n, dut.sel_n_n, dut.test_gate_n));
  endtask

  // Ones density of bit_out over COUNTED sampling edges after SETTLE
  task automatic check_density(string check, real differential);
    int ones;
    real density, ideal;
    ideal = 0.5 + differential / (2.0 * FULL_SCALE);
    repeat (SETTLE) @(posedge clk);
    ones = 0;
    repeat (COUNTED) begin
      @(posedge clk);
      ones += int'(bit_out);
    end
    density = real'(ones) / COUNTED;
    $display("%s: density %0.4f against %0.4f", check, density, ideal);
    if (density - ideal > DENSITY_TOLERANCE || ideal - density > DENSITY_TOLERANCE)
      fail(check, $sformatf("density %0.4f, ideal %0.4f", density, ideal));
  endtask

  task automatic wait_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // EDGE TIMING
  // Every move of the bitstream or a switch line, outside reset, lies on a falling edge
  // half a period after the comparator's sampling edge.
  initial forever begin
    @(posedge clk);
    last_rise = $realtime;
  end

  initial begin
    select_was = 1'b0;
    gate_was = 1'b0;
    bit_was = 1'b0;
    forever begin
      @(bit_out, dut.sel_p, dut.sel_n, dut.test_gate, dut.sel_p_n, dut.sel_n_n, dut.test_gate_n);
      if (rst_n && (clk !== 1'b0 || $realtime - last_rise > PERIOD / 2 + 0.001
                    || $realtime - last_rise < PERIOD / 2 - 0.001))
        fail("edge_timing", $sformatf("a line moved %0.3f ns after the sampling edge, clk %b",
                                      $realtime - last_rise, clk));

      // BREAK BEFORE MAKE
      if (dut.sel_p === 1'b1 && dut.sel_n === 1'b1)
        fail("overlap", "both DAC selects on");
      if ((dut.sel_p === 1'b1 || dut.sel_n === 1'b1) && dut.test_gate === 1'b1)
        fail("overlap", "a DAC select and the test gates on together");
      if (select_was && !(dut.sel_p || dut.sel_n)) select_off_at = $realtime;
      if (gate_was && !dut.test_gate) gate_off_at = $realtime;
      if (!gate_was && dut.test_gate) begin
        gate_rises++;
        if ($realtime - select_off_at < PERIOD - 0.001)
          fail("break_before_make", $sformatf("test gates on %0.3f ns after the selects opened",
                                              $realtime - select_off_at));
      end
      if (!select_was && (dut.sel_p || dut.sel_n)) begin
        select_rises++;
        if ($realtime - gate_off_at < PERIOD - 0.001)
          fail("break_before_make", $sformatf("a select on %0.3f ns after the test gates opened",
                                              $realtime - gate_off_at));
      end
      select_was = dut.sel_p || dut.sel_n;
      gate_was = dut.test_gate;
    end
  end

  // COMPLEMENTS AND DECODE
  // Sampled at each rising edge: complements, and in conversion the selects follow the bit.
  initial forever begin
    @(posedge clk);
    #1;
    if (dut.sel_p_n !== ~dut.sel_p || dut.sel_n_n !== ~dut.sel_n || dut.test_gate_n !== ~dut.test_gate)
      fail("complements", "a complement line equals its line");
    if (rst_n && (dut.sel_p || dut.sel_n) && (dut.sel_p !== bit_out || dut.sel_n !== ~bit_out))
      fail("decode", $sformatf("sel_p %b, sel_n %b with bit %b", dut.sel_p, dut.sel_n, bit_out));
  end

  // TRIM HOLD
  // Once reset is released, trim moves for nothing.
  initial forever begin
    @(trim);
    if (rst_n === 1'b1)
      fail("trim_hold", $sformatf("trim moved to %0d with rst_n high", trim));
  end

  // SEQUENCE
  initial begin
    int rises_before;

    // TRIM REGISTER
    set_input(0.3);
    wait_clocks(2);
    #1 if (trim !== 5'd22) fail("trim_load", $sformatf("trim %0d in reset, trim_in 22", trim));
    check_reset_values("reset_values");
    #40 trim_in = 5'd9;
    #1 if (trim !== 5'd9) fail("trim_load", $sformatf("trim %0d after trim_in moved to 9 in reset", trim));
    wait_clocks(2);
    #40 rst_n = 1'b1;
    wait_clocks(2);
    #20 trim_in = 5'd22;
    wait_clocks(4);
    if (trim !== 5'd9) fail("trim_hold", $sformatf("trim %0d, loaded 9, trim_in 22", trim));

    // CONVERSION
    check_density("conversion_plus", 0.3);
    set_input(-0.15);
    check_density("conversion_minus", -0.15);

    // TEST MODE, LONG REQUEST
    rises_before = gate_rises;
    #30 test = 1'b1;
    wait_clocks(12);
    if (gate_rises != rises_before + 1 || dut.test_gate !== 1'b1)
      fail("test_entry", $sformatf("test gates rose %0d times, now %b", gate_rises - rises_before, dut.test_gate));
    #30 test = 1'b0;
    rises_before = select_rises;
    wait_clocks(8);
    if (dut.test_gate !== 1'b0 || select_rises == rises_before)
      fail("test_exit", $sformatf("test gates %b, selects rose %0d times", dut.test_gate, select_rises - rises_before));

    // TEST MODE, PULSE SHORTER THAN A PERIOD ACROSS A FALLING EDGE
    rises_before = gate_rises;
    @(posedge clk);
    #60 test = 1'b1;
    #40 test = 1'b0;
    wait_clocks(10);
    if (gate_rises != rises_before + 1 || dut.test_gate !== 1'b0 || !(dut.sel_p || dut.sel_n))
      fail("test_pulse", $sformatf("test gates rose %0d times, gates %b, selects %b%b",
                                   gate_rises - rises_before, dut.test_gate, dut.sel_p, dut.sel_n));

    // RESET MID-CONVERSION
    check_density("conversion_after_test", -0.15);
    set_input(0.15);
    wait_clocks(20);
    @(posedge clk);
    #30 rst_n = 1'b0;
    #0.001 check_reset_values("reset_mid_conversion");
    trim_in = 5'd17;
    #1 if (trim !== 5'd17) fail("trim_load", $sformatf("trim %0d after trim_in moved to 17 in reset", trim));
    wait_clocks(3);
    check_reset_values("reset_mid_conversion");
    #50 rst_n = 1'b1;
    #5 trim_in = 5'd14;
    rises_before = select_rises;
    wait_clocks(4);
    if (select_rises == rises_before)
      fail("resume", "no DAC select closed after reset was released");
    check_density("conversion_after_reset", 0.15);
    if (trim !== 5'd17) fail("trim_hold", $sformatf("trim %0d, loaded 17", trim));

    // RESET IN TEST MODE
    #30 test = 1'b1;
    wait_clocks(6);
    if (dut.test_gate !== 1'b1) fail("test_entry", "test gates open six clocks after test");
    #20 rst_n = 1'b0;
    #0.001 check_reset_values("reset_in_test_mode");
    test = 1'b0;
    wait_clocks(3);
    #50 rst_n = 1'b1;
    check_density("conversion_after_test_reset", 0.15);

    report();
    $display("logic bench done");
    $finish;
  end

  // A bench that stops early must not pass.
  initial begin
    #(40_000 * PERIOD);
    fail("timeout", "the sequence did not finish");
    report();
    $finish;
  end

endmodule

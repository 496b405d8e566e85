// Modulator testbench that drives tobera_model and writes a record a clock.
module tobera_bench;

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic [4:0] trim_in;
  real vinp, vinn;
  logic bit_out;
  logic [4:0] trim;
  real v1, v2;

  real period_ns, dc_v, amplitude_v, frequency_hz, common_mode_v;
  int  substeps, settle, clocks, code;
  string record;
  int  file;

  tobera_model dut (.*);

  // STIMULUS PLUSARGS
  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 156.25;
    if (!$value$plusargs("substeps=%d", substeps)) substeps = 64;
    if (!$value$plusargs("dc=%f", dc_v)) dc_v = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude_v)) amplitude_v = 0.0;
    if (!$value$plusargs("frequency=%f", frequency_hz)) frequency_hz = 0.0;
    if (!$value$plusargs("cm=%f", common_mode_v)) common_mode_v = 0.9;
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 1024;
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "tobera_bench: no +record=PATH");
    if (clocks < 1 || settle < 0 || code < 0 || code > 31)
      $fatal(1, "tobera_bench: clocks %0d, settle %0d or code %0d out of range", clocks, settle, code);
    trim_in = code[4:0];
    vinp = common_mode_v + dc_v / 2;
    vinn = common_mode_v - dc_v / 2;
  end

  // CLOCK
  // Rising edges at whole periods from the first, falling edges half a period later
  initial begin
    #(period_ns);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // RESET
  // Released a quarter period after the second rising edge
  initial begin
    #(2.25 * period_ns);
    rst_n = 1'b1;
  end

  // INPUT
  // The sine's phase counts from the first free sampling edge, as in tobera/loop.py.
  // Each update lands just after a sub-step tick's midpoint so no update races an edge.
  initial begin
    real time_s;
    #(0.001);
    forever begin
      #(period_ns / substeps);
      time_s = ($realtime - dut.loop.start_time) * 1e-9;
      if (dut.loop.held) time_s = 0.0;
      vinp = common_mode_v + (dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * time_s)) / 2;
      vinn = common_mode_v - (dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * time_s)) / 2;
    end
  end

  // RECORD
  // One line a counted clock: the decision of a sampling edge as BIT shows it after the
  // retiming edge, then V1 and V2 at that sampling edge and their largest magnitudes in
  // the clock before it.
  initial begin
    int edges;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "tobera_bench: cannot write %s", record);
    $fdisplay(file, "# tobera_model record: bit v1 v2 v1_peak v2_peak");
    wait (!dut.loop.held);
    write_parameters();
    edges = 0;
    while (edges < settle + clocks) begin
      @(negedge clk);
      #(0.001);
      if (edges >= settle)
        $fdisplay(file, "%0d %.9e %.9e %.9e %.9e", bit_out, dut.loop.v1_sampled, dut.loop.v2_sampled,
                  dut.loop.v1_peak_sampled, dut.loop.v2_peak_sampled);
      edges++;
    end
    $fdisplay(file, "end %0d", clocks);
    $fclose(file);
    $finish;
  end

  task automatic write_parameters();
    $fdisplay(file, "parameter period_ns %.17g", dut.loop.period_ns);
    $fdisplay(file, "parameter substeps %0d", dut.loop.substeps);
    $fdisplay(file, "parameter vref %.17g", dut.loop.vref);
    $fdisplay(file, "parameter dac_delay_ns %.17g", dut.loop.dac_delay_ns);
    for (int curve = 0; curve < dut.loop.CURVES; curve++) begin
      automatic string name = dut.loop.curve_name(curve);
      $fdisplay(file, "parameter %s_knots %0d", name, dut.loop.knots[curve]);
      for (int k = 0; k < dut.loop.knots[curve]; k++) begin
        $fdisplay(file, "parameter %s_v_%0d %.17g", name, k, dut.loop.knot_v[curve][k]);
        $fdisplay(file, "parameter %s_i_%0d %.17g", name, k, dut.loop.knot_i[curve][k]);
        $fdisplay(file, "parameter %s_d2_%0d %.17g", name, k, dut.loop.knot_d2[curve][k]);
      end
    end
    $fdisplay(file, "parameter c1_f %.17g", dut.loop.c1_f);
    $fdisplay(file, "parameter c2_f %.17g", dut.loop.c2_f);
    $fdisplay(file, "parameter gout1_s %.17g", dut.loop.gout1_s);
    $fdisplay(file, "parameter gout2_s %.17g", dut.loop.gout2_s);
    $fdisplay(file, "parameter xpole1_hz %.17g", dut.loop.xpole1_hz);
    $fdisplay(file, "parameter xpole2_hz %.17g", dut.loop.xpole2_hz);
    $fdisplay(file, "parameter xzero1_hz %.17g", dut.loop.xzero1_hz);
    $fdisplay(file, "parameter xzero2_hz %.17g", dut.loop.xzero2_hz);
    $fdisplay(file, "parameter cmp_delay_ns %.17g", dut.loop.cmp_delay_ns);
    $fdisplay(file, "parameter cmp_offset_v %.17g", dut.loop.cmp_offset_v);
    $fdisplay(file, "parameter cmp_hysteresis_v %.17g", dut.loop.cmp_hysteresis_v);
    $fdisplay(file, "parameter noise_white_v2hz %.17g", dut.loop.noise_white_v2hz);
    $fdisplay(file, "parameter noise_flicker_v2 %.17g", dut.loop.noise_flicker_v2);
    $fdisplay(file, "parameter noise_seed %0d", dut.loop.noise_seed);
    $fdisplay(file, "parameter v1_start %.17g", dut.loop.v1_start);
    $fdisplay(file, "parameter v2_start %.17g", dut.loop.v2_start);
    $fdisplay(file, "parameter dac_start %0d", dut.loop.dac_start);
    $fdisplay(file, "parameter hold_clocks %0d", dut.loop.hold_clocks);
    $fdisplay(file, "parameter trim %0d", trim);
  endtask

endmodule

// Real-number model of the Tobera-sigma modulator around its own retiming logic.
module tobera_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic [4:0] trim_in,
  input  real        vinp,
  input  real        vinn,
  output logic       bit_out,
  output logic [4:0] trim,
  output real        v1,
  output real        v2
);

  logic cmp;
  logic sel_p, sel_p_n, sel_n, sel_n_n, test_gate, test_gate_n;

  tobera_loop loop (
    .clk, .rst_n, .vinp, .vinn, .sel_p, .sel_n, .test_gate,
    .cmp, .v1, .v2
  );

  tobera_logic logic_block (
    .clk, .rst_n, .test, .cmp, .trim_in,
    .\bit (bit_out), .sel_p, .sel_p_n, .sel_n, .sel_n_n, .test_gate, .test_gate_n, .trim
  );

endmodule


// Loop filter, feedback DAC and comparator of the modulator, in real numbers.
module tobera_loop (
  input  logic clk,
  input  logic rst_n,
  input  real  vinp,
  input  real  vinn,
  input  logic sel_p,
  input  logic sel_n,
  input  logic test_gate,
  output logic cmp,
  output real  v1,
  output real  v2
);

  localparam int MAX_KNOTS = 241;   // knots a curve, at most
  localparam int CURVES = 4;
  localparam int INT1_PLUS = 0;     // int1 current (A) against pair A input, pair B at +vref
  localparam int INT1_MINUS = 1;    // same, pair B at -vref
  localparam int INT2_PLUS = 2;     // int2 current against V1
  localparam int INT2_MINUS = 3;
  localparam int SECTIONS = 16;     // flicker sections, 10 Hz to 1 MHz
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  real period_ns;                   // clock period
  int  substeps;                    // integration steps a clock
  real vref;                        // VREFP - VREFN, the DAC's differential level
  real dac_delay_ns;                // select edge to DAC level
  int  knots[CURVES];               // knots each curve has
  real knot_v[CURVES][MAX_KNOTS];   // input at each knot (V), increasing
  real knot_i[CURVES][MAX_KNOTS];   // current at each knot (A)
  real knot_d2[CURVES][MAX_KNOTS];  // curvature d2i/dv2 at each knot (A/V^2)
  real slope_first[CURVES];         // di/dv beyond the first knot
  real slope_last[CURVES];          // and beyond the last
  real c1_f, c2_f;                  // capacitance on each output
  real gout1_s, gout2_s;            // differential output conductance
  real xpole1_hz, xpole2_hz;        // nodes X, a lag in Gm, 0 for none
  real xzero1_hz, xzero2_hz;        // a lead in Gm, 0 for none
  real rz1_ohm, rz2_ohm;            // series resistor of each zero, 1 / (2 pi fz C)
  real cmp_delay_ns;                // sampling edge to cmp
  real cmp_offset_v;                // threshold on V2
  real cmp_hysteresis_v;            // threshold shift against the last decision, full width
  real noise_white_v2hz;            // input-referred, one-sided
  real noise_flicker_v2;            // K of K/f, V^2
  longint unsigned noise_seed;
  real v1_start, v2_start;
  int  dac_start;                   // +1 or -1
  int  hold_clocks;                 // sampling edges after reset with the states held
  logic start_given;                // a start state was asked for, so its DAC state is checked

  // STATE
  real u1_state, u2_state;          // across C1 and C2, so V1 and V2 less the zeros' drops
  real x1_state, x2_state;          // pair currents behind the X poles
  real drive;                       // pair B differential input set by the DAC
  logic test_drive;                 // pair B on V2
  real noise_v;                     // held for one clock
  real flicker[SECTIONS];
  real flicker_gain[SECTIONS];
  real flicker_feedback[SECTIONS];
  real white_sigma;
  longint unsigned random_state;
  realtime last_time;
  logic held;
  int  edges_after_reset;
  logic decision;
  realtime start_time;              // the first free sampling edge

  // Sampled at each rising edge for the record
  real v1_sampled, v2_sampled;
  real v1_peak, v2_peak;            // largest magnitude since the last sampling edge
  real v1_peak_sampled, v2_peak_sampled;

  // PARAMETERS FROM PLUSARGS
  // The defaults are the ideal loop of k1 = 0.1, k2 = 0.3 and Gm1b T/C1 = 0.22 with
  // C1 = 15 pF and C2 = 2 pF, the design point of tobera/loop.py.
  function automatic real real_arg(string name, real default_value);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return default_value;
  endfunction

  function automatic int int_arg(string name, int default_value);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return default_value;
  endfunction

  function automatic real given_arg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tobera_loop: no +%s", name);
    return value;
  endfunction

  function automatic logic finite(real value);
    return value - value == 0.0;
  endfunction

  function automatic string curve_name(int curve);
    case (curve)
      INT1_PLUS: return "int1_plus";
      INT1_MINUS: return "int1_minus";
      INT2_PLUS: return "int2_plus";
      default: return "int2_minus";
    endcase
  endfunction

  // A curve from the plusargs NAME_knots and, for each knot k, NAME_v_k, NAME_i_k and
  // NAME_d2_k. Without NAME_knots it is the line offset + slope v, two knots at +/-vref.
  task automatic read_curve(int curve, real offset, real slope);
    string name;
    real h;
    int count;
    name = curve_name(curve);
    if (!$test$plusargs({name, "_knots="})) begin
      knots[curve] = 2;
      for (int k = 0; k < 2; k++) begin
        knot_v[curve][k] = k == 0 ? -vref : vref;
        knot_i[curve][k] = offset + slope * knot_v[curve][k];
        knot_d2[curve][k] = 0.0;
      end
    end else begin
      count = int_arg({name, "_knots"}, 0);
      if (count < 2 || count > MAX_KNOTS)
        $fatal(1, "tobera_loop: %s has %0d knots, 2 to %0d allowed", name, count, MAX_KNOTS);
      knots[curve] = count;
      for (int k = 0; k < count; k++) begin
        knot_v[curve][k] = given_arg($sformatf("%s_v_%0d", name, k));
        knot_i[curve][k] = given_arg($sformatf("%s_i_%0d", name, k));
        knot_d2[curve][k] = given_arg($sformatf("%s_d2_%0d", name, k));
      end
    end
    for (int k = 0; k < knots[curve]; k++) begin
      if (!(finite(knot_v[curve][k]) && finite(knot_i[curve][k]) && finite(knot_d2[curve][k])))
        $fatal(1, "tobera_loop: %s knot %0d is not finite", name, k);
      if (k > 0 && !(knot_v[curve][k] > knot_v[curve][k - 1]))
        $fatal(1, "tobera_loop: %s knots are not increasing at knot %0d", name, k);
    end

    // The end segments' tangents at the end knots
    count = knots[curve];
    h = knot_v[curve][1] - knot_v[curve][0];
    slope_first[curve] = (knot_i[curve][1] - knot_i[curve][0]) / h
                         - h * (2.0 * knot_d2[curve][0] + knot_d2[curve][1]) / 6.0;
    h = knot_v[curve][count - 1] - knot_v[curve][count - 2];
    slope_last[curve] = (knot_i[curve][count - 1] - knot_i[curve][count - 2]) / h
                        + h * (knot_d2[curve][count - 2] + 2.0 * knot_d2[curve][count - 1]) / 6.0;
  endtask

  task automatic read_parameters();
    real gm1, gm2a, gm2b;
    period_ns = real_arg("period_ns", 156.25);
    substeps = int_arg("substeps", 64);
    vref = real_arg("vref", 0.6);
    dac_delay_ns = real_arg("dac_delay_ns", 1.0);
    c1_f = real_arg("c1_f", 15e-12);
    c2_f = real_arg("c2_f", 2e-12);
    gm1 = 0.22 * c1_f / (period_ns * 1e-9);
    gm2a = 0.1 * c2_f / (0.22 * period_ns * 1e-9);
    gm2b = 0.3 * c2_f / (period_ns * 1e-9);
    read_curve(INT1_PLUS, -gm1 * vref, gm1);
    read_curve(INT1_MINUS, gm1 * vref, gm1);
    read_curve(INT2_PLUS, -gm2b * vref, gm2a);
    read_curve(INT2_MINUS, gm2b * vref, gm2a);
    gout1_s = real_arg("gout1_s", 0.0);
    gout2_s = real_arg("gout2_s", 0.0);
    xpole1_hz = real_arg("xpole1_hz", 0.0);
    xpole2_hz = real_arg("xpole2_hz", 0.0);
    xzero1_hz = real_arg("xzero1_hz", 0.0);
    xzero2_hz = real_arg("xzero2_hz", 0.0);
    cmp_delay_ns = real_arg("cmp_delay_ns", 0.0);
    cmp_offset_v = real_arg("cmp_offset_v", 0.0);
    cmp_hysteresis_v = real_arg("cmp_hysteresis_v", 0.0);
    noise_white_v2hz = real_arg("noise_white_v2hz", 0.0);
    noise_flicker_v2 = real_arg("noise_flicker_v2", 0.0);
    noise_seed = longint'(int_arg("noise_seed", 1));
    v1_start = real_arg("v1_start", 0.0);
    v2_start = real_arg("v2_start", 0.0);
    dac_start = int_arg("dac_start", -1);
    hold_clocks = int_arg("hold_clocks", 3);
    start_given = $test$plusargs("dac_start=");

    if (substeps < 8 || period_ns <= 0 || vref <= 0 || c1_f <= 0 || c2_f <= 0)
      $fatal(1, "tobera_loop: substeps %0d, period %g ns, vref %g V, C1 %g F, C2 %g F out of range",
             substeps, period_ns, vref, c1_f, c2_f);
    if (dac_start != 1 && dac_start != -1)
      $fatal(1, "tobera_loop: dac_start %0d is neither +1 nor -1", dac_start);
    if (dac_delay_ns < 0 || cmp_delay_ns < 0 || noise_white_v2hz < 0 || noise_flicker_v2 < 0 || hold_clocks < 1)
      $fatal(1, "tobera_loop: a delay, noise level or hold count is negative");
    if (!(xpole1_hz >= 0 && xpole2_hz >= 0 && xzero1_hz >= 0 && xzero2_hz >= 0))
      $fatal(1, "tobera_loop: X poles %g and %g Hz, zeros %g and %g Hz, not positive or 0 for none",
             xpole1_hz, xpole2_hz, xzero1_hz, xzero2_hz);
    rz1_ohm = xzero1_hz > 0 ? 1.0 / (2.0 * PI * xzero1_hz * c1_f) : 0.0;
    rz2_ohm = xzero2_hz > 0 ? 1.0 / (2.0 * PI * xzero2_hz * c2_f) : 0.0;
  endtask

  // NOISE SEQUENCE
  // xorshift64* and Box-Muller, so a seed gives the same sequence on every host.
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // Each flicker section is a first-order low-pass of white noise. Spaced by r = 10^(1/3),
  // sections of low-frequency density 2 K ln(r) / (pi f) sum to K/f between their ends.
  // The sequence is updated once a clock and held, so its density in band equals the
  // target and nothing above the clock rate is made.
  task automatic setup_noise();
    real period, ratio, corner, feedback, low_density;
    period = period_ns * 1e-9;
    ratio = 10.0 ** (1.0 / 3.0);
    random_state = noise_seed * 64'h9E3779B97F4A7C15 + 64'h632BE59BD9B4E019;
    if (random_state == 0) random_state = 1;
    white_sigma = $sqrt(noise_white_v2hz / (2.0 * period));
    for (int j = 0; j < SECTIONS; j++) begin
      corner = 10.0 * ratio ** j;
      feedback = $exp(-2.0 * PI * corner * period);
      low_density = 2.0 * noise_flicker_v2 * $ln(ratio) / (PI * corner);
      flicker_feedback[j] = feedback;
      flicker_gain[j] = (1.0 - feedback) * $sqrt(low_density / (2.0 * period));
      flicker[j] = flicker_gain[j] * gaussian() / $sqrt(1.0 - feedback * feedback);
    end
  endtask

  task automatic next_noise();
    real sum;
    sum = 0.0;
    if (noise_white_v2hz > 0) sum += white_sigma * gaussian();
    if (noise_flicker_v2 > 0)
      for (int j = 0; j < SECTIONS; j++) begin
        flicker[j] = flicker_feedback[j] * flicker[j] + flicker_gain[j] * gaussian();
        sum += flicker[j];
      end
    noise_v = sum;
  endtask

  // LOOP EQUATIONS
  // A curve's current at an input. Between knots k and k + 1, h apart, with
  // a = (v[k+1] - v) / h and b = (v - v[k]) / h, it is the cubic spline
  // i = a i[k] + b i[k+1] + ((a^3 - a) d2[k] + (b^3 - b) d2[k+1]) h^2 / 6,
  // and beyond the end knots the end segments' tangents.
  function automatic real curve_at(int curve, real input_v);
    int low, high, middle;
    real h, a, b;
    high = knots[curve] - 1;
    if (input_v < knot_v[curve][0])
      return knot_i[curve][0] + slope_first[curve] * (input_v - knot_v[curve][0]);
    if (input_v > knot_v[curve][high])
      return knot_i[curve][high] + slope_last[curve] * (input_v - knot_v[curve][high]);
    low = 0;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (knot_v[curve][middle] < input_v) low = middle;
      else high = middle;
    end
    h = knot_v[curve][high] - knot_v[curve][low];
    a = (knot_v[curve][high] - input_v) / h;
    b = (input_v - knot_v[curve][low]) / h;
    return a * knot_i[curve][low] + b * knot_i[curve][high]
           + ((a * a * a - a) * knot_d2[curve][low] + (b * b * b - b) * knot_d2[curve][high]) * h * h / 6.0;
  endfunction

  // Pair B's current is linear in its drive between the two measured curves, so the
  // open selects (drive 0) give their mean and test mode takes V2 as the drive.
  function automatic real pair_current(int curve_plus, int curve_minus, real input_v, real b_drive);
    real plus, minus;
    plus = curve_at(curve_plus, input_v);
    minus = curve_at(curve_minus, input_v);
    return 0.5 * (1.0 + b_drive / vref) * plus + 0.5 * (1.0 - b_drive / vref) * minus;
  endfunction

  // Pair currents i, X currents x and outputs V of the state (U1, X1, U2, X2) for the pair A
  // input held over the step. Each current passes its X element: a pole, x the state with
  // dx/dt = 2 pi fp (i - x), else x = i; and a zero, the resistor Rz = 1 / (2 pi fz C) in
  // series with C, so V = U + Rz x. In test mode pair B takes V2, which depends on its own
  // current through a zero with no pole, so V2 is then found by repeated substitution.
  task automatic nodes(input real input_v, input real state[4], output real i[2], output real x[2],
                       output real v[2]);
    real b_drive, last;
    v[1] = state[2];
    for (int pass = 0; pass < 50; pass++) begin
      b_drive = test_drive ? v[1] : drive;
      i[0] = pair_current(INT1_PLUS, INT1_MINUS, input_v, b_drive);
      x[0] = xpole1_hz > 0 ? state[1] : i[0];
      v[0] = state[0] + rz1_ohm * x[0];
      i[1] = pair_current(INT2_PLUS, INT2_MINUS, v[0], b_drive);
      x[1] = xpole2_hz > 0 ? state[3] : i[1];
      last = v[1];
      v[1] = state[2] + rz2_ohm * x[1];
      if (!test_drive || (v[1] - last < 0 ? last - v[1] : v[1] - last) <= 1e-12) return;
    end
    $fatal(1, "tobera_loop: V2 behind the zero does not settle in test mode");
  endtask

  // d/dt of (U1, X1, U2, X2) for the pair A input held over the step
  task automatic derivative(input real input_v, input real state[4], output real slope[4]);
    real i[2], x[2], v[2];
    nodes(input_v, state, i, x, v);

    // C1 dU1/dt = x1 - Gout1 V1, with dX1/dt = 2 pi fp1 (i1 - X1) when there is a pole
    slope[0] = (x[0] - gout1_s * v[0]) / c1_f;
    slope[1] = xpole1_hz > 0 ? 2.0 * PI * xpole1_hz * (i[0] - x[0]) : 0.0;

    // C2 dU2/dt = x2 - Gout2 V2
    slope[2] = (x[1] - gout2_s * v[1]) / c2_f;
    slope[3] = xpole2_hz > 0 ? 2.0 * PI * xpole2_hz * (i[1] - x[1]) : 0.0;
  endtask

  // V1 and V2 now, from the states and the present input
  task automatic outputs(output real v1_now, output real v2_now);
    real state[4], i[2], x[2], v[2];
    state = '{u1_state, x1_state, u2_state, x2_state};
    nodes(vinp - vinn + noise_v, state, i, x, v);
    v1_now = v[0];
    v2_now = v[1];
  endtask

  // Classical RK4 with the DAC and the input held, which is exact for the linear loop
  // between edges. Pieces are cut to a tenth of the fastest X pole's time constant.
  task automatic step(input real duration);
    real state[4], k1[4], k2[4], k3[4], k4[4], probe[4];
    real input_v, piece, fastest;
    int pieces;
    input_v = vinp - vinn + noise_v;
    fastest = xpole1_hz > xpole2_hz ? xpole1_hz : xpole2_hz;
    pieces = 1;
    if (fastest > 0) pieces = int'($ceil(duration * 2.0 * PI * fastest / 0.1));
    if (pieces < 1) pieces = 1;
    piece = duration / pieces;
    state = '{u1_state, x1_state, u2_state, x2_state};
    repeat (pieces) begin
      derivative(input_v, state, k1);
      for (int i = 0; i < 4; i++) probe[i] = state[i] + 0.5 * piece * k1[i];
      derivative(input_v, probe, k2);
      for (int i = 0; i < 4; i++) probe[i] = state[i] + 0.5 * piece * k2[i];
      derivative(input_v, probe, k3);
      for (int i = 0; i < 4; i++) probe[i] = state[i] + piece * k3[i];
      derivative(input_v, probe, k4);
      for (int i = 0; i < 4; i++) state[i] += piece / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
    end
    u1_state = state[0];
    x1_state = state[1];
    u2_state = state[2];
    x2_state = state[3];
  endtask

  // Brings the states up to the present, with everything as it was since the last event
  // V1 and V2 are the outputs, so they hold the start values while the states are held.
  task automatic advance();
    real duration;
    duration = ($realtime - last_time) * 1e-9;
    last_time = $realtime;
    if (held || duration <= 0) return;
    step(duration);
    outputs(v1, v2);
    if ((v1 < 0 ? -v1 : v1) > v1_peak) v1_peak = v1 < 0 ? -v1 : v1;
    if ((v2 < 0 ? -v2 : v2) > v2_peak) v2_peak = v2 < 0 ? -v2 : v2;
  endtask

  // Steady X currents for the start state, so a held start carries no X transient, and the
  // voltages across C1 and C2 that put V1 and V2 at the start values behind the zeros
  task automatic settle_x();
    x1_state = pair_current(INT1_PLUS, INT1_MINUS, 0.0, drive);
    x2_state = pair_current(INT2_PLUS, INT2_MINUS, v1_start, drive);
    u1_state = v1_start - rz1_ohm
               * (xpole1_hz > 0 ? x1_state : pair_current(INT1_PLUS, INT1_MINUS, vinp - vinn + noise_v, drive));
    u2_state = v2_start - rz2_ohm * (xpole2_hz > 0 ? x2_state : pair_current(INT2_PLUS, INT2_MINUS, v1_start, drive));
    v1 = v1_start;
    v2 = v2_start;
  endtask

  // START
  initial begin
    read_parameters();
    setup_noise();
    next_noise();
    drive = 0.0;
    test_drive = 1'b0;
    settle_x();
    v1_peak = 0.0;
    v2_peak = 0.0;
    held = 1'b1;
    edges_after_reset = 0;
    decision = dac_start > 0;
    cmp = decision;
    last_time = $realtime;
    start_time = 0.0;
  end

  // SUB-STEPS
  // A free-running tick at period / substeps bounds every integration step. The noise
  // sample changes once a clock, on a tick between the sampling edges.
  initial begin
    int count;
    count = 0;
    #(period_ns / substeps / 2.0);
    forever begin
      #(period_ns / substeps);
      advance();
      count++;
      if (count % substeps == 0 && !held) next_noise();
    end
  end

  // FEEDBACK DAC
  // The selects and test gates reach pair B dac_delay_ns after they move.
  // A process waiting on the lines, since Verilator takes an always block with a plain
  // sensitivity list for combinational logic.
  initial forever begin
    @(sel_p, sel_n, test_gate);
    fork
      begin
        automatic logic p = sel_p;
        automatic logic n = sel_n;
        automatic logic t = test_gate;
        #(dac_delay_ns);
        advance();
        drive = vref * (real'(p) - real'(n));
        test_drive = t;
      end
    join_none
  end

  // RESET
  // Reset asserted again brings the states back to the start values.
  always @(negedge rst_n) begin
    advance();
    held = 1'b1;
    edges_after_reset = 0;
    settle_x();
  end

  // COMPARATOR
  // While reset is asserted and for hold_clocks sampling edges after its release, the
  // states stay at the start values and the comparator repeats the start decision, so the
  // logic has put the start DAC state on pair B by the first free edge, the next one.
  // Without a start state (test held high through reset, say) the drive is not checked.
  always @(posedge clk) begin
    real threshold;
    advance();
    if (held && rst_n) edges_after_reset++;
    if (held && rst_n && edges_after_reset > hold_clocks) begin
      if (start_given && (test_drive || drive != vref * real'(dac_start)))
        $fatal(1, "tobera_loop: DAC drive %g V at the start edge, not %0d x %g V", drive, dac_start, vref);
      settle_x();
      held = 1'b0;
      start_time = $realtime;
    end
    if (held)
      decision = dac_start > 0;
    else begin
      threshold = cmp_offset_v + (decision ? -0.5 : 0.5) * cmp_hysteresis_v;
      decision = v2 > threshold;
    end
    v1_sampled = v1;
    v2_sampled = v2;
    v1_peak_sampled = v1_peak;
    v2_peak_sampled = v2_peak;
    v1_peak = v1 < 0 ? -v1 : v1;
    v2_peak = v2 < 0 ? -v2 : v2;
    if (cmp_delay_ns > 0)
      fork
        begin
          automatic logic value = decision;
          #(cmp_delay_ns);
          cmp = value;
        end
      join_none
    else
      cmp = decision;
  end

endmodule

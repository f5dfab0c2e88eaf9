// tmctl_tb: self-checking bench of the test-mode controller around the stage model
//
// tmctl's tsel, hold and aten drive inslew_model; the bench plays the production tester: clk at 0.5 MHz, tm and
// rst_n, atest_in by the tstep it reads (vcm at 0 and 1, 0.75 V at 2, 1.05 V at 3), and atest_out read 1 ns before
// each clk rise. vin stays at 0.95 V, so a sample of the wrong input shows in the readings.
// Each failed check prints one line "FAIL ..."; the last line is "failures = N".

`timescale 1ns/1ps

module tmctl_tb;

  // the datasheet's count of clocks in reset-hold and level A; the controller runs at its own default
  localparam int  STEP_CLOCKS = 4;
  localparam real TCLK = 2000.0;        // 0.5 MHz tester clock, ns
  localparam real VCM = 0.9;
  localparam real VA = 0.75;            // level A
  localparam real VB = 1.05;            // level B
  localparam real VIN = 0.95;           // neither vcm nor a tester level
  localparam real READ_AHEAD = 1.0;     // the tester reads this long before the clk rise, ns
  localparam int  MAX_CLOCKS = 1000;    // the whole bench runs some 320 clocks

  // 1 uV on each reading: 1 us of amplify is hundreds of the model's settling time constants, so the end-of-p2
  // value equals its DC equation to rounding (about 1e-15 V); a wrong input or phase moves a reading by 0.1 V or
  // more. gain is a difference of two readings over 0.3 V, hence its own tolerance.
  localparam real TOL_V = 1e-6;
  localparam real TOL_GAIN = 2.0 * TOL_V / (VB - VA);

  // ---- the controller and the stage model ----
  logic       clk = 1'b1, rst_n = 1'b1, tm = 1'b0;
  logic       tsel, hold, aten, aten_b;
  logic [1:0] tstep;
  real        vin = VIN, vcm = VCM, atest_in = VCM;
  real        out, atest_out;

  tmctl dut (
    .clk(clk), .rst_n(rst_n), .tm(tm),
    .tsel(tsel), .hold(hold), .aten(aten), .aten_b(aten_b), .tstep(tstep)
  );

  inslew_model model (
    .vin(vin), .vcm(vcm), .atest_in(atest_in),
    .clk(clk), .hold(hold), .tsel(tsel), .aten(aten),
    .out(out), .atest_out(atest_out)
  );

  // ---- failures ----
  int  failures = 0;
  int  nfall = 0;                        // falling clk edges so far
  real t_fall = -1.0, t_rst_fall = -1.0;

  function automatic void fail(string msg);
    failures++;
    $display("FAIL at %0.3f ns, falling edge %0d: %s", $realtime, nfall, msg);
  endfunction

  function automatic real absr(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ---- clock: high is p1, low is p2; falling edges at 1000 + 2000 k ns ----
  initial forever #(TCLK / 2) clk = ~clk;

  always @(negedge clk) begin
    t_fall = $realtime;
    nfall++;
    if (nfall > MAX_CLOCKS) begin
      fail($sformatf("the bench ran past %0d clocks", MAX_CLOCKS));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  always @(negedge rst_n) t_rst_fall = $realtime;

  // ---- steps as the outputs show them ----
  typedef enum int {NORMAL, SELECT, RESET_HOLD, LEVEL_A, LEVEL_B, NO_STEP} step_t;

  function automatic step_t shown();
    case ({tsel, hold, aten, tstep})
      5'b000_00: return NORMAL;
      5'b100_00: return SELECT;
      5'b111_01: return RESET_HOLD;
      5'b101_10: return LEVEL_A;
      5'b101_11: return LEVEL_B;
      default:   return NO_STEP;
    endcase
  endfunction

  function automatic string outs();
    return $sformatf("tsel %b hold %b aten %b aten_b %b tstep %0d", tsel, hold, aten, aten_b, tstep);
  endfunction

  // ---- reference: the documented sequence, edge by edge ----
  // rst_n releases through two falling-edge flops; tm passes two more; so the step at edge n follows tm as it was
  // at edge n - 2, and the first edge that sees tm after a release is the third.
  step_t exp_step = NORMAL;
  int    exp_clocks = 0;                 // clocks spent in exp_step, this edge included
  int    released = 0;                   // falling edges since rst_n rose, up to 2
  logic  tm_meta = 1'b0, tm_sync = 1'b0;

  always @(negedge rst_n) begin
    exp_step = NORMAL;
    exp_clocks = 0;
    released = 0;
    tm_meta = 1'b0;
    tm_sync = 1'b0;
  end

  always @(negedge clk) begin
    if (rst_n && released == 2) begin
      if (!tm_sync) begin
        exp_step = NORMAL;
        exp_clocks = 0;
      end else
        case (exp_step)
          NORMAL:     begin exp_step = SELECT; exp_clocks = 1; end
          SELECT:     begin exp_step = RESET_HOLD; exp_clocks = 1; end
          RESET_HOLD: if (exp_clocks == STEP_CLOCKS) begin exp_step = LEVEL_A; exp_clocks = 1; end
                      else exp_clocks++;
          LEVEL_A:    if (exp_clocks == STEP_CLOCKS) begin exp_step = LEVEL_B; exp_clocks = 1; end
                      else exp_clocks++;
          default:    exp_clocks++;
        endcase
      tm_sync = tm_meta;
      tm_meta = tm;
    end
    if (!rst_n) released = 0;
    else if (released < 2) released++;
    // the outputs, 0.1 ns after the edge
    #0.1;
    if (shown() != exp_step)
      fail($sformatf("expected %s, got %s (%s)", exp_step.name(), shown().name(), outs()));
    if (aten_b !== ~aten) fail($sformatf("aten_b is not the complement of aten (%s)", outs()));
  end

  // ---- outputs change only on a falling clk edge, or at once to low when rst_n falls ----
  always @(tsel or hold or aten or aten_b or tstep)
    if ($realtime > 0.0 && $realtime != t_fall &&
        !($realtime == t_rst_fall && {tsel, hold, aten, tstep} == 5'b0))
      fail($sformatf("outputs changed off a falling clk edge (%s)", outs()));

  // ---- step lengths and order, from the outputs alone ----
  step_t prev_shown = NORMAL;
  int    run = 0;

  always @(negedge clk) begin
    step_t now;
    #0.15;
    now = shown();
    if (now == prev_shown) begin
      run++;
      if (now == SELECT && run == 2) fail("select lasts more than one clock");
      if ((now == RESET_HOLD || now == LEVEL_A) && run == STEP_CLOCKS + 1)
        fail($sformatf("%s lasts more than %0d clocks", now.name(), STEP_CLOCKS));
    end else begin
      // the step that ended; one cut short by tm or reset ends in normal
      if (prev_shown == SELECT && run != 1)
        fail($sformatf("select lasted %0d clocks, not 1", run));
      if ((prev_shown == RESET_HOLD || prev_shown == LEVEL_A) && now != NORMAL && run < STEP_CLOCKS)
        fail($sformatf("%s lasted %0d clocks, not %0d", prev_shown.name(), run, STEP_CLOCKS));
      if (now == RESET_HOLD && prev_shown != SELECT)
        fail("hold rose without tsel high for the clock before");
      if (!(now == NORMAL || (prev_shown == NORMAL && now == SELECT) || (prev_shown == SELECT && now == RESET_HOLD) ||
            (prev_shown == RESET_HOLD && now == LEVEL_A) || (prev_shown == LEVEL_A && now == LEVEL_B)))
        fail($sformatf("%s followed by %s", prev_shown.name(), now.name()));
      prev_shown = now;
      run = 1;
    end
  end

  // ---- the tester: reads at the end of each p2, drives atest_in by the tstep it read ----
  real level_sampled = VCM;              // atest_in at the last clk fall
  real out_a, out_b, gain, offset;
  bit  have_a = 0, have_b = 0;
  int  readings_rh = 0, readings_gain = 0;

  always @(negedge clk) level_sampled = atest_in;

  initial forever begin
    logic [1:0] step_read;
    real        v;
    @(negedge clk);
    #(TCLK / 2 - READ_AHEAD);
    step_read = tstep;
    v = atest_out;
    case (step_read)
      2'd1: begin
        readings_rh++;
        if (!(absr(v - (VCM + model.vos_ota)) <= TOL_V))
          fail($sformatf("reset-hold read %.9f V, not vcm + vos_ota, %.9f V", v, VCM + model.vos_ota));
      end
      2'd2: if (level_sampled == VA) begin out_a = v; have_a = 1; end
      2'd3: if (level_sampled == VB) begin out_b = v; have_b = 1; end
      default: begin
        if (have_a && have_b) begin
          readings_gain++;
          gain = (out_b - out_a) / (VB - VA);
          offset = (out_a + out_b) / 2.0 - VCM;
          if (!(absr(gain - model.dc_gain) <= TOL_GAIN))
            fail($sformatf("gain read %.9f, not the model's dc_gain %.9f", gain, model.dc_gain));
          if (!(absr(offset - model.dc_offset) <= TOL_V))
            fail($sformatf("offset read %.9f V, not the model's dc_offset %.9f V", offset, model.dc_offset));
        end
        have_a = 0;
        have_b = 0;
      end
    endcase
    @(posedge clk);
    case (step_read)
      2'd2:    atest_in = VA;
      2'd3:    atest_in = VB;
      default: atest_in = VCM;
    endcase
  end

  // ---- scenario steps; each leaves the bench 0.2 ns after a falling edge ----
  task automatic next_edge();
    @(negedge clk);
    #0.2;
  endtask

  task automatic clocks(int n);
    repeat (n) next_edge();
  endtask

  // wait for the clock in which the outputs show step s for the c-th clock
  task automatic wait_step(step_t s, int c);
    int k0 = nfall;
    while (!(prev_shown == s && run == c)) begin
      next_edge();
      if (nfall - k0 > 40) begin
        fail($sformatf("%s clock %0d never came", s.name(), c));
        return;
      end
    end
  endtask

  // wait for the edge at which a change of tm made after falling edge k0 takes effect; it must be the third
  task automatic watch_tm(logic v, int k0, string where);
    bit seen = 0;
    while (!seen && nfall - k0 < 6) begin
      next_edge();
      seen = v ? shown() != NORMAL : shown() == NORMAL;
    end
    if (!seen)
      fail($sformatf("tm %s %s took no effect within 6 falling edges", v ? "rising" : "falling", where));
    else if (nfall - k0 != 3)
      fail($sformatf("tm %s %s took effect at falling edge %0d after it, not 3", v ? "rising" : "falling",
                     where, nfall - k0));
  endtask

  // change tm offset ns after the last falling edge, and watch it take effect
  task automatic set_tm(logic v, real offset, string where);
    int k0;
    #(offset - 0.2);
    tm = v;
    k0 = nfall;
    watch_tm(v, k0, where);
  endtask

  // from normal: enter at t_on, stay b clocks in level B, leave at t_off
  int read_sequences = 0;

  task automatic full_sequence(real t_on, int b, real t_off);
    string at_on  = $sformatf("at %0.0f ns after a falling edge", t_on);
    string at_off = $sformatf("in level B at %0.0f ns after a falling edge", t_off);
    set_tm(1'b1, t_on, at_on);
    wait_step(LEVEL_B, b);
    set_tm(1'b0, t_off, at_off);
    read_sequences++;
    clocks(2);
  endtask

  // tm falls in step s, clock c, t ns after its falling edge
  task automatic drop_in(step_t s, int c, real t);
    set_tm(1'b1, 700.0, "before a drop");
    wait_step(s, c);
    set_tm(1'b0, t, $sformatf("in %s clock %0d", s.name(), c));
    clocks(2);
  endtask

  // rst_n low t_low ns after the last falling edge for n edges, released t_rel ns after the last of them
  task automatic reset_pulse(real t_low, int n, real t_rel);
    int k0;
    bit seen = 0;
    #(t_low - 0.2);
    rst_n = 1'b0;
    #0.001;
    if ({tsel, hold, aten, tstep} != 5'b0 || aten_b !== 1'b1)
      fail($sformatf("outputs not low 1 ps after rst_n fell (%s)", outs()));
    clocks(n);
    #(t_rel - 0.2);
    rst_n = 1'b1;
    k0 = nfall;
    // tm high through a release: two edges release the reset, three more pass tm
    while (!seen && nfall - k0 < 8) begin
      next_edge();
      seen = shown() != NORMAL;
    end
    if (tm && !seen) fail("no step within 8 falling edges of a release with tm high");
    if (tm && seen && nfall - k0 != 5)
      fail($sformatf("after a release with tm high the select step came at falling edge %0d, not 5", nfall - k0));
    if (!tm && seen) fail("a step came after a release with tm low");
  endtask

  initial begin
    // power-up reset, with the clock running
    #10.0;
    rst_n = 1'b0;
    clocks(3);
    #(300.0 - 0.2);
    rst_n = 1'b1;
    clocks(4);

    // entry at six places in the period, exit at six others
    full_sequence(1.0, 3, 1500.0);
    full_sequence(500.0, 2, 999.0);
    full_sequence(999.0, 4, 1.0);
    full_sequence(1001.0, 2, 1999.0);
    full_sequence(1500.0, 3, 500.0);
    full_sequence(1999.0, 5, 1001.0);

    // tm high for less than a clock, between two falling edges: nothing happens
    #(200.0 - 0.2);
    tm = 1'b1;
    #600.0;
    tm = 1'b0;
    clocks(6);

    // tm high at one falling edge only: select for one clock, then normal
    begin
      int k0;
      #(1500.0 - 0.2);
      tm = 1'b1;
      k0 = nfall;
      #501.0;
      tm = 1'b0;
      watch_tm(1'b1, k0, "for one falling edge");
      watch_tm(1'b0, k0 + 1, "after one falling edge");
      clocks(4);
    end

    // tm falls in each step
    tm = 1'b0;
    drop_in(SELECT, 1, 1500.0);
    drop_in(RESET_HOLD, 1, 1.0);
    drop_in(RESET_HOLD, 3, 999.0);
    drop_in(LEVEL_A, 1, 1999.0);
    drop_in(LEVEL_A, 3, 500.0);
    drop_in(LEVEL_B, 1, 1001.0);
    read_sequences++;                    // level B lasted three clocks and was read

    // reset in reset-hold, p1, released in p2 with tm high: the sequence starts again
    set_tm(1'b1, 300.0, "before a reset");
    wait_step(RESET_HOLD, 2);
    reset_pulse(1400.0, 2, 600.0);
    wait_step(LEVEL_B, 3);
    set_tm(1'b0, 700.0, "after a reset");
    read_sequences++;
    clocks(2);

    // reset in level A, p2, released in p1 with tm low
    set_tm(1'b1, 1200.0, "before a reset");
    wait_step(LEVEL_A, 2);
    #(800.0 - 0.2);
    tm = 1'b0;
    next_edge();
    reset_pulse(200.0, 3, 1300.0);
    clocks(4);

    // reset in level B, p1, after level B was read; released after one edge, in p1, with tm high
    set_tm(1'b1, 1.0, "before a reset");
    wait_step(LEVEL_B, 2);
    read_sequences++;
    reset_pulse(1700.0, 1, 1100.0);
    wait_step(LEVEL_B, 3);
    set_tm(1'b0, 1300.0, "after a reset");
    read_sequences++;
    clocks(2);
    full_sequence(700.0, 3, 1300.0);
    clocks(3);

    // every sequence that read level B gave one gain and offset reading; reset-hold was read
    if (readings_gain != read_sequences)
      fail($sformatf("%0d gain readings for %0d sequences that read level B", readings_gain, read_sequences));
    if (readings_rh == 0) fail("reset-hold was never read");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

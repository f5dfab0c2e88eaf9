// tmctl_reset_tb: the controller's outputs and state are known after reset (Icarus, four-state)
//
// Two controllers run at their default parameters on one clock. The first starts from an unknown state with rst_n
// and tm unknown; rst_n goes low, tm becomes known while reset is held, and rst_n is released. The second has rst_n
// low from time 0, the case where no edge of rst_n ever reaches its flops. Each is sampled at 40 points: in reset,
// then through a whole test-mode sequence and its exit. A sample counts the outputs and state registers with any x
// or z bit; the last line is "unknown_outputs = N".
// rst_n falls before the first falling clk edge: Icarus takes an unknown condition as false, so an edge with rst_n
// unknown would already make the state known and hide a flop that reset leaves unknown. For the same reason the
// state is checked as well as the outputs, since outputs decoded under an unknown state can read known.

`timescale 1ns/1ps

module tmctl_reset_tb;

  localparam real TCLK = 2000.0;         // 0.5 MHz tester clock, ns

  logic       clk = 1'b1, rst_n = 1'bx, tm = 1'bx;
  logic       rst0_n = 1'b0;
  logic       tsel, hold, aten, aten_b;
  logic [1:0] tstep;
  logic       tsel0, hold0, aten0, aten0_b;
  logic [1:0] tstep0;

  tmctl dut (
    .clk(clk), .rst_n(rst_n), .tm(tm),
    .tsel(tsel), .hold(hold), .aten(aten), .aten_b(aten_b), .tstep(tstep)
  );

  tmctl dut0 (
    .clk(clk), .rst_n(rst0_n), .tm(tm),
    .tsel(tsel0), .hold(hold0), .aten(aten0), .aten_b(aten0_b), .tstep(tstep0)
  );

  initial forever #(TCLK / 2) clk = ~clk;

  int unknown_outputs = 0, samples = 0;

  function automatic int unknown_now();
    return $isunknown(tsel) + $isunknown(hold) + $isunknown(aten) + $isunknown(aten_b) + $isunknown(tstep) +
           $isunknown(dut.step) + $isunknown(dut.count) + $isunknown({dut.tm_sync, dut.tm_meta}) +
           $isunknown({dut.rst_sync_n, dut.rst_meta_n});
  endfunction

  function automatic int unknown0_now();
    return $isunknown(tsel0) + $isunknown(hold0) + $isunknown(aten0) + $isunknown(aten0_b) + $isunknown(tstep0) +
           $isunknown(dut0.step) + $isunknown(dut0.count) + $isunknown({dut0.tm_sync, dut0.tm_meta}) +
           $isunknown({dut0.rst_sync_n, dut0.rst_meta_n});
  endfunction

  task automatic sample(string where);
    int n;
    n = unknown_now();
    samples++;
    if (n > 0) begin
      unknown_outputs += n;
      $display("UNKNOWN %s: tsel %b hold %b aten %b aten_b %b tstep %b step %b count %b", where, tsel, hold, aten,
               aten_b, tstep, dut.step, dut.count);
    end
  endtask

  task automatic sample0(string where);
    int n;
    n = unknown0_now();
    if (n > 0) begin
      unknown_outputs += n;
      $display("UNKNOWN %s, reset from time 0: tsel %b hold %b aten %b aten_b %b tstep %b step %b count %b", where,
               tsel0, hold0, aten0, aten0_b, tstep0, dut0.step, dut0.count);
    end
  endtask

  initial begin
    // unknown state, clock running (high until 1000 ns)
    #300.0;
    $display("at the start, %0d of 9 outputs and registers unknown", unknown_now());

    // reset with tm still unknown for two falling edges, then tm known while reset is held
    rst_n = 1'b0;
    #1.0;
    sample("1 ns after rst_n fell");
    repeat (2) @(negedge clk);
    #1.0;
    sample("1 ns after a falling edge in reset, tm unknown");
    sample0("1 ns after a falling edge in reset, tm unknown");
    #500.0;
    tm = 1'b1;
    @(negedge clk);
    #1.0;
    sample("1 ns after a falling edge in reset, tm high");
    sample0("1 ns after a falling edge in reset, tm high");
    #700.0;
    rst_n = 1'b1;
    rst0_n = 1'b1;

    // released: two samples a clock, through entry, every step and level B
    repeat (15) begin
      @(negedge clk);
      #1.0;
      sample("1 ns after a falling edge");
      sample0("1 ns after a falling edge");
      #998.0;
      sample("1 ns before a rising edge");
      sample0("1 ns before a rising edge");
    end

    // exit
    tm = 1'b0;
    repeat (7) begin
      @(negedge clk);
      #1.0;
      sample("1 ns after a falling edge, tm low");
      sample0("1 ns after a falling edge, tm low");
    end
    $display("sampled %0d times", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

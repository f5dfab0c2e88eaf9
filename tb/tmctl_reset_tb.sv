// tmctl_reset_tb: the controller's outputs are known after reset (Icarus, four-state)
//
// The controller starts from an unknown state with the clock running, rst_n and tm unknown; rst_n goes low, tm
// becomes known while reset is held, and rst_n is released. The outputs are sampled at 40 points: in reset, then
// through a whole test-mode sequence and its exit. Each sample counts the outputs with any x or z bit; the last
// line is "unknown_outputs = N".
// rst_n falls before the first falling clk edge: Icarus takes an unknown condition as false, so an edge with rst_n
// unknown would already make the state known and hide a flop that reset leaves unknown.

`timescale 1ns/1ps

module tmctl_reset_tb;

  localparam real TCLK = 2000.0;         // 0.5 MHz tester clock, ns

  logic       clk = 1'b1, rst_n = 1'bx, tm = 1'bx;
  logic       tsel, hold, aten, aten_b;
  logic [1:0] tstep;

  tmctl #(.STEP_CLOCKS(4)) dut (
    .clk(clk), .rst_n(rst_n), .tm(tm),
    .tsel(tsel), .hold(hold), .aten(aten), .aten_b(aten_b), .tstep(tstep)
  );

  initial forever #(TCLK / 2) clk = ~clk;

  int unknown_outputs = 0, samples = 0;

  function automatic int unknown_now();
    return $isunknown(tsel) + $isunknown(hold) + $isunknown(aten) + $isunknown(aten_b) + $isunknown(tstep);
  endfunction

  task automatic sample(string where);
    int n;
    n = unknown_now();
    samples++;
    if (n > 0) begin
      unknown_outputs += n;
      $display("UNKNOWN %s: tsel %b hold %b aten %b aten_b %b tstep %b", where, tsel, hold, aten, aten_b, tstep);
    end
  endtask

  initial begin
    // unknown state, clock running (high until 1000 ns)
    #300.0;
    $display("at the start, %0d of 5 outputs unknown", unknown_now());

    // reset with tm still unknown for two falling edges, then tm known while reset is held
    rst_n = 1'b0;
    #1.0;
    sample("1 ns after rst_n fell");
    repeat (2) @(negedge clk);
    #1.0;
    sample("1 ns after a falling edge in reset, tm unknown");
    #500.0;
    tm = 1'b1;
    @(negedge clk);
    #1.0;
    sample("1 ns after a falling edge in reset, tm high");
    #700.0;
    rst_n = 1'b1;

    // released: two samples a clock, through entry, every step and level B
    repeat (15) begin
      @(negedge clk);
      #1.0;
      sample("1 ns after a falling edge");
      #998.0;
      sample("1 ns before a rising edge");
    end

    // exit
    tm = 1'b0;
    repeat (7) begin
      @(negedge clk);
      #1.0;
      sample("1 ns after a falling edge, tm low");
    end
    $display("sampled %0d times", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

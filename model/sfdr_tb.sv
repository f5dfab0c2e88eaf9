// sfdr_tb: the model on a coherent sine (the sfdr bench's by default), or on a slow ramp
//
// A sine about 0.9 V of +amplitude=A volts (default 0.15), +cycles=N in +count=M samples at 10 MS/s (default 31 in
// 64, 4.84375 MHz, the sfdr bench's); with +ramp, a ramp from 0.75 to 1.05 V over the M samples instead. clk is high
// first, with its fall at 50 ns; the output is read at each clk rise after 4 warm-up samples, as the transistor bench
// reads it, and written with twelve digits (with +ramp: the input at the sampling instant, then the output) to the
// file named by +samples=FILE.

`timescale 1ns / 1ps

module sfdr_tb;

  localparam real PI = 3.14159265358979;
  int cycles = 31, count = 64;
  real f_in;  // GHz: 10 MS/s is 0.01 GHz
  real amplitude = 0.15;
  bit ramp;

  real vin, vcm, atest_in, out, atest_out;
  logic clk, hold, tsel, aten;

  inslew_model dut (.*);

  // input, updated every 0.1 ns
  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("count=%d", count));
    void'($value$plusargs("amplitude=%f", amplitude));
    ramp = $test$plusargs("ramp");
    f_in = 0.01 * cycles / count;
    vcm = 0.9;
    atest_in = 0.0;
    forever begin
      if (ramp) vin = 0.75 + 0.3 * ($realtime - 450.0) / (100.0 * (count - 1));
      else vin = 0.9 + amplitude * $sin(2.0 * PI * f_in * $realtime);
      #0.1;
    end
  end

  // clock: p1 (high) first, fall at 50 ns, period 100 ns
  initial begin
    {hold, tsel, aten} = 3'b000;
    clk = 1'b1;
    #50;
    forever begin
      clk = 1'b0;
      #50;
      clk = 1'b1;
      #50;
    end
  end

  // the input at each sampling instant, the clk fall
  real sampled;
  always @(negedge clk) sampled = vin;

  // the samples after 4 warm-up samples, at the rises from 500 ns
  initial begin
    string path;
    integer fd;
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "sfdr_tb: no +samples=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "sfdr_tb: cannot write %s", path);
    repeat (4) @(posedge clk);
    repeat (count) begin
      @(posedge clk);
      #0.1;
      if (ramp) $fdisplay(fd, "%.12e %.12e", sampled, out);
      else $fdisplay(fd, "%.12e", out);
    end
    $fclose(fd);
    $finish;
  end

endmodule

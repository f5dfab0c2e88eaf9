// tmctl: test-mode controller of the Inslew stage
//
// The production tester drives clk (0.5 MHz or less), tm and rst_n, and reads tstep and atest_out at the end of
// each p2, just before clk rises. Every output changes on the falling clk edge, which starts p2.
//
//   tstep  step        tsel hold aten  tester drives atest_in  read at atest_out
//   0      normal      0    0    0     -                       -
//   0      select      1    0    0     vcm                     - (a p2 latches tsel in clkgen)
//   1      reset-hold  1    1    1     vcm                     vcm + Vos of the OTA
//   2      level A     1    0    1     0.75 V                  out_A
//   3      level B     1    0    1     1.05 V                  out_B
//
// select lasts one clock, so that tsel is latched by a p2 before hold blocks every p2. reset-hold and level A last
// STEP_CLOCKS clocks each; level B lasts while tm is high. tm passes a two-flop synchroniser, so entry and exit
// act at the third falling clk edge after tm changes. rst_n asserts at once and releases on a falling edge.

module tmctl #(
    parameter int STEP_CLOCKS = 4   // at least 4: the first p2 of a step still holds the previous sample
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    output logic       tsel,
    output logic       hold,
    output logic       aten,
    output logic       aten_b,
    output logic [1:0] tstep
);

  typedef enum logic [2:0] {
    NORMAL     = 3'd0,
    SELECT     = 3'd1,
    RESET_HOLD = 3'd2,
    LEVEL_A    = 3'd3,
    LEVEL_B    = 3'd4
  } step_t;

  localparam int CW = $clog2(STEP_CLOCKS);

  logic          rst_meta_n, rst_sync_n;
  logic          tm_meta, tm_sync;
  step_t         step, step_next;
  logic [CW-1:0] count;
  logic          count_done;

  // reset: asynchronous assert, release through two falling-edge flops
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // tm synchroniser
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {tm_sync, tm_meta} <= 2'b00;
    else             {tm_sync, tm_meta} <= {tm_meta, tm};

  // step sequence
  assign count_done = (count == CW'(STEP_CLOCKS - 1));

  always_comb begin
    step_next = step;
    if (!tm_sync) step_next = NORMAL;
    else
      case (step)
        NORMAL:     step_next = SELECT;
        SELECT:     step_next = RESET_HOLD;
        RESET_HOLD: if (count_done) step_next = LEVEL_A;
        LEVEL_A:    if (count_done) step_next = LEVEL_B;
        default:    step_next = LEVEL_B;
      endcase
  end

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      step  <= NORMAL;
      count <= '0;
    end else begin
      step  <= step_next;
      count <= (step_next != step) ? '0 : (count_done ? count : count + 1'b1);
    end

  // outputs, one flop each, so that they change together on the falling edge
  // aten_b has its own flop: an inverter after aten's would let the gate's two halves switch apart.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      tsel   <= 1'b0;
      hold   <= 1'b0;
      aten   <= 1'b0;
      aten_b <= 1'b1;
      tstep  <= 2'd0;
    end else begin
      tsel   <= (step_next != NORMAL);
      hold   <= (step_next == RESET_HOLD);
      aten   <= (step_next == RESET_HOLD) || (step_next == LEVEL_A) || (step_next == LEVEL_B);
      aten_b <= !((step_next == RESET_HOLD) || (step_next == LEVEL_A) || (step_next == LEVEL_B));
      case (step_next)
        RESET_HOLD: tstep <= 2'd1;
        LEVEL_A:    tstep <= 2'd2;
        LEVEL_B:    tstep <= 2'd3;
        default:    tstep <= 2'd0;
      endcase
    end

endmodule

// Stimulus and expected outputs for the kit-cell run at the lowest VSTORE

`timescale 1ns / 1ps

module calibration_low;

  // Pairs that tie from the 32-cycle dwell to the 32768-cycle dwell, so the
  // dwell doubles to 65536 cycles, then a first pair that reads rose and a
  // second that reads fell at the top of the search's range
  localparam int TIED_PAIRS = 11;
  localparam int START_CODE = 14;
  localparam logic [15:0] WINDOW_COUNT = 16'hFFFE;

  // Cycles printed after DONE rises
  localparam int TAIL_CYCLES = 6;

  real period;
  int  cycles_after_done;

  logic       CLK = 1'b0;
  logic       BIASOK = 1'b0;
  logic       READY = 1'b1;
  logic       ROSE = 1'b0;
  logic [3:0] CODE_IN = 4'd0;
  logic       CODE_LOAD = 1'b0;
  wire  [3:0] CODE;
  wire        SAMPLE;
  wire        SWAP;
  wire        CMP_CLK;
  wire        DONE;

  calibration dut (
    .CLK(CLK), .BIASOK(BIASOK), .READY(READY), .ROSE(ROSE),
    .CODE_IN(CODE_IN), .CODE_LOAD(CODE_LOAD),
    .CODE(CODE), .SAMPLE(SAMPLE), .SWAP(SWAP), .CMP_CLK(CMP_CLK), .DONE(DONE)
  );

`ifdef GATE
  `include "low_flops.vh"
`endif

  // Comparator stand-in
  function automatic logic reading(input int firing);
    if (firing / 2 < TIED_PAIRS)
      return firing % 2 == 0;
    return firing / 2 == TIED_PAIRS;
  endfunction

  task automatic wait_until(input real moment);
    #(moment - $realtime);
  endtask

  // Inputs of cycle CYCLE, applied a quarter period after its CLK edge
  int firings = 0;
  int done_cycle = 0;

  task automatic drive(input int cycle);
    if (cycle == 1) begin
      BIASOK = 1'b1;
    end else if (cycle == 2) begin
      CODE_IN = 4'(START_CODE);
      CODE_LOAD = 1'b1;
    end else if (cycle == 3) begin
      CODE_LOAD = 1'b0;
    end

    if (CMP_CLK) begin
      ROSE = reading(firings);
      firings++;
    end

    // After DONE: a stored code at the range end, then a brown-out and a reset
    if (DONE && done_cycle == 0)
      done_cycle = cycle;
    if (done_cycle != 0) begin
      case (cycle - done_cycle)
        1: begin
          CODE_IN = 4'd15;
          CODE_LOAD = 1'b1;
        end
        2: CODE_LOAD = 1'b0;
        4: READY = 1'b0;
        5: BIASOK = 1'b0;
        default: ;
      endcase
    end
  endtask

  // One line a cycle from the window on: the inputs of the cycle, then the
  // outputs sampled 1 ns before the next CLK edge
  int window = 0;
  int window_given = 0;

  task automatic sample(input int cycle);
`ifndef GATE
    if (window == 0 && dut.state == 3'd2 && dut.reverse
        && dut.count == WINDOW_COUNT && dut.dwell_log == 5'd16)
      window = cycle;
`endif
    if (window != 0 && cycle >= window)
      $display("cycle %0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", cycle,
               BIASOK, READY, ROSE, CODE_IN[0], CODE_IN[1], CODE_IN[2], CODE_IN[3], CODE_LOAD,
               CODE[0], CODE[1], CODE[2], CODE[3], SAMPLE, SWAP, CMP_CLK, DONE);
  endtask

  initial begin
    if (!$value$plusargs("period=%f", period))
      period = 100.0;
    if ($value$plusargs("window=%d", window))
      window_given = 1;

    for (int cycle = 1; cycle < 1000000; cycle++) begin
      wait_until(cycle * period);
      CLK = 1'b1;
      wait_until(cycle * period + period / 4);
      drive(cycle);
      wait_until(cycle * period + period / 2);
      CLK = 1'b0;
`ifdef GATE
      if (cycle == window) begin
        show_flops();
        $finish;
      end
`endif
      wait_until((cycle + 1) * period - 1.0);
      sample(cycle);
      if (done_cycle != 0 && cycle == done_cycle + TAIL_CYCLES - 1) begin
        $display("window = %0d", window);
        $finish;
      end
    end
    $display("error: no window within the cycle limit");
    $finish;
  end

endmodule

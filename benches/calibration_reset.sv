// Outputs of the calibration logic left unknown after BIASOK rises

`timescale 1ns / 1ps

module calibration_reset;

  localparam real PERIOD = 100.0;
  localparam int SEARCH_CYCLES = 20000;

  // The reset inputs are low from their declarations, so the logic sees no
  // event on them at time zero, as on a chip that powers up with BIASOK low.
  logic       CLK = 1'b0;
  logic       BIASOK = 1'b0;
  logic       READY = 1'b0;
  logic       ROSE = 1'b0;
  logic [3:0] CODE_IN = 4'd5;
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

  // Clock, stopped at either level on request
  logic clock_running = 1'b1;

  always #(PERIOD / 2) if (clock_running) CLK = !CLK;

  // Comparator stand-in
  // ROSE is high when the present code lies nearer a peak at 5.5 than the
  // held one, so the search reverses and stops within a few hundred cycles.
  // While random is set it follows a fixed pseudo-random sequence instead, for
  // ties, drifts and dwell growth.
  logic [3:0]  held_code = 4'd8;
  logic        random = 1'b0;
  logic [15:0] lfsr = 16'hACE1;

  function automatic int distance(input logic [3:0] code);
    return (2 * code > 11) ? 2 * code - 11 : 11 - 2 * code;
  endfunction

  always @(negedge SAMPLE) held_code <= CODE;

  always @(posedge CMP_CLK) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    ROSE <= random ? lfsr[0] : distance(CODE) < distance(held_code);
  end

  // Unknown bits
  // Sampled a quarter period after each CLK edge, away from the updates.
  wire  [7:0] outputs = {DONE, CMP_CLK, SWAP, SAMPLE, CODE};
  logic [7:0] unknown = '0;
  string      names [8] = '{"CODE[0]", "CODE[1]", "CODE[2]", "CODE[3]",
                            "SAMPLE", "SWAP", "CMP_CLK", "DONE"};

  always @(CLK) begin
    #(PERIOD / 4);
    if (BIASOK === 1'b1) begin
      for (int index = 0; index < 8; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
          unknown[index] = 1'b1;
          $display("unknown: %s is %b at %0t", names[index], outputs[index], $time);
        end
      end
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic search(input int limit);
    int waited = 0;
    while (DONE !== 1'b1 && waited < limit) begin
      @(negedge CLK);
      waited++;
    end
    cycles(20);
  endtask

  // Release, search, brown-out with CLK stopped high, reload, brown-out with
  // CLK stopped low
  initial begin
    $timeformat(-9, 0, " ns", 0);
    cycles(10);
    BIASOK = 1'b1;
    cycles(5);
    READY = 1'b1;
    search(SEARCH_CYCLES);

    READY = 1'b0;
    @(posedge CLK);
    clock_running = 1'b0;
    #(10 * PERIOD);
    READY = 1'b1;
    #(2 * PERIOD);
    clock_running = 1'b1;
    search(SEARCH_CYCLES);

    CODE_LOAD = 1'b1;
    random = 1'b1;
    cycles(3);
    CODE_LOAD = 1'b0;
    search(SEARCH_CYCLES);
    random = 1'b0;

    READY = 1'b0;
    clock_running = 1'b0;
    #(10 * PERIOD);
    READY = 1'b1;
    #(2 * PERIOD);
    clock_running = 1'b1;
    search(SEARCH_CYCLES);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// The calibration logic on the harvester model, from release to DONE
module search_tb;

  logic       clk = 0;
  logic [3:0] code;
  logic       sample, swap, cmp_clk, done;
  logic       biasok, ready, rose;

  real clk_hz, half_period_ns;
  int  brownouts = 0;
  int  max_cycles, cycles, best, code_done;
  logic [8*16-1:0] metric;

  harvester_model model (
    .CODE(code), .SAMPLE(sample), .SWAP(swap), .CMP_CLK(cmp_clk),
    .BIASOK(biasok), .READY(ready), .ROSE(rose)
  );

  calibration dut (
    .CLK(clk), .BIASOK(biasok), .READY(ready), .ROSE(rose),
    .CODE_IN(4'd0), .CODE_LOAD(1'b0),
    .CODE(code), .SAMPLE(sample), .SWAP(swap), .CMP_CLK(cmp_clk), .DONE(done)
  );

  // Figure of merit of a code: the settled node with the load on (0 dBm into
  // 5 kohm, where the delivered power goes as its square), or the node's rise
  // at its start (-12 dBm into 1 Mohm)
  real rise_at;

  function automatic real merit(input int c);
    if (metric == "rise")
      return model.charge(c, rise_at, 1) / model.cstore;
    return model.settled_node(c);
  endfunction

  // The sensor's CLK runs only while the load is released
  initial begin
    if (!$value$plusargs("clk_hz=%f", clk_hz)) clk_hz = 10e6;
    half_period_ns = 0.5e9 / clk_hz;
    forever begin
      #(half_period_ns);
      clk = ready ? !clk : 1'b0;
    end
  end

  initial begin
    int c;
    real value, best_value;
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 4000000;
    if (!$value$plusargs("metric=%s", metric)) metric = "settled";
    if (!$value$plusargs("rise_at=%f", rise_at)) rise_at = 1.0;
    #1;

    // Lowest source power, in 0.5 dB steps from -20 dBm, at which the node at
    // rise_at still rises into the load at its best code: each power is one
    // solve per code at that node, the charging curve's point there
    if ($test$plusargs("sensitivity")) begin
      real p, rise;
      for (int step = 0; step <= 40; step++) begin
        p = -20 + 0.5 * step;
        model.vsrc = $sqrt(8 * model.rsrc * 1e-3 * 10 ** (p / 10));
        best = 0;
        best_value = -1e9;
        for (c = 0; c < 16; c++) begin
          rise = (model.rectifier_current(c, rise_at) - model.own_draw(rise_at) - rise_at / model.rload)
                 / model.cstore;
          if (rise > best_value) begin
            best_value = rise;
            best = c;
          end
        end
        if (best_value > 0) begin
          $display("lowest_power %.1f code %0d rise_mv_per_us %.5f", p, best, 1e-3 * best_value);
          $finish;
        end
      end
      $display("lowest_power none");
      $finish;
    end

    // Sweep on the model
    best = 0;
    best_value = -1e9;
    for (c = 0; c < 16; c++) begin
      value = merit(c);
      void'(model.operating_point(c, model.settled_node(c)));
      $display("sweep code %0d settled_v %.5f rise_mv_per_us %.5f amplitude_v %.4f pin_mw %.5f rl_db %.3f",
               c, model.settled_node(c), 1e-3 * model.charge(c, rise_at, 1) / model.cstore,
               model.amp_solved, 1e3 * model.pin_solved, model.return_loss_db());
      if (value > best_value) begin
        best_value = value;
        best = c;
      end
    end
    $display("best_code %0d", best);

    // Step between the neighbours of each code, in the search's own terms
    for (c = 1; c < 15; c++)
      $display("step code %0d %.4f mV", c, 1e3 * (model.settled_node(c + 1) - model.settled_node(c - 1)));

    // Search from release
    wait (ready === 1'b1);
    cycles = 0;
    while (!done && cycles < max_cycles) begin
      @(posedge clk or posedge done);
      cycles++;
    end
    #1;
    code_done = code;
    $display("search done %0d code %0d cycles %0d time_s %.6f lowest_v %.5f vth_fall %.5f brownouts %0d",
             done, code_done, cycles, $realtime * 1e-9, model.v_lowest, model.vth_fall, brownouts);
    $finish;
  end

  // A search whose probes keep dropping the node through the falling threshold
  // releases again and again, so the run ends after a count of brown-outs
  always @(negedge ready) begin
    brownouts++;
    if (brownouts > 16) begin
      $display("search done 0 code %0d cycles %0d time_s %.6f lowest_v %.5f vth_fall %.5f brownouts %0d",
               code, cycles, $realtime * 1e-9, model.v_lowest, model.vth_fall, brownouts);
      $finish;
    end
  end

  // A node that falls through the falling threshold stops CLK for good when
  // every code falls, or when it settles with the load off below the rising
  // threshold, so the run ends once the node is below the release level and
  // still falling, or once READY has stayed low for 100 ms
  initial begin
    int low_ms;
    low_ms = 0;
    forever begin
      #(1e6);
      low_ms = ready ? 0 : low_ms + 1;
      if (!ready && (model.charge(model.code_now, model.v, 0) < 0 || low_ms > 100)) begin
        $display("search done 0 code %0d cycles %0d time_s %.6f lowest_v %.5f vth_fall %.5f brownout 1",
                 code, cycles, $realtime * 1e-9, model.v, model.vth_fall);
        $finish;
      end
    end
  end

endmodule

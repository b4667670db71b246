// Calibration search on the harvester model, judged against the model's own sweep

`timescale 1ns / 1ps

module calibration_search;

  // Search limits, in CLK cycles, and the hold watched after DONE
  localparam int SEARCH_CYCLES = 4000000;
  localparam int HOLD_CYCLES = 1000;

  // Stall: READY low this long outside a planned brown-out ends the wait
  localparam real STALL_NS = 20e6;

  // Planted brown-out: a draw that outruns the rectifier with the load off,
  // held until the node is well below the falling threshold but far above
  // BIASOK's. The model's own polling was timed for the node before the
  // draw, so the waits below advance it every 100 ns.
  localparam real OUTAGE_DRAW = 1e-3;
  localparam real OUTAGE_FLOOR = 0.6;
  localparam int  OUTAGE_CYCLES = 100;

  // DONE must not come before the dwell covers this many node time constants
  localparam real DWELL_TAUS = 3.0;

  logic       clk = 1'b0;
  logic       power_down = 1'b0;
  logic       code_load = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic [3:0] code;
  logic       sample, swap, cmp_clk, done;
  logic       biasok, ready, rose;

  harvester_model model (
    .CODE(code), .SAMPLE(sample), .SWAP(swap), .CMP_CLK(cmp_clk),
    .BIASOK(biasok), .READY(ready), .ROSE(rose)
  );

  // BIASOK is pulled low at the logic between searches, so each one starts
  // from a fresh release
  calibration dut (
    .CLK(clk), .BIASOK(biasok && !power_down), .READY(ready), .ROSE(rose),
    .CODE_IN(code_in), .CODE_LOAD(code_load),
    .CODE(code), .SAMPLE(sample), .SWAP(swap), .CMP_CLK(cmp_clk), .DONE(done)
  );

  // The sensor's CLK runs only while READY is high
  real clk_hz = 10e6;

  initial begin
    forever begin
      #(0.5e9 / clk_hz);
      clk = ready ? !clk : 1'b0;
    end
  end

  // Activity counters
  int      cycles;
  int      code_moves;
  int      strobes;
  realtime done_time;
  int      done_cycles;

  always @(posedge clk) cycles++;
  always @(code) code_moves++;
  always @(posedge sample or posedge swap or posedge cmp_clk) strobes++;
  always @(posedge done) begin
    done_time = $realtime;
    done_cycles = cycles;
  end

  // First code put out after a mark
  bit         probe_armed = 1'b0;
  logic [3:0] first_probe;

  always @(code) begin
    if (probe_armed) begin
      first_probe = code;
      probe_armed = 1'b0;
    end
  end

  // Dwell of the latest pair, from the hold to the first firing
  realtime hold_time = 0;
  realtime last_dwell = 0;

  always @(negedge sample) hold_time = $realtime;

  always @(posedge cmp_clk) begin
    if (hold_time > 0) begin
      last_dwell = $realtime - hold_time;
      hold_time = 0;
    end
  end

  // Checks and cases
  int    failures = 0;
  int    cases = 0;
  string missed;

  function automatic void check(input bit passed, input string what);
    if (!passed) begin
      failures++;
      missed = {missed, " [", what, "]"};
    end
  endfunction

  function automatic void close_case(input string name, input string figures);
    cases++;
    if (missed == "")
      $display("PASS %s: %s", name, figures);
    else
      $display("FAIL %s: %s; failed:%s", name, figures, missed);
    missed = "";
  endfunction

  function automatic string plant();
    return $sformatf("%0.0f dBm into %0.0f kohm, LP and LS x%0.2f", model.dbm,
                     1e-3 * model.rload, model.lp_scale);
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  // Model's own best codes
  // At 0 dBm the best code is the one whose node settles highest with the
  // load on. At -12 dBm no code holds the node, so the best is the one whose
  // node rises fastest (falls slowest) where the search starts.
  function automatic int best_settled();
    int best = 0;
    for (int c = 1; c < 16; c++)
      if (model.settled_node(c) > model.settled_node(best)) best = c;
    return best;
  endfunction

  function automatic int best_rise(input real node);
    int best = 0;
    for (int c = 1; c < 16; c++)
      if (model.charge(c, node, 1) > model.charge(best, node, 1)) best = c;
    return best;
  endfunction

  // Local time constant of the node at a code, load on
  function automatic real node_tau(input int c, input real node);
    real slope;
    slope = (model.charge(c, node + 5e-3, 1) - model.charge(c, node - 5e-3, 1)) / 1e-2;
    return slope < 0 ? -model.cstore / slope : 1e9;
  endfunction

  // Release
  // The node is put back at its start with the logic held in reset, as after
  // a power-up, and the extra draw is set for the case.
  real     vstart;
  realtime release_time;

  task automatic power_up(input real rate, input real draw);
    power_down = 1'b1;
    code_load = 1'b0;
    clk_hz = rate;
    #10000;
    model.advance();
    model.v = vstart;
    model.v_lowest = vstart;
    model.extra_draw = draw;
    model.advance();
    power_down = 1'b0;
    release_time = $realtime;
    cycles = 0;
    done_time = 0;
    done_cycles = 0;
    hold_time = 0;
    last_dwell = 0;
  endtask

  // Wait for DONE, polled every ten CLK periods, up to the search limit or a
  // stall with READY low
  task automatic wait_done(output bit came, output bit stalled);
    realtime deadline, low_since;
    real poll;
    poll = 10e9 / clk_hz;
    deadline = $realtime + SEARCH_CYCLES * 1e9 / clk_hz;
    low_since = -1;
    stalled = 1'b0;
    while (done !== 1'b1 && $realtime < deadline && !stalled) begin
      #(poll);
      if (ready === 1'b1)
        low_since = -1;
      else if (low_since < 0)
        low_since = $realtime;
      else if ($realtime - low_since > STALL_NS)
        stalled = 1'b1;
    end
    came = done === 1'b1;
  endtask

  function automatic string search_length(input bit came);
    if (came)
      return $sformatf("DONE after %0d cycles, %.3f ms", done_cycles,
                       1e-6 * (done_time - release_time));
    return $sformatf("no DONE after %0d cycles, %.3f ms", cycles,
                     1e-6 * ($realtime - release_time));
  endfunction

  // After DONE the code holds and no strobe moves, with CLK still running
  task automatic watch_hold(output string figures);
    logic [3:0] kept;
    int moves_before, strobes_before, cycles_before;
    bit low_at_done;
    kept = code;
    low_at_done = !sample && !swap && !cmp_clk;
    moves_before = code_moves;
    strobes_before = strobes;
    cycles_before = cycles;
    #(HOLD_CYCLES * 1e9 / clk_hz);
    check(code === kept && code_moves == moves_before, "code holds after DONE");
    check(low_at_done && strobes == strobes_before && !sample && !swap && !cmp_clk,
          "SAMPLE, SWAP and CMP_CLK low after DONE");
    check(done === 1'b1, "DONE stays high");
    figures = $sformatf("hold %0d cycles, code moves %0d, strobes %0d",
                        cycles - cycles_before, code_moves - moves_before,
                        strobes - strobes_before);
  endtask

  // DONE within one code of BEST, then the hold after it
  task automatic land(input int best, output int landed, output bit came, output string hold_figures);
    bit stalled;
    wait_done(came, stalled);
    landed = code;
    check(came, stalled ? "DONE comes (stalled with READY low)" : "DONE comes");
    check(distance(landed, best) <= 1, "within one code of the best");
    if (came)
      watch_hold(hold_figures);
    else
      hold_figures = "no hold";
  endtask

  // Cases

  task automatic release_case(input real rate);
    int best, landed;
    bit came;
    string hold_figures;
    best = best_settled();
    power_up(rate, 0);
    land(best, landed, came, hold_figures);
    close_case($sformatf("release, %s, CLK %0.0f Hz", plant(), rate),
               $sformatf("code %0d, best %0d (settled %.4f V against %.4f V), %s, lowest node %.4f V, %s",
                         landed, best, model.settled_node(landed), model.settled_node(best),
                         search_length(came), model.v_lowest, hold_figures));
  endtask

  // READY's edges, caught as the model moves it
  realtime    ready_fell, ready_rose;
  int         cycles_at_fall, cycles_at_rise, moves_at_fall, moves_at_rise;
  logic [3:0] code_at_rise;

  int         ready_falls = 0;
  string      release_codes;

  always @(negedge ready) begin
    ready_falls++;
    ready_fell = $realtime;
    cycles_at_fall = cycles;
    moves_at_fall = code_moves;
  end

  always @(posedge ready) begin
    ready_rose = $realtime;
    cycles_at_rise = cycles;
    moves_at_rise = code_moves;
    code_at_rise = code;
    release_codes = {release_codes, $sformatf(" %0d", code)};
  end

  // A draw is raised after the first step, READY falls and CLK stops. The
  // node is then held below the threshold for a while, the draw is taken off
  // and the search goes on from the kept code.
  task automatic brownout_case(input real rate);
    int best, landed, kept, resumed, outage_edges;
    bit came, stalled, biasok_held, dropped;
    realtime limit, hold_until, outage;
    logic [3:0] code_back;
    real bottom;
    best = best_settled();
    power_up(rate, 0);
    ready_fell = 0;
    ready_rose = 0;

    // First step
    limit = $realtime + SEARCH_CYCLES * 1e9 / clk_hz;
    while (dut.base == 4'd8 && done !== 1'b1 && $realtime < limit) #(1e9 / clk_hz);
    #(40e9 / clk_hz);
    kept = dut.base;
    check(kept != 8 && done !== 1'b1, "search stepped off the reset code");

    // Outage
    model.advance();
    model.extra_draw = OUTAGE_DRAW;
    limit = $realtime + 5e6;
    biasok_held = 1'b1;
    while (model.v > OUTAGE_FLOOR && $realtime < limit) begin
      #100;
      model.advance();
      if (biasok !== 1'b1) biasok_held = 1'b0;
    end
    dropped = ready !== 1'b1;
    check(dropped, "READY falls under the draw");
    check(code === 4'(kept), "CODE keeps its value with READY low");

    // Held at the floor for OUTAGE_CYCLES of the stopped CLK, then released
    bottom = model.v;
    model.extra_draw += model.charge(model.code_now, model.v, 0);
    hold_until = $realtime + OUTAGE_CYCLES * 1e9 / clk_hz;
    while ($realtime < hold_until) begin
      #100;
      model.advance();
      if (biasok !== 1'b1) biasok_held = 1'b0;
      if (model.v < bottom) bottom = model.v;
    end
    model.extra_draw = 0;
    probe_armed = 1'b1;

    // Recovery
    limit = $realtime + 5e6;
    while (ready !== 1'b1 && $realtime < limit) begin
      #100;
      model.advance();
      if (biasok !== 1'b1) biasok_held = 1'b0;
    end
    #1;
    outage = ready_rose - ready_fell;
    outage_edges = cycles_at_rise - cycles_at_fall;
    code_back = code_at_rise;
    check(biasok_held, "BIASOK stays high through the outage");
    check(ready === 1'b1, "READY rises once the draw is off");
    check(outage_edges == 0, "CLK stops while READY is low");
    check(moves_at_rise == moves_at_fall + 1 && code_back === 4'(kept),
          "CODE goes to the kept code and holds through the outage");

    wait_done(came, stalled);
    landed = code;
    resumed = probe_armed ? -1 : first_probe;
    probe_armed = 1'b0;
    check(resumed == ((kept == 0) ? 0 : (kept == 15) ? 13 : kept - 1),
          "search resumes around the kept code");
    check(came, stalled ? "DONE comes (stalled with READY low)" : "DONE comes");
    check(distance(landed, best) <= 1, "within one code of the best");
    close_case($sformatf("brown-out, %s, CLK %0.0f Hz", plant(), rate),
               $sformatf("kept %0d, READY low %.1f us with %0d CLK edges (node down to %.3f V), code %0d at READY's rise, first probe after %0d, code %0d, best %0d, %s",
                         kept, 1e-3 * outage, outage_edges, bottom, code_back, resumed,
                         landed, best, search_length(came)));
  endtask

  // A stored code is loaded at release, then BIASOK falls with the node
  task automatic load_case(input real rate, input int stored);
    int best, landed, start;
    bit came, stalled;
    realtime limit;
    best = best_settled();
    power_up(rate, 0);
    #(2e9 / clk_hz);
    code_in = 4'(stored);
    code_load = 1'b1;
    #(4e9 / clk_hz);
    probe_armed = 1'b1;
    code_load = 1'b0;
    wait_done(came, stalled);
    landed = code;
    start = probe_armed ? -1 : first_probe;
    probe_armed = 1'b0;
    check(start == stored - 1, "search starts around the stored code");
    check(came, stalled ? "DONE comes (stalled with READY low)" : "DONE comes");
    check(distance(landed, best) <= 1, "within one code of the best");

    // BIASOK low, from a draw that takes the node below its threshold
    model.advance();
    model.extra_draw = OUTAGE_DRAW;
    limit = $realtime + 5e6;
    while (biasok === 1'b1 && $realtime < limit) begin
      #100;
      model.advance();
    end
    #10;
    check(biasok !== 1'b1 && code === 4'd8, "BIASOK low returns CODE to 8");
    check(done === 1'b0, "BIASOK low clears DONE");
    close_case($sformatf("stored code, %s, CLK %0.0f Hz", plant(), rate),
               $sformatf("stored %0d, first probe %0d, code %0d, best %0d, %s, code %0d with BIASOK low at %.3f V",
                         stored, start, landed, best, search_length(came), code, model.v));
    model.advance();
    model.extra_draw = 0;
  endtask

  // A plant whose reset code cannot hold the load: every release at it ends
  // in a brown-out before the search can move, so the base code must walk
  // the coarse sequence, with CLK stopped, until a release holds the load,
  // and the search must climb from there to within one code of the best
  task automatic coarse_case(input real rate);
    int best, landed, falls_before;
    bit came;
    string hold_figures;
    best = best_settled();
    check(model.settled_node(8) < model.vth_fall, "the reset code browns out on this plant");
    power_up(rate, 0);
    falls_before = ready_falls;
    release_codes = "";
    land(best, landed, came, hold_figures);
    check(ready_falls > falls_before, "release repeats at least once");
    close_case($sformatf("reset code browns out, %s, CLK %0.0f Hz", plant(), rate),
               $sformatf("reset code settles at %.4f V against the falling threshold %.4f V, %0d brown-outs after release, codes at each release after them:%s, code %0d, best %0d (settled %.4f V), %s, %s",
                         model.settled_node(8), model.vth_fall, ready_falls - falls_before,
                         release_codes, landed, best, model.settled_node(best),
                         search_length(came), hold_figures));
  endtask

  // At -12 dBm every code drains the node, so a source into the node holds it
  // where it started at the best code, and the other codes drift off it with
  // the node's own time constant. The run starts the node at 1.2 V, since
  // from 0.9 V to 1.1 V the IP's own draw falls as the node rises and no
  // code holds the node there.
  task automatic dwell_case(input real rate);
    int best, landed;
    bit came, stalled;
    real source, tau, tau_local;
    model.advance();
    model.extra_draw = 0;
    best = best_rise(vstart);
    source = -model.charge(best, vstart, 1);
    tau_local = node_tau(best, vstart);
    tau = model.rload * model.cstore;
    if (tau_local > tau) tau = tau_local;
    power_up(rate, -source);
    wait_done(came, stalled);
    landed = code;
    check(came, stalled ? "DONE comes (stalled with READY low)" : "DONE comes");
    check(model.v_lowest > model.vth_fall, "no brown-out");
    check(last_dwell * 1e-9 >= DWELL_TAUS * tau, "dwell at DONE covers the node's time constants");
    check(distance(landed, best) <= 1, "within one code of the best");
    close_case($sformatf("long dwell, %s, node from %.2f V with %.3f uA into it, CLK %0.0f Hz",
                         plant(), vstart, 1e6 * source, rate),
               $sformatf("code %0d, best %0d (node falls %.2f mV/ms there against %.2f mV/ms at code 8), dwell at DONE %.3f ms, %.1f times tau %.3f ms (local %.3f ms), %s, node down to %.4f V",
                         landed, best, -model.charge(landed, vstart, 1) / model.cstore,
                         -model.charge(8, vstart, 1) / model.cstore,
                         1e-6 * last_dwell, 1e-9 * last_dwell / tau, 1e3 * tau, 1e3 * tau_local,
                         search_length(came), model.v_lowest));
  endtask

  // Each run sets its plant with the model's plusargs and picks its cases
  initial begin
    int stored;
    real rate;
    #1;
    if (!$value$plusargs("vstart=%f", vstart)) vstart = model.vth_rise;
    if (!$value$plusargs("stored=%d", stored)) stored = 1;

    if ($test$plusargs("release")) begin
      release_case(32768);
      release_case(10e6);
    end
    if ($test$plusargs("coarse")) begin
      coarse_case(32768);
      coarse_case(10e6);
    end
    if ($value$plusargs("brownout=%f", rate)) brownout_case(rate);
    if ($value$plusargs("load=%f", rate)) load_case(rate, stored);
    if ($value$plusargs("dwell=%f", rate)) dwell_case(rate);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

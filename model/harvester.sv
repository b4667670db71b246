`timescale 1ns / 1ps

// Real-number model of the Boxtide front end and the blocks the search talks to.
// The 50 ohm source, Cser and the transformer are solved as phasors at the
// carrier, loaded by the core: the bank's small-signal admittance at the code,
// plus the rectifier's large-signal excess over it, which depends on the
// secondary's amplitude and VSTORE. The rectifier's DC current charges the
// 1 nF node against the load and the IP's own draw. The detector releases the
// load between its two thresholds, and the comparator compares the node with
// its held sample at the firing threshold of the SWAP state in use. Every value
// comes from the table file that the model bench writes from block runs at
// the corner (+tables=FILE); the operating point comes from plusargs.
module harvester_model (
  input  logic [3:0] CODE,
  input  logic       SAMPLE,
  input  logic       SWAP,
  input  logic       CMP_CLK,
  output logic       BIASOK,
  output logic       READY,
  output logic       ROSE
);

  localparam real PI = 3.14159265358979;
  localparam int NODES = 8;
  localparam int MAX_RECT = 64;
  localparam int MAX_OWN = 16;

  // Node voltage grid of the charging curves
  localparam int NV = 81;
  localparam real V_LOW = 0.0;
  localparam real V_STEP = 0.02;

  // Network, from the table file
  real f0, rsrc, cser, cpri, lp, ls, mutual, rp, rs, cs, cssub, cwd, cwu, cstore;

  // Core: bank per code, and the rectifier's large-signal excess over its own
  // small-signal admittance
  real bank_g[0:15], bank_c[0:15];
  int  rect_amps, rect_vs;
  real rect_amp[0:MAX_RECT-1], rect_v[0:MAX_RECT-1];
  real rect_g[0:MAX_RECT-1], rect_c[0:MAX_RECT-1], rect_idc[0:MAX_RECT-1];

  // IP's own draw against the node, detector and comparator
  int  own_points;
  real own_v[0:MAX_OWN-1], own_i[0:MAX_OWN-1];
  real vth_rise, vth_fall, v_biasok;
  real fire_low, fire_high;

  // Operating point
  real dbm, rload, lp_scale, ls_scale, vstart;
  real vsrc;

  // Charging current into the 1 nF at each code, load off and on
  real charge_off[0:16*NV-1], charge_on[0:16*NV-1];

  // State. A testbench may add a draw on the node (A), calling advance()
  // first so that the change starts at the present time.
  real v, v_held, t_last, v_lowest;
  real extra_draw = 0;
  int  code_now;
  bit  ready_state;

  // Phasor solve, matrix in real and imaginary parts
  real mr[0:NODES*NODES-1], mi[0:NODES*NODES-1];
  real br[0:NODES-1], bi[0:NODES-1];
  real xr[0:NODES-1], xi[0:NODES-1];

  // Results of the last solve
  real amp_solved, pin_solved, zin_re, zin_im, pload_solved;

  // Table file

  function automatic void fail(input string message);
    $display("MODEL ERROR %s", message);
    $fatal(1);
  endfunction

  // A word whose first character is '#' starts a comment to the end of the line
  function automatic bit is_comment(input logic [8*16-1:0] word);
    int k;
    for (k = 15; k >= 0; k--)
      if (word[8*k +: 8] != 8'h00) return word[8*k +: 8] == "#";
    return 0;
  endfunction

  task automatic read_tables(input string path);
    int fd, got, i;
    logic [8*16-1:0] key;
    logic [8*256-1:0] line;
    real a, b, c, d, e;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    rect_amps = 0;
    rect_vs = 0;
    own_points = 0;
    f0 = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s", key);
      if (got != 1) break;
      if (is_comment(key)) begin
        void'($fgets(line, fd));
        continue;
      end
      case (key)
        "f0": got = $fscanf(fd, "%f", f0);
        "rsrc": got = $fscanf(fd, "%f", rsrc);
        "cser": got = $fscanf(fd, "%f", cser);
        "cpri": got = $fscanf(fd, "%f", cpri);
        "lp": got = $fscanf(fd, "%f", lp);
        "ls": got = $fscanf(fd, "%f", ls);
        "mutual": got = $fscanf(fd, "%f", mutual);
        "rp": got = $fscanf(fd, "%f", rp);
        "rs": got = $fscanf(fd, "%f", rs);
        "cs": got = $fscanf(fd, "%f", cs);
        "cssub": got = $fscanf(fd, "%f", cssub);
        "cwd": got = $fscanf(fd, "%f", cwd);
        "cwu": got = $fscanf(fd, "%f", cwu);
        "cstore": got = $fscanf(fd, "%f", cstore);
        "vth_rise": got = $fscanf(fd, "%f", vth_rise);
        "vth_fall": got = $fscanf(fd, "%f", vth_fall);
        "v_biasok": got = $fscanf(fd, "%f", v_biasok);
        "fire_low": got = $fscanf(fd, "%f", fire_low);
        "fire_high": got = $fscanf(fd, "%f", fire_high);
        "bank": begin
          got = $fscanf(fd, "%d %f %f", i, a, b);
          if (got != 3 || i < 0 || i > 15) fail("bad bank line");
          bank_g[i] = a;
          bank_c[i] = b;
          got = 1;
        end
        "rect_grid": begin
          got = $fscanf(fd, "%d %d", rect_amps, rect_vs);
          if (got != 2 || rect_amps * rect_vs > MAX_RECT) fail("bad rect grid");
          for (i = 0; i < rect_amps * rect_vs; i++) begin
            got = $fscanf(fd, "%f %f %f %f %f", a, b, c, d, e);
            if (got != 5) fail("short rect table");
            rect_amp[i] = a;
            rect_v[i] = b;
            rect_g[i] = c;
            rect_c[i] = d;
            rect_idc[i] = e;
          end
          got = 1;
        end
        "own": begin
          got = $fscanf(fd, "%f %f", a, b);
          if (got != 2 || own_points >= MAX_OWN) fail("bad own line");
          own_v[own_points] = a;
          own_i[own_points] = b;
          own_points++;
        end
        default: fail({"unknown key ", key});
      endcase
      if (got != 1 && got != 2) fail({"bad value after ", key});
    end
    $fclose(fd);
    if (f0 <= 0 || rect_amps < 2 || rect_vs < 2 || own_points < 2)
      fail("incomplete table file");
  endtask

  // Linear interpolation, clamped at the ends

  function automatic real own_draw(input real node);
    int k;
    if (node <= own_v[0]) return own_i[0] * node / own_v[0];
    for (k = 1; k < own_points; k++)
      if (node <= own_v[k])
        return own_i[k-1] + (own_i[k] - own_i[k-1]) * (node - own_v[k-1]) / (own_v[k] - own_v[k-1]);
    return own_i[own_points-1];
  endfunction

  // Bilinear over the rectifier grid (amplitude major); which: 0 g, 1 c, 2 DC current
  function automatic real rect_at(input real amp, input real node, input int which);
    int ia, iv, k00;
    real fa, fv, q00, q01, q10, q11;
    ia = 0;
    while (ia < rect_amps - 2 && amp > rect_amp[(ia + 1) * rect_vs]) ia++;
    iv = 0;
    while (iv < rect_vs - 2 && node > rect_v[iv + 1]) iv++;
    fa = (amp - rect_amp[ia * rect_vs]) / (rect_amp[(ia + 1) * rect_vs] - rect_amp[ia * rect_vs]);
    fv = (node - rect_v[iv]) / (rect_v[iv + 1] - rect_v[iv]);
    if (fa < 0) fa = 0;
    if (fa > 1) fa = 1;
    // VSTORE is extrapolated, since the node can pass the grid's ends
    k00 = ia * rect_vs + iv;
    case (which)
      0: begin q00 = rect_g[k00]; q01 = rect_g[k00+1]; q10 = rect_g[k00+rect_vs]; q11 = rect_g[k00+rect_vs+1]; end
      1: begin q00 = rect_c[k00]; q01 = rect_c[k00+1]; q10 = rect_c[k00+rect_vs]; q11 = rect_c[k00+rect_vs+1]; end
      default: begin q00 = rect_idc[k00]; q01 = rect_idc[k00+1]; q10 = rect_idc[k00+rect_vs]; q11 = rect_idc[k00+rect_vs+1]; end
    endcase
    return (1 - fa) * ((1 - fv) * q00 + fv * q01) + fa * ((1 - fv) * q10 + fv * q11);
  endfunction

  // Phasor network

  function automatic void stamp(input int a, input int b, input real g, input real susceptance);
    if (a >= 0) begin mr[a*NODES+a] += g; mi[a*NODES+a] += susceptance; end
    if (b >= 0) begin mr[b*NODES+b] += g; mi[b*NODES+b] += susceptance; end
    if (a >= 0 && b >= 0) begin
      mr[a*NODES+b] -= g; mi[a*NODES+b] -= susceptance;
      mr[b*NODES+a] -= g; mi[b*NODES+a] -= susceptance;
    end
  endfunction

  // Gaussian elimination with partial pivoting
  function automatic void solve_matrix();
    int row, col, k, pivot;
    real best, size, fr, fi, tr, ti, den;
    for (col = 0; col < NODES; col++) begin
      pivot = col;
      best = 0;
      for (row = col; row < NODES; row++) begin
        size = mr[row*NODES+col] ** 2 + mi[row*NODES+col] ** 2;
        if (size > best) begin best = size; pivot = row; end
      end
      if (best == 0) fail("singular network");
      if (pivot != col) begin
        for (k = 0; k < NODES; k++) begin
          tr = mr[col*NODES+k]; mr[col*NODES+k] = mr[pivot*NODES+k]; mr[pivot*NODES+k] = tr;
          ti = mi[col*NODES+k]; mi[col*NODES+k] = mi[pivot*NODES+k]; mi[pivot*NODES+k] = ti;
        end
        tr = br[col]; br[col] = br[pivot]; br[pivot] = tr;
        ti = bi[col]; bi[col] = bi[pivot]; bi[pivot] = ti;
      end
      for (row = col + 1; row < NODES; row++) begin
        den = mr[col*NODES+col] ** 2 + mi[col*NODES+col] ** 2;
        fr = (mr[row*NODES+col] * mr[col*NODES+col] + mi[row*NODES+col] * mi[col*NODES+col]) / den;
        fi = (mi[row*NODES+col] * mr[col*NODES+col] - mr[row*NODES+col] * mi[col*NODES+col]) / den;
        for (k = col; k < NODES; k++) begin
          mr[row*NODES+k] -= fr * mr[col*NODES+k] - fi * mi[col*NODES+k];
          mi[row*NODES+k] -= fr * mi[col*NODES+k] + fi * mr[col*NODES+k];
        end
        br[row] -= fr * br[col] - fi * bi[col];
        bi[row] -= fr * bi[col] + fi * br[col];
      end
    end
    for (row = NODES - 1; row >= 0; row--) begin
      tr = br[row];
      ti = bi[row];
      for (k = row + 1; k < NODES; k++) begin
        tr -= mr[row*NODES+k] * xr[k] - mi[row*NODES+k] * xi[k];
        ti -= mr[row*NODES+k] * xi[k] + mi[row*NODES+k] * xr[k];
      end
      den = mr[row*NODES+row] ** 2 + mi[row*NODES+row] ** 2;
      xr[row] = (tr * mr[row*NODES+row] + ti * mi[row*NODES+row]) / den;
      xi[row] = (ti * mr[row*NODES+row] - tr * mi[row*NODES+row]) / den;
    end
  endfunction

  // Nodes: 0 RFIN, 1 primary, 2 primary loss, 3 SECP, 4 secondary loss,
  // 5 SECN; 6 and 7 are the currents of LP and LS. RFGND is ground. The
  // source drives RFIN with VS behind its 50 ohm, and G_LOAD and C_LOAD sit
  // across the secondary.
  function automatic void build_network(input real g_load, input real c_load, input real vs);
    real w, lp_now, ls_now, m_now;
    int k;
    w = 2 * PI * f0;
    lp_now = lp * lp_scale;
    ls_now = ls * ls_scale;
    m_now = mutual * $sqrt(lp_scale * ls_scale);
    for (k = 0; k < NODES * NODES; k++) begin mr[k] = 0; mi[k] = 0; end
    for (k = 0; k < NODES; k++) begin br[k] = 0; bi[k] = 0; end

    // Source behind its 50 ohm, as a current into RFIN
    stamp(0, -1, 1 / rsrc, 0);
    br[0] = vs / rsrc;

    stamp(0, 1, 0, w * cser);
    stamp(1, -1, 0, w * cpri);
    stamp(2, -1, 1 / (rp * lp_scale), 0);
    stamp(4, 5, 1 / (rs * ls_scale), 0);
    stamp(3, 5, 0, w * cs);
    stamp(3, -1, 0, w * cssub);
    stamp(5, -1, 0, w * cssub);
    stamp(1, 3, 0, w * cwd);
    stamp(5, -1, 0, w * cwu);
    stamp(3, 5, g_load, w * c_load);

    // Coupled windings
    mr[1*NODES+6] += 1; mr[2*NODES+6] -= 1;
    mr[3*NODES+7] += 1; mr[4*NODES+7] -= 1;
    mr[6*NODES+1] = 1; mr[6*NODES+2] = -1;
    mi[6*NODES+6] = -w * lp_now; mi[6*NODES+7] = -w * m_now;
    mr[7*NODES+3] = 1; mr[7*NODES+4] = -1;
    mi[7*NODES+6] = -w * m_now; mi[7*NODES+7] = -w * ls_now;
  endfunction

  // The whole network with its load: the secondary amplitude, the power
  // into RFIN and the input impedance
  function automatic void solve_network(input real g_load, input real c_load);
    real iin_re, iin_im, den, dr, di;
    build_network(g_load, c_load, vsrc);
    solve_matrix();

    dr = xr[3] - xr[5];
    di = xi[3] - xi[5];
    amp_solved = $sqrt(dr * dr + di * di);
    iin_re = (vsrc - xr[0]) / rsrc;
    iin_im = -xi[0] / rsrc;
    pin_solved = 0.5 * (xr[0] * iin_re + xi[0] * iin_im);
    den = iin_re * iin_re + iin_im * iin_im;
    zin_re = (xr[0] * iin_re + xi[0] * iin_im) / den;
    zin_im = (xi[0] * iin_re - xr[0] * iin_im) / den;
    pload_solved = 0.5 * g_load * amp_solved * amp_solved;
  endfunction

  // Thevenin equivalent of the network at the secondary, per volt of
  // source: E is the open-circuit voltage from SECP to SECN, Z the impedance
  // seen there with the source at 0 V. The network is linear, so a load Y
  // across the secondary sees vsrc * E / (1 + Z * Y), as the whole solve
  // gives. Solved again whenever LP or LS is scaled anew.
  real th_er, th_ei, th_zr, th_zi;
  real th_lp_scale = 0, th_ls_scale = 0;

  function automatic void thevenin();
    build_network(0, 0, 1);
    solve_matrix();
    th_er = xr[3] - xr[5];
    th_ei = xi[3] - xi[5];
    // One ampere into SECP and out of SECN
    build_network(0, 0, 0);
    br[3] = 1;
    br[5] = -1;
    solve_matrix();
    th_zr = xr[3] - xr[5];
    th_zi = xi[3] - xi[5];
    th_lp_scale = lp_scale;
    th_ls_scale = ls_scale;
  endfunction

  // Secondary amplitude with G_LOAD and C_LOAD across it
  function automatic real port_amplitude(input real g_load, input real c_load);
    real b, dr, di;
    if (lp_scale != th_lp_scale || ls_scale != th_ls_scale) thevenin();
    b = 2 * PI * f0 * c_load;
    dr = 1 + th_zr * g_load - th_zi * b;
    di = th_zr * b + th_zi * g_load;
    return vsrc * $sqrt((th_er * th_er + th_ei * th_ei) / (dr * dr + di * di));
  endfunction

  // Secondary amplitude at a code and node voltage. The rectifier's excess
  // admittance follows the amplitude, so the amplitude is repeated to a
  // fixed point by the secant, from the last amplitude found.
  real amp_guess = 0.5;

  function automatic real secondary_amplitude(input int code, input real node);
    real amp, last, next, error, last_error;
    int pass;
    amp = amp_guess;
    last = 0;
    last_error = 0;
    for (pass = 0; pass < 60; pass++) begin
      amp_solved = port_amplitude(bank_g[code] + rect_at(amp, node, 0), bank_c[code] + rect_at(amp, node, 1));
      error = amp_solved - amp;
      if (error * error < 1e-12) break;
      if (pass == 0 || error == last_error)
        next = amp + 0.5 * error;
      else
        next = amp - error * (amp - last) / (error - last_error);
      if (next < 0.5 * amp) next = 0.5 * amp;
      if (next > 2 * amp) next = 2 * amp;
      last = amp;
      last_error = error;
      amp = next;
    end
    amp_guess = amp;
    return amp;
  endfunction

  // The operating point at a code and node: the amplitude's fixed point,
  // then the whole network at it, which sets amp_solved, pin_solved and the
  // input impedance
  function automatic real operating_point(input int code, input real node);
    real amp;
    amp = secondary_amplitude(code, node);
    solve_network(bank_g[code] + rect_at(amp, node, 0), bank_c[code] + rect_at(amp, node, 1));
    return amp;
  endfunction

  // DC current of the rectifier into the node
  function automatic real rectifier_current(input int code, input real node);
    return rect_at(secondary_amplitude(code, node), node, 2);
  endfunction

  function automatic real return_loss_db();
    real gr, gi, den;
    den = (zin_re + rsrc) ** 2 + zin_im ** 2;
    gr = ((zin_re - rsrc) * (zin_re + rsrc) + zin_im * zin_im) / den;
    gi = (zin_im * (zin_re + rsrc) - (zin_re - rsrc) * zin_im) / den;
    return -10 * $log10(gr * gr + gi * gi);
  endfunction

  // Charging curves, tabulated once for the operating point
  task automatic tabulate();
    int code, k;
    real node, current;
    for (code = 0; code < 16; code++)
      for (k = 0; k < NV; k++) begin
        node = V_LOW + k * V_STEP;
        current = rectifier_current(code, node) - own_draw(node);
        charge_off[code*NV+k] = current;
        charge_on[code*NV+k] = current - node / rload;
      end
  endtask

  function automatic real charge(input int code, input real node, input bit load_on);
    real position, f;
    int k;
    position = (node - V_LOW) / V_STEP;
    k = $rtoi($floor(position));
    if (k < 0) k = 0;
    if (k > NV - 2) k = NV - 2;
    f = position - k;
    if (load_on)
      return (1 - f) * charge_on[code*NV+k] + f * charge_on[code*NV+k+1] - extra_draw;
    return (1 - f) * charge_off[code*NV+k] + f * charge_off[code*NV+k+1] - extra_draw;
  endfunction

  // Node where the charging current vanishes with the load on, by bisection
  function automatic real settled_node(input int code);
    real low, high, middle;
    int pass;
    low = V_LOW;
    high = V_LOW + (NV - 1) * V_STEP;
    if (charge(code, low, 1) <= 0) return low;
    if (charge(code, high, 1) >= 0) return high;
    for (pass = 0; pass < 40; pass++) begin
      middle = 0.5 * (low + high);
      if (charge(code, middle, 1) > 0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Node integration
  // The node is advanced on demand, with the code held since the last call.
  // Each step takes the charging current as linear in the node over the step,
  // and steps are kept below one local time constant.
  task automatic advance();
    real t_now, current, slope, tau, step, offset;
    t_now = $realtime * 1e-9;
    while (t_last < t_now) begin
      current = charge(code_now, v, ready_state);
      slope = (charge(code_now, v + 1e-3, ready_state) - current) / 1e-3;
      step = t_now - t_last;
      if (slope < -1e-15) begin
        // Within a millivolt of where the node heads, the rest is one step
        tau = -cstore / slope;
        offset = current / -slope;
        if ((offset > 1e-3 || offset < -1e-3) && step > 0.5 * tau) step = 0.5 * tau;
        v += offset * (1 - $exp(-step / tau));
      end else begin
        if (current * step / cstore > 5e-3) step = 5e-3 * cstore / current;
        if (current * step / cstore < -5e-3) step = -5e-3 * cstore / current;
        v += current * step / cstore;
      end
      t_last += step;
    end
    if (v < v_lowest && ready_state) v_lowest = v;

    // Detector and reference
    if (ready_state && v < vth_fall) ready_state = 0;
    else if (!ready_state && v > vth_rise) ready_state = 1;
    BIASOK = v > v_biasok;
    READY = ready_state && BIASOK;
  endtask

  // Time for the node to move by a millivolt on its present course, from
  // 10 ns up to 1 ms, so that a node that has all but settled is still seen
  // within a millisecond once something moves it
  function automatic real poll_interval();
    real rate;
    rate = charge(code_now, v, ready_state) / cstore;
    if (rate < 0) rate = -rate;
    if (rate < 1.0) return 1e-3;
    if (1e-3 / rate < 1e-8) return 1e-8;
    return 1e-3 / rate;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("tables=%s", path)) fail("no +tables=FILE");
    read_tables(path);
    if (!$value$plusargs("dbm=%f", dbm)) fail("no +dbm");
    if (!$value$plusargs("rload=%f", rload)) fail("no +rload");
    if (!$value$plusargs("lp_scale=%f", lp_scale)) lp_scale = 1;
    if (!$value$plusargs("ls_scale=%f", ls_scale)) ls_scale = 1;
    if (!$value$plusargs("vstart=%f", vstart)) vstart = vth_rise;
    vsrc = $sqrt(8 * rsrc * 1e-3 * 10 ** (dbm / 10));
    tabulate();

    // Released: the node at its start, READY high, the reset code on the bank
    v = vstart;
    v_held = v;
    v_lowest = v;
    t_last = 0;
    code_now = 8;
    ready_state = v >= vth_fall;
    ROSE = 0;

    // BIASOK has been low until the node came up, which reset the logic
    BIASOK = 0;
    READY = 0;
  end

  // Polling, so that the detector sees the node within a millivolt. Between
  // events the code and load are fixed and the node follows a smooth course.
  always begin
    #(1e9 * poll_interval());
    advance();
  end

  always @(CODE) begin
    advance();
    code_now = CODE;
  end

  always @(negedge SAMPLE) begin
    advance();
    v_held = v;
  end

  // Decision a nanosecond after the firing edge; ROSE keeps its sense in both
  // SWAP states, at that state's firing threshold
  always @(posedge CMP_CLK) begin
    advance();
    ROSE <= #1 (v - v_held) > (SWAP ? fire_high : fire_low);
  end

endmodule

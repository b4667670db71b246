`timescale 1ns / 1ps

// Hill-climbing search for the tuning code. Around the current code c it tracks
// VSTORE at c-1 for one dwell and compares c+1 against that sample after a
// second dwell, firing the comparator twice with the inputs swapped, then does
// the same with c+1 held and c-1 compared. The code steps only when the second
// pair reads the opposite of the first, and a tie or a drift (both pairs alike)
// doubles the dwell instead, from 32 up to 65536 CLK cycles, as does a step that
// would reverse the last one. A tie, drift or reversal at the longest dwell, or
// a step onto a range end, raises DONE with the best code on CODE. BIASOK low
// resets everything and READY low keeps only the code. A READY fall before the
// search has moved its base since the release moves the base along a coarse
// sequence (8, 14, 3, 11) with no CLK, so repeated releases reach a code that
// holds the load, and the search climbs from there.
module calibration #(
  parameter int SWAP_SETTLE = 8
) (
  input  logic       CLK,
  input  logic       BIASOK,
  input  logic       READY,
  input  logic       ROSE,
  input  logic [3:0] CODE_IN,
  input  logic       CODE_LOAD,
  output logic [3:0] CODE,
  output logic       SAMPLE,
  output logic       SWAP,
  output logic       CMP_CLK,
  output logic       DONE
);

  typedef enum logic [2:0] {
    IDLE,
    TRACK,
    DWELL,
    FIRE,
    FINISHED
  } state_t;

  // Dwell range, as log2 of CLK cycles
  // The logic cannot tell the CLK rate (32 kHz to 10 MHz), so it doubles the
  // dwell until a verdict comes rather than settling on time. The longest
  // covers five time constants of the slowest node (1 nF into 1 Mohm) at
  // 10 MHz and is 2 s at 32 kHz.
  localparam int MIN_DWELL_LOG = 5;
  localparam int MAX_DWELL_LOG = 16;

  // Firing pair, in cycles from the start of FIRE
  localparam int FIRST_FIRE = 0;
  localparam int FIRST_READ = 2;
  localparam int SECOND_FIRE = FIRST_READ + SWAP_SETTLE;
  localparam int SECOND_READ = SECOND_FIRE + 2;

  wire        power_reset_n;
  wire        search_reset_n;
  wire        code_load_n;
  wire        coarse_reset_n;
  logic       clock_enable;
  logic       clock_enable_latched;
  logic       gated_clk;

  logic [3:0] base;
  logic [3:0] current;
  logic [1:0] coarse;
  logic [1:0] taken;
  logic [3:0] coarse_code;
  logic       stepped;
  state_t     state;
  logic [15:0] count;
  logic [4:0] dwell_log;
  logic       probe_low;
  logic       probe_high;
  logic       reverse;
  logic       first_rose;
  logic       forward_rose;
  logic       moved;
  logic       moved_up;

  logic [3:0] center;
  logic [15:0] dwell_last;
  logic       decided;
  logic       tie;
  logic       both_rose;
  logic       verdict;
  logic       reversed;
  logic       at_end;
  logic       longest;

  // Both resets pass through a gate, so a reset held low from time zero still
  // gives the flops an edge (x to 0) in simulation. A plain assign of a port
  // is merged with it and gives none. The token delay puts that edge after
  // time zero, once the flops wait for it, because a port that is low from its
  // declaration gives the gate no event and the gate's own x to 0 can come
  // first. Synthesis drops the delay.
  buf #1 power_reset_buffer (power_reset_n, BIASOK);
  and #1 search_reset_gate (search_reset_n, BIASOK, READY);
  not #1 code_load_inverter (code_load_n, CODE_LOAD);
  and #1 coarse_reset_gate (coarse_reset_n, BIASOK, code_load_n);

  // Clock gate
  // The enable is latched while CLK is low, so gated_clk carries only whole
  // pulses. The search reset clears it through D rather than through the
  // latch enable. Yosys folds an if (!reset) branch into the enable, and a
  // release with CLK stopped high then raced D against the closing latch,
  // giving the flops an edge just out of reset.
  assign clock_enable = (!DONE || CODE_LOAD) && search_reset_n;

  always_latch begin
    if (!CLK)
      clock_enable_latched = clock_enable;
  end

  assign gated_clk = CLK & clock_enable_latched;

  // Coarse sequence, stepped on each READY fall that comes before the search
  // has moved its base since the release (a code that browns out at once, or
  // whose first probe does). READY falls only while the sensor is off, so CLK
  // is stopped then, and the step must not wait for it. One of the four codes
  // sits within two codes of any best code in 1 to 15, close enough to hold
  // the load where the reset code cannot. Code 14 comes first: the best code
  // moves up the bank when the coil comes out small and at the fast hot
  // corner, where the reset code fails first. stepped is stable at READY's
  // fall: it moves only on a decision, two CLK cycles after a firing.
  always_comb begin
    case (coarse)
      2'd0: coarse_code = 4'd8;
      2'd1: coarse_code = 4'd14;
      2'd2: coarse_code = 4'd3;
      default: coarse_code = 4'd11;
    endcase
  end

  // A stored code clears the sequence, so CODE_LOAD alone sets the code even
  // where BIASOK never reset the logic
  always_ff @(negedge READY or negedge coarse_reset_n) begin
    if (!coarse_reset_n)
      coarse <= 2'd0;
    else if (!stepped)
      coarse <= coarse + 2'd1;
  end

  // The base in use: the kept base while it was taken at this coarse step,
  // else the coarse code, until the first CLK after release copies it in
  assign current = (taken == coarse) ? base : coarse_code;

  // Code under test
  // The search runs on a center kept in 1..14, so both neighbours exist.
  assign center = (current == 4'd0) ? 4'd1 : (current == 4'd15) ? 4'd14 : current;
  assign CODE = probe_low ? center - 4'd1 : probe_high ? center + 4'd1 : current;

  // Verdict of the pairs
  // The second pair compares c-1 against a held c+1, so it reads the opposite
  // of the first when the codes decide. Both alike means the node was still
  // moving the same way at either code, which a short dwell gives at -12 dBm.
  assign dwell_last = 16'((17'd1 << dwell_log) - 17'd1);
  assign decided = state == FIRE && count == 16'(SECOND_READ);
  assign tie = first_rose != ROSE;
  assign both_rose = first_rose && ROSE;
  assign verdict = reverse && !tie && both_rose != forward_rose;
  assign reversed = moved && moved_up != forward_rose;
  assign at_end = forward_rose ? center == 4'd14 : center == 4'd1;
  assign longest = dwell_log == 5'(MAX_DWELL_LOG);

  // Base code, kept through a brown-out once the search has moved it
  // At a range end the last step still lands on 0 or 15, the better end code.
  // A finished search counts as moved, so a brown-out after DONE keeps its code.
  always_ff @(posedge gated_clk or negedge power_reset_n) begin
    if (!power_reset_n) begin
      base <= 4'd8;
      taken <= 2'd0;
      stepped <= 1'b0;
    end else if (CODE_LOAD) begin
      base <= CODE_IN;
      taken <= 2'd0;
    end else if (state == IDLE) begin
      base <= current;
      taken <= coarse;
      stepped <= 1'b0;
    end else if (decided && verdict && !reversed) begin
      base <= forward_rose ? center + 4'd1 : center - 4'd1;
      stepped <= 1'b1;
    end else if (decided && (reverse || tie) && (verdict ? (reversed ? longest : at_end) : longest)) begin
      stepped <= 1'b1;
    end
  end

  // Search
  always_ff @(posedge gated_clk or negedge search_reset_n) begin
    if (!search_reset_n) begin
      state <= IDLE;
      count <= '0;
      dwell_log <= 5'(MIN_DWELL_LOG);
      probe_low <= 1'b0;
      probe_high <= 1'b0;
      reverse <= 1'b0;
      first_rose <= 1'b0;
      forward_rose <= 1'b0;
      moved <= 1'b0;
      moved_up <= 1'b0;
      SAMPLE <= 1'b0;
      SWAP <= 1'b0;
      CMP_CLK <= 1'b0;
      DONE <= 1'b0;
    end else if (CODE_LOAD) begin
      state <= IDLE;
      count <= '0;
      dwell_log <= 5'(MIN_DWELL_LOG);
      probe_low <= 1'b0;
      probe_high <= 1'b0;
      reverse <= 1'b0;
      moved <= 1'b0;
      SAMPLE <= 1'b0;
      SWAP <= 1'b0;
      CMP_CLK <= 1'b0;
      DONE <= 1'b0;
    end else begin
      count <= count + 16'd1;

      case (state)
        IDLE: begin
          state <= TRACK;
          count <= '0;
          probe_low <= 1'b1;
          SAMPLE <= 1'b1;
        end

        TRACK: begin
          if (count == dwell_last) begin
            state <= DWELL;
            count <= '0;
            SAMPLE <= 1'b0;
          end
        end

        // The other code from one cycle after the hold, so the sample never
        // sees it
        DWELL: begin
          if (count == 16'd0) begin
            probe_low <= reverse;
            probe_high <= !reverse;
          end
          if (count == dwell_last) begin
            state <= FIRE;
            count <= '0;
          end
        end

        FIRE: begin
          if (count == 16'(FIRST_FIRE) || count == 16'(SECOND_FIRE))
            CMP_CLK <= 1'b1;
          else
            CMP_CLK <= 1'b0;

          if (count == 16'(FIRST_READ)) begin
            first_rose <= ROSE;
            SWAP <= 1'b1;
          end

          if (decided) begin
            SWAP <= 1'b0;
            count <= '0;
            state <= TRACK;
            SAMPLE <= 1'b1;

            if (!reverse && !tie) begin
              // c+1 stays, now tracked for the second pair
              reverse <= 1'b1;
              forward_rose <= both_rose;
            end else if (verdict ? (reversed ? longest : at_end) : longest) begin
              state <= FINISHED;
              SAMPLE <= 1'b0;
              probe_low <= 1'b0;
              probe_high <= 1'b0;
              DONE <= 1'b1;
            end else begin
              reverse <= 1'b0;
              probe_low <= 1'b1;
              probe_high <= 1'b0;
              // A reversal below the longest dwell is checked again at a
              // longer one, since the node may not have settled at either code
              if (verdict && !reversed) begin
                moved <= 1'b1;
                moved_up <= forward_rose;
              end else begin
                dwell_log <= dwell_log + 5'd1;
              end
            end
          end
        end

        FINISHED: begin
          count <= count;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule

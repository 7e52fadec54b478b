`timescale 1ns/1ps
// Trim sequencer, packet control, up/down counter and packet-size trim of the Radmote channel.
// After bias_ok the integrator is held in reset and both comparators are trimmed against
// its reset level by a 5-bit successive-approximation search, and then every cycle one
// comparator decision becomes a charge packet, counted over each acq window without a gap.
// On a ptrim_req the packets that a reference current orders are counted at code 0 and
// again at the chosen code, which sets the packet-size code of that current's sign.
// Every register runs on the falling edge of clk, half a cycle after the comparators latch.

module radmote_ctrl #(
  parameter int SETTLE_CYCLES = 12,
  parameter int BIT_CYCLES = 4,
  parameter int RESTORE_CYCLES = 3,
  parameter int PTRIM_SETTLE_CYCLES = 16,
  parameter int PTRIM_COUNT_CYCLES = 400,
  parameter int LADDER_UNITS = 160
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              bias_ok,
  input  logic              cmp_hi,
  input  logic              cmp_lo,
  input  logic              acq,
  input  logic              trim_req,
  input  logic              ptrim_req,
  input  logic [5:0]        ptrim_in_p,
  input  logic [5:0]        ptrim_in_n,
  output logic              integ_rst,
  output logic              sel_trim,
  output logic [4:0]        trim_hi,
  output logic [4:0]        trim_lo,
  output logic              pkt_p,
  output logic              pkt_n,
  output logic              pkt_2,
  output logic [5:0]        ptrim_p,
  output logic [5:0]        ptrim_n,
  output logic signed [19:0] count,
  output logic              count_valid,
  output logic              trim_done,
  output logic              ptrim_busy,
  output logic              ptrim_ok,
  output logic              ovr
);

  typedef enum logic [2:0] {
    WAIT_BIAS,
    SETTLE,
    SEARCH,
    RESTORE,
    RUN
  } state_t;

  localparam logic signed [19:0] COUNT_MAX = 20'sh7FFFF;
  localparam logic signed [19:0] COUNT_MIN = -20'sh7FFFF;

  state_t state;
  logic [1:0] bias_sync;
  logic bias_good;
  logic [5:0] timer;
  logic [2:0] bit_index;
  logic acq_last, acq_gap;
  logic hi_last, lo_last;
  logic signed [19:0] running;
  logic running_ovr;

  // bias_ok comes from an analog detector
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};
  end
  assign bias_good = bias_sync[1];

  // Packet decision for this cycle
  logic want_up, want_down, both;
  logic signed [2:0] step;
  assign both      = cmp_hi && cmp_lo;
  assign want_down = (state == RUN) && cmp_lo && !cmp_hi;
  assign want_up   = (state == RUN) && cmp_hi && !cmp_lo;

  always_comb begin
    step = 3'sd0;
    if (want_down)    step = lo_last ? 3'sd2 : 3'sd1;
    else if (want_up) step = hi_last ? -3'sd2 : -3'sd1;
  end

  // Saturating sum of the running count and this cycle's step
  logic signed [20:0] wide_sum;
  logic signed [19:0] next_sum;
  logic sum_ovr;
  assign wide_sum = 21'(running) + 21'(step);
  assign sum_ovr  = (wide_sum > 21'(COUNT_MAX)) || (wide_sum < 21'(COUNT_MIN));
  assign next_sum = !sum_ovr ? wide_sum[19:0] : (wide_sum > 0 ? COUNT_MAX : COUNT_MIN);

  // Sequencer
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT_BIAS;
      timer     <= '0;
      bit_index <= 3'd4;
      integ_rst <= 1'b1;
      sel_trim  <= 1'b1;
      trim_hi   <= 5'd16;
      trim_lo   <= 5'd16;
      trim_done <= 1'b0;
    end else if (!bias_good) begin
      state     <= WAIT_BIAS;
      integ_rst <= 1'b1;
      sel_trim  <= 1'b1;
      trim_done <= 1'b0;
    end else begin
      case (state)
        WAIT_BIAS: begin
          state <= SETTLE;
          timer <= '0;
        end

        SETTLE: begin
          integ_rst <= 1'b1;
          sel_trim  <= 1'b1;
          trim_done <= 1'b0;
          timer     <= timer + 1'b1;
          if (timer == 6'(SETTLE_CYCLES - 1)) begin
            state     <= SEARCH;
            timer     <= '0;
            bit_index <= 3'd4;
            trim_hi   <= 5'b10000;
            trim_lo   <= 5'b10000;
          end
        end

        // The code under test is held BIT_CYCLES cycles; the last decision is used.
        // A higher code raises the trip point, so the high comparator keeps its
        // bit while it still sees the reset level above it, and the low comparator
        // (whose output means "below") keeps its bit while it does not.
        SEARCH: begin
          timer <= timer + 1'b1;
          if (timer == 6'(BIT_CYCLES - 1)) begin
            timer <= '0;
            if (!cmp_hi) trim_hi[bit_index] <= 1'b0;
            if (cmp_lo)  trim_lo[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= RESTORE;
              sel_trim <= 1'b0;
            end else begin
              bit_index <= bit_index - 1'b1;
              trim_hi[bit_index - 1'b1] <= 1'b1;
              trim_lo[bit_index - 1'b1] <= 1'b1;
            end
          end
        end

        RESTORE: begin
          timer <= timer + 1'b1;
          if (timer == 6'(RESTORE_CYCLES - 1)) begin
            state     <= RUN;
            integ_rst <= 1'b0;
            trim_done <= 1'b1;
          end
        end

        RUN: begin
          if (trim_req) begin
            state     <= SETTLE;
            timer     <= '0;
            integ_rst <= 1'b1;
            sel_trim  <= 1'b1;
            trim_done <= 1'b0;
          end
        end

        default: state <= WAIT_BIAS;
      endcase
    end
  end

  // Packets
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pkt_p   <= 1'b0;
      pkt_n   <= 1'b0;
      pkt_2   <= 1'b0;
      hi_last <= 1'b0;
      lo_last <= 1'b0;
    end else begin
      pkt_p   <= want_up;
      pkt_n   <= want_down;
      pkt_2   <= (want_up && hi_last) || (want_down && lo_last);
      hi_last <= want_up;
      lo_last <= want_down;
    end
  end

  // Counter and acquisition windows
  // A window holds the cycles in which acq was sampled high. The cycle in which acq
  // falls latches the count and already belongs to the next window, so that a one-cycle
  // low pulse between back-to-back windows loses no packet. After a longer gap the
  // count restarts on the rising edge. The packets of a packet-size trim are not
  // counted, and a window that closes during one gives no count_valid.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acq_last    <= 1'b0;
      acq_gap     <= 1'b0;
      running     <= '0;
      running_ovr <= 1'b0;
      count       <= '0;
      count_valid <= 1'b0;
      ovr         <= 1'b0;
    end else begin
      acq_last    <= acq;
      acq_gap     <= !acq && !acq_last;
      count_valid <= 1'b0;
      if (ptrim_busy) begin
        running     <= '0;
        running_ovr <= 1'b0;
      end else if (!acq && acq_last) begin
        count       <= running;
        ovr         <= running_ovr;
        count_valid <= 1'b1;
        running     <= 20'(step);
        running_ovr <= (state == RUN) && both;
      end else if (acq && !acq_last && acq_gap) begin
        running     <= 20'(step);
        running_ovr <= (state == RUN) && both;
      end else begin
        running     <= next_sum;
        running_ovr <= running_ovr || sum_ovr || ((state == RUN) && both);
      end
    end
  end

  // Packet-size trim
  typedef enum logic [2:0] {
    IDLE,
    SETTLE_FIRST,
    COUNT_FIRST,
    CHOOSE,
    SETTLE_SECOND,
    COUNT_SECOND,
    CORRECT
  } ptrim_state_t;

  localparam int CODE_MAX = 63;
  localparam logic signed [9:0] PTRIM_SUM_MAX = 10'sd511;
  localparam logic signed [9:0] PTRIM_SUM_MIN = -10'sd511;

  ptrim_state_t ptrim_state;
  logic ptrim_last, ptrim_pending, codes_loaded;
  logic [8:0] ptrim_timer;
  logic signed [9:0] ptrim_sum;
  logic [5:0] saved_p, saved_n;
  logic negative, in_range, saturated;

  // A level of ptrim_req held through reset is no request, so ptrim_last resets high
  logic ptrim_rise, ptrim_start, ptrim_abort;
  assign ptrim_rise  = ptrim_req && !ptrim_last;
  assign ptrim_start = !ptrim_busy && (ptrim_rise || ptrim_pending) && (state == RUN) && bias_good && !trim_req;
  assign ptrim_abort = ptrim_busy && (!bias_good || trim_req);

  // Trim count, saturating at +-511
  logic signed [10:0] ptrim_wide;
  logic signed [9:0] ptrim_next;
  logic ptrim_ovr;
  assign ptrim_wide = 11'(ptrim_sum) + 11'(step);
  assign ptrim_ovr  = (ptrim_wide > 11'(PTRIM_SUM_MAX)) || (ptrim_wide < 11'(PTRIM_SUM_MIN));
  assign ptrim_next = !ptrim_ovr ? ptrim_wide[9:0] : (ptrim_wide > 0 ? PTRIM_SUM_MAX : PTRIM_SUM_MIN);

  // First count: its size picks the code, c = K - |N0| within 0..63
  logic [9:0] first_size;
  logic [5:0] chosen;
  assign first_size = ptrim_sum < 0 ? 10'(-ptrim_sum) : 10'(ptrim_sum);
  always_comb begin
    if (first_size >= 10'(LADDER_UNITS))                 chosen = 6'd0;
    else if (first_size <= 10'(LADDER_UNITS - CODE_MAX)) chosen = 6'(CODE_MAX);
    else                                                 chosen = 6'(LADDER_UNITS - first_size);
  end

  // Second count: one code of correction, down when the packets came out too small
  logic signed [10:0] second_size;
  logic [5:0] trimmed, corrected;
  logic clamped, close;
  assign second_size = negative ? -11'(ptrim_sum) : 11'(ptrim_sum);
  assign trimmed = negative ? ptrim_p : ptrim_n;
  assign close = (second_size >= 11'(LADDER_UNITS - 4)) && (second_size <= 11'(LADDER_UNITS + 4));
  always_comb begin
    corrected = trimmed;
    clamped = 1'b0;
    if (second_size > 11'(LADDER_UNITS + 1)) begin
      if (trimmed == 6'd0) clamped = 1'b1;
      else                 corrected = trimmed - 1'b1;
    end else if (second_size < 11'(LADDER_UNITS - 1)) begin
      if (trimmed == 6'(CODE_MAX)) clamped = 1'b1;
      else                         corrected = trimmed + 1'b1;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ptrim_state   <= IDLE;
      ptrim_last    <= 1'b1;
      ptrim_pending <= 1'b0;
      codes_loaded  <= 1'b0;
      ptrim_timer   <= '0;
      ptrim_sum     <= '0;
      saved_p       <= '0;
      saved_n       <= '0;
      negative      <= 1'b0;
      in_range      <= 1'b0;
      saturated     <= 1'b0;
      ptrim_p       <= '0;
      ptrim_n       <= '0;
      ptrim_busy    <= 1'b0;
      ptrim_ok      <= 1'b0;
    end else begin
      ptrim_last <= ptrim_req;

      // Codes stored at test, once after reset
      if (!codes_loaded) begin
        codes_loaded <= 1'b1;
        ptrim_p      <= ptrim_in_p;
        ptrim_n      <= ptrim_in_n;
      end

      if (ptrim_abort) begin
        ptrim_state <= IDLE;
        ptrim_busy  <= 1'b0;
        ptrim_p     <= saved_p;
        ptrim_n     <= saved_n;
      end else if (ptrim_start) begin
        ptrim_state   <= SETTLE_FIRST;
        ptrim_pending <= 1'b0;
        ptrim_timer   <= '0;
        saved_p       <= ptrim_p;
        saved_n       <= ptrim_n;
        ptrim_p       <= '0;
        ptrim_n       <= '0;
        saturated     <= 1'b0;
        ptrim_busy    <= 1'b1;
        ptrim_ok      <= 1'b0;
      end else begin
        // A request during the comparator trim waits for its end
        if (ptrim_rise && !ptrim_busy) ptrim_pending <= 1'b1;

        case (ptrim_state)
          SETTLE_FIRST, SETTLE_SECOND: begin
            ptrim_timer <= ptrim_timer + 1'b1;
            if (ptrim_timer == 9'(PTRIM_SETTLE_CYCLES - 1)) begin
              if (ptrim_state == SETTLE_FIRST) ptrim_state <= COUNT_FIRST;
              else                             ptrim_state <= COUNT_SECOND;
              ptrim_timer <= '0;
              ptrim_sum   <= '0;
            end
          end

          COUNT_FIRST, COUNT_SECOND: begin
            ptrim_timer <= ptrim_timer + 1'b1;
            ptrim_sum   <= ptrim_next;
            saturated   <= saturated || ptrim_ovr;
            if (ptrim_timer == 9'(PTRIM_COUNT_CYCLES - 1)) begin
              if (ptrim_state == COUNT_FIRST) ptrim_state <= CHOOSE;
              else                            ptrim_state <= CORRECT;
            end
          end

          // No packet means no reference, and then no sign to trim
          CHOOSE: begin
            ptrim_timer <= '0;
            if (ptrim_sum == 0) begin
              ptrim_state <= IDLE;
              ptrim_busy  <= 1'b0;
              ptrim_p     <= saved_p;
              ptrim_n     <= saved_n;
            end else begin
              ptrim_state <= SETTLE_SECOND;
              negative    <= ptrim_sum < 0;
              in_range    <= (first_size >= 10'(LADDER_UNITS - CODE_MAX)) && (first_size <= 10'(LADDER_UNITS));
              ptrim_p     <= ptrim_sum < 0 ? chosen : saved_p;
              ptrim_n     <= ptrim_sum < 0 ? saved_n : chosen;
            end
          end

          CORRECT: begin
            ptrim_state <= IDLE;
            ptrim_busy  <= 1'b0;
            ptrim_ok    <= in_range && close && !saturated && !clamped;
            if (negative) ptrim_p <= corrected;
            else          ptrim_n <= corrected;
          end

          default: ptrim_state <= IDLE;
        endcase
      end
    end
  end

endmodule

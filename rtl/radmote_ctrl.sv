`timescale 1ns/1ps
// Trim sequencer, packet control and up/down counter of the Radmote channel.
// After bias_ok the integrator is held in reset and both comparators are trimmed
// against its reset level by a 5-bit successive-approximation search. Then every
// cycle one comparator decision becomes a charge packet of the opposite sign, and
// the packets are counted over each acq window without a gap between windows.
// Every register runs on the falling edge of clk, half a cycle after the
// comparators latch.

module radmote_ctrl #(
  parameter int SETTLE_CYCLES = 12,
  parameter int BIT_CYCLES = 4,
  parameter int RESTORE_CYCLES = 3
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              bias_ok,
  input  logic              cmp_hi,
  input  logic              cmp_lo,
  input  logic              acq,
  input  logic              trim_req,
  output logic              integ_rst,
  output logic              sel_trim,
  output logic [4:0]        trim_hi,
  output logic [4:0]        trim_lo,
  output logic              pkt_p,
  output logic              pkt_n,
  output logic              pkt_2,
  output logic signed [19:0] count,
  output logic              count_valid,
  output logic              trim_done,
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
  // count restarts on the rising edge.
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
      if (!acq && acq_last) begin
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

endmodule

`timescale 1ns/1ps
// Behavioural integrator and window comparator around radmote_ctrl, for the logic bench only

module radmote_channel_model (
  input  logic       clk,
  input  logic       bias_ok,
  input  logic       integ_rst,
  input  logic       sel_trim,
  input  logic [4:0] trim_hi,
  input  logic [4:0] trim_lo,
  input  logic       pkt_p,
  input  logic       pkt_n,
  input  logic       pkt_2,
  input  logic [5:0] ptrim_p,
  input  logic [5:0] ptrim_n,
  output logic       cmp_hi,
  output logic       cmp_lo
);

  // Voltages in mV against Vref, currents in nA, one cycle is 1 us, charges in fC on 1 pF
  real current_na = 0.0;
  real reference_na = 0.0;
  real offset_hi_mv = 0.0;
  real offset_lo_mv = 0.0;
  real reset_mv = 0.0;
  real vth_mv = 15.0;
  real lsb_mv = 1.4;
  real out_mv = 0.0;
  bit force_both = 0;

  // Packet charge of each sign, Q(c) = Q(0) (1 - c/K) plus a charge that the code does not scale
  real ladder_units = 160.0;
  real adding_zero_fc = 10.0;
  real removing_zero_fc = 10.0;
  real adding_fixed_fc = 0.0;
  real removing_fixed_fc = 0.0;

  localparam realtime LATCH_DELAY = 20ns;
  localparam realtime TRANSFER_DELAY = 100ns;

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  function automatic real adding_fc(input logic [5:0] code);
    return adding_zero_fc * (1.0 - code / ladder_units) + adding_fixed_fc;
  endfunction

  function automatic real removing_fc(input logic [5:0] code);
    return removing_zero_fc * (1.0 - code / ladder_units) + removing_fixed_fc;
  endfunction

  // Trip point of a comparator, which a higher code raises
  function automatic real trip_mv(input real reference_mv, input real offset_mv, input logic [4:0] code);
    return reference_mv + offset_mv + (code - 16.0) * lsb_mv;
  endfunction

  // Integration over the cycle, then the latch decision on the rising edge
  always @(posedge clk) begin
    real hi_trip, lo_trip;
    logic above_hi, above_lo;

    if (integ_rst) out_mv = reset_mv;
    else           out_mv = out_mv - current_na - reference_na;

    hi_trip  = trip_mv(sel_trim ? 0.0 :  vth_mv, offset_hi_mv, trim_hi);
    lo_trip  = trip_mv(sel_trim ? 0.0 : -vth_mv, offset_lo_mv, trim_lo);
    above_hi = out_mv > hi_trip;
    above_lo = out_mv > lo_trip;

    // Without bias the low comparator is taken to ask for packets, the worst case for a
    // count that must stop
    #LATCH_DELAY;
    if (force_both) begin
      cmp_hi = 1'b1;
      cmp_lo = 1'b1;
    end else if (!bias_ok) begin
      cmp_hi = 1'b0;
      cmp_lo = 1'b1;
    end else begin
      cmp_hi = above_hi;
      // The low comparator answers "above" and is inverted to mean "below"
      cmp_lo = !above_lo;
    end
  end

  // Packet transfer while the clock is low, at the codes set on the same falling edge
  // A removing packet (pkt_n) moves the output up, an adding one (pkt_p) down.
  always @(negedge clk) begin
    #TRANSFER_DELAY;
    if (!integ_rst) begin
      if (pkt_n) out_mv = out_mv + (pkt_2 ? 2.0 : 1.0) * removing_fc(ptrim_n);
      if (pkt_p) out_mv = out_mv - (pkt_2 ? 2.0 : 1.0) * adding_fc(ptrim_p);
    end
  end

endmodule

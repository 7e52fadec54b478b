`timescale 1ns/1ps
// Vector wrapper of radmote_ctrl for ngspice d_cosim
// d_cosim with Icarus hangs on a port wider than 32 bits, so the count has its own port.

module radmote_ctrl_cosim (
  input  logic [6:0]  din,
  output logic [17:0] control,
  output logic [19:0] count
);

  logic integ_rst, sel_trim, pkt_p, pkt_n, pkt_2, count_valid, trim_done, ovr;
  logic [4:0] trim_hi, trim_lo;

  radmote_ctrl ctrl (
    .clk(din[6]), .rst_n(din[5]), .bias_ok(din[4]), .cmp_hi(din[3]),
    .cmp_lo(din[2]), .acq(din[1]), .trim_req(din[0]),
    .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2,
    .count, .count_valid, .trim_done, .ovr
  );

  assign control = {integ_rst, sel_trim, trim_hi, trim_lo, pkt_p, pkt_n, pkt_2,
                    count_valid, trim_done, ovr};

endmodule

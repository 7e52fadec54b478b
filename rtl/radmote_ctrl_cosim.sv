`timescale 1ns/1ps
// Vector wrapper of radmote_ctrl for ngspice d_cosim
// d_cosim with Icarus hangs on a port wider than 32 bits, so the outputs use three ports.

module radmote_ctrl_cosim (
  input  logic [19:0] din,
  output logic [17:0] control,
  output logic [19:0] count,
  output logic [13:0] ptrim
);

  logic integ_rst, sel_trim, pkt_p, pkt_n, pkt_2, count_valid, trim_done, ptrim_busy, ptrim_ok, ovr;
  logic [4:0] trim_hi, trim_lo;
  logic [5:0] ptrim_p, ptrim_n;

  radmote_ctrl ctrl (
    .clk(din[19]), .rst_n(din[18]), .bias_ok(din[17]), .cmp_hi(din[16]),
    .cmp_lo(din[15]), .acq(din[14]), .trim_req(din[13]), .ptrim_req(din[12]),
    .ptrim_in_p(din[11:6]), .ptrim_in_n(din[5:0]),
    .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2, .ptrim_p, .ptrim_n,
    .count, .count_valid, .trim_done, .ptrim_busy, .ptrim_ok, .ovr
  );

  assign control = {integ_rst, sel_trim, trim_hi, trim_lo, pkt_p, pkt_n, pkt_2,
                    count_valid, trim_done, ovr};
  assign ptrim = {ptrim_p, ptrim_n, ptrim_busy, ptrim_ok};

endmodule

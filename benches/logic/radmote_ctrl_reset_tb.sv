`timescale 1ns/1ps
// Reset test of radmote_ctrl, which looks for unknown or floating outputs

module radmote_ctrl_reset_tb;

  localparam realtime PERIOD = 1000ns;
  localparam int OUTPUTS = 15;
  localparam int CYCLES_AFTER_RESET = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic bias_ok = 1'b0;
  logic cmp_hi = 1'b0;
  logic cmp_lo = 1'b0;
  logic acq = 1'b0;
  logic trim_req = 1'b0;
  logic ptrim_req = 1'b0;
  logic [5:0] ptrim_in_p = 6'd37;
  logic [5:0] ptrim_in_n = 6'd22;
  logic integ_rst, sel_trim, pkt_p, pkt_n, pkt_2, count_valid, trim_done, ptrim_busy, ptrim_ok, ovr;
  logic [4:0] trim_hi, trim_lo;
  logic [5:0] ptrim_p, ptrim_n;
  logic [19:0] count;

  always #(PERIOD / 2) clk = ~clk;

  radmote_ctrl dut (
    .clk, .rst_n, .bias_ok, .cmp_hi, .cmp_lo, .acq, .trim_req, .ptrim_req, .ptrim_in_p, .ptrim_in_n,
    .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2, .ptrim_p, .ptrim_n,
    .count, .count_valid, .trim_done, .ptrim_busy, .ptrim_ok, .ovr
  );

  // Ports found unknown at any sample, one bit each
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"integ_rst", "sel_trim", "trim_hi", "trim_lo", "pkt_p", "pkt_n", "pkt_2",
                              "ptrim_p", "ptrim_n", "count", "count_valid", "trim_done", "ptrim_busy",
                              "ptrim_ok", "ovr"};
  int samples = 0;

  // A reduction XOR is x if any bit is x or z
  function automatic bit unknown_bits(input logic [19:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic sample(input string when);
    logic [OUTPUTS-1:0] now;
    now = {unknown_bits(20'(integ_rst)), unknown_bits(20'(sel_trim)), unknown_bits(20'(trim_hi)),
           unknown_bits(20'(trim_lo)), unknown_bits(20'(pkt_p)), unknown_bits(20'(pkt_n)),
           unknown_bits(20'(pkt_2)), unknown_bits(20'(ptrim_p)), unknown_bits(20'(ptrim_n)), unknown_bits(count),
           unknown_bits(20'(count_valid)), unknown_bits(20'(trim_done)), unknown_bits(20'(ptrim_busy)),
           unknown_bits(20'(ptrim_ok)), unknown_bits(20'(ovr))};
    samples++;
    for (int index = 0; index < OUTPUTS; index++)
      if (now[OUTPUTS - 1 - index] && !unknown[OUTPUTS - 1 - index])
        $display("unknown: %0s %0s", names[index], when);
    unknown |= now;
  endtask

  initial begin
    // The detector itself must see an x and a z
    if (!unknown_bits(20'bx) || !unknown_bits({19'd0, 1'bz}) || unknown_bits(20'd5)) begin
      $display("error: unknown-value detector broken");
      $finish;
    end

    // Reset from power-up with every input low
    #100ns rst_n = 1'b0;
    #10ns sample("as reset is asserted");
    repeat (3) begin
      @(posedge clk) #10ns sample("in reset, inputs low, clock high");
      @(negedge clk) #10ns sample("in reset, inputs low, clock low");
    end

    // Still in reset, inputs high
    {bias_ok, cmp_hi, cmp_lo, acq, trim_req, ptrim_req, ptrim_in_p, ptrim_in_n} = '1;
    repeat (2) begin
      @(posedge clk) #10ns sample("in reset, inputs high, clock high");
      @(negedge clk) #10ns sample("in reset, inputs high, clock low");
    end

    // Release after a rising edge, with bias_ok, the comparators and the packet trim moving
    {bias_ok, cmp_hi, cmp_lo, acq, trim_req, ptrim_req} = '0;
    {ptrim_in_p, ptrim_in_n} = {6'd37, 6'd22};
    @(posedge clk) #10ns rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES_AFTER_RESET; cycle++) begin
      bias_ok = cycle >= 2;
      cmp_lo = cycle % 3 == 0;
      cmp_hi = cycle % 5 == 4;
      acq = cycle >= 4 && cycle != 8;
      ptrim_req = cycle % 4 == 1;
      for (int step = 1; step < 10; step++) begin
        #(PERIOD / 10) sample($sformatf("%0d cycles after reset", cycle));
      end
      @(posedge clk) #10ns;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

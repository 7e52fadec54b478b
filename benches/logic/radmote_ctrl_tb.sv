`timescale 1ns/1ps
// Self-checking bench of radmote_ctrl around the behavioural channel

module radmote_ctrl_tb;

  localparam realtime PERIOD = 1000ns;
  localparam int COUNT_MAX = 524287;
  localparam int TRIM_LIMIT_CYCLES = 50;
  // bias_ok passes two synchroniser stages before the sequencer sees it
  localparam int BROWNOUT_CYCLES = 3;
  localparam int SATURATION_CYCLES = 262200;

  logic clk = 1'b0;
  logic rst_n;
  logic bias_ok = 1'b0;
  logic acq = 1'b0;
  logic trim_req = 1'b0;
  logic cmp_hi, cmp_lo;
  logic integ_rst, sel_trim, pkt_p, pkt_n, pkt_2, count_valid, trim_done, ovr;
  logic [4:0] trim_hi, trim_lo;
  logic signed [19:0] count;

  always #(PERIOD / 2) clk = ~clk;

  radmote_ctrl dut (
    .clk, .rst_n, .bias_ok, .cmp_hi, .cmp_lo, .acq, .trim_req,
    .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2,
    .count, .count_valid, .trim_done, .ovr
  );

  radmote_channel_model channel (
    .clk, .bias_ok, .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2,
    .cmp_hi, .cmp_lo
  );

  // Results
  int checks = 0;
  int failures = 0;
  string scenario = "start-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("miss: %s: %s", scenario, what);
    end
  endtask

  function automatic int clamp_count(input longint value);
    if (value > COUNT_MAX) return COUNT_MAX;
    if (value < -COUNT_MAX) return -COUNT_MAX;
    return int'(value);
  endfunction

  // Edge monitor
  // Inputs and outputs before a falling edge are read in its active region, when the
  // logic's nonblocking updates are still pending, and the outputs after it 1 ns later.
  longint edge_index = 0;
  longint ordered = 0;
  int doubles = 0;
  int packet_errors = 0;
  int state_errors = 0;
  int valid_errors = 0;
  logic last_pkt_p = 1'b0, last_pkt_n = 1'b0;

  logic acq_before = 1'b0;
  logic signed [19:0] count_before = '0;
  logic ovr_before = 1'b0;
  int low_edges = 2;
  longint window_base = 0;
  longint ordered_at_last_high = 0;
  longint overrange_edges = 0;
  longint overrange_base = 0;
  longint overrange_at_last_high = 0;

  int windows = 0;
  int window_errors = 0;
  longint last_expected = 0;
  int last_count = 0;
  bit last_ovr = 1'b0;
  longint span_base = 0;
  longint span_counted = 0;
  longint span_expected = 0;
  int span_gap_packets = 0;

  realtime trim_done_rose = 0;

  always @(negedge clk) begin : monitor
    logic acq_at, run, hi_at, lo_at, overrange;
    logic want_up, want_down;
    int step;
    bit close, open, joined, bad;

    if (rst_n !== 1'b1) disable monitor;
    acq_at = acq;
    run    = trim_done;
    hi_at  = cmp_hi;
    lo_at  = cmp_lo;
    #1ns;
    edge_index++;

    // Packets ordered by the logic, and the decision they must follow
    step = 0;
    if (pkt_n) step = pkt_2 ? 2 : 1;
    if (pkt_p) step = pkt_2 ? -2 : -1;
    if (pkt_2) doubles++;
    ordered += step;
    overrange = run && hi_at && lo_at;
    if (overrange) overrange_edges++;

    want_down = run && lo_at && !hi_at;
    want_up   = run && hi_at && !lo_at;
    if (pkt_n !== want_down || pkt_p !== want_up ||
        pkt_2 !== ((pkt_n && last_pkt_n) || (pkt_p && last_pkt_p))) begin
      if (packet_errors < 5)
        $display("note: edge %0d: hi %b lo %b run %b gave p %b n %b 2 %b", edge_index, hi_at, lo_at, run,
                 pkt_p, pkt_n, pkt_2);
      packet_errors++;
    end
    last_pkt_p = pkt_p;
    last_pkt_n = pkt_n;

    // Integrator held and references on Vref until the trim is done
    if (!trim_done && integ_rst !== 1'b1) state_errors++;
    if (trim_done && (integ_rst !== 1'b0 || sel_trim !== 1'b0)) state_errors++;
    if (trim_done && !run) trim_done_rose = $realtime;

    // A window holds the edges that sample acq high, and the lone low edge before it
    // when it follows another window
    close  = !acq_at && acq_before;
    open   = acq_at && !acq_before;
    joined = open && low_edges == 1;
    if (close) begin
      last_expected = (ordered - step) - window_base;
      last_count = count;
      last_ovr = ovr;
      windows++;
      bad = count_valid !== 1'b1 || count !== clamp_count(last_expected) ||
            ovr !== (overrange_at_last_high != overrange_base || last_expected > COUNT_MAX ||
                     last_expected < -COUNT_MAX);
      if (bad) window_errors++;
      $display("window %0d ending at edge %0d: count %0d ovr %b valid %b, ordered %0d%0s", windows, edge_index,
               count, ovr, count_valid, last_expected, bad ? ", wrong" : "");
      span_counted += count;
      span_expected = (ordered - step) - span_base;
    end else if (count_valid !== 1'b0 || count !== count_before || ovr !== ovr_before) begin
      valid_errors++;
    end
    count_before = count;
    ovr_before = ovr;
    if (open) begin
      if (joined) begin
        window_base = ordered_at_last_high;
        overrange_base = overrange_at_last_high;
        span_gap_packets += (ordered - step) - ordered_at_last_high != 0;
      end else begin
        window_base = ordered - step;
        overrange_base = overrange_edges - overrange;
        span_base = window_base;
        span_counted = 0;
        span_expected = 0;
        span_gap_packets = 0;
      end
    end
    if (acq_at) begin
      ordered_at_last_high = ordered;
      overrange_at_last_high = overrange_edges;
      low_edges = 0;
    end else if (low_edges < 2) begin
      low_edges++;
    end
    acq_before = acq_at;
  end

  // Stimulus steps just after the rising edge, as the comparators' outputs do
  task automatic cycles(input int count_of);
    repeat (count_of) @(posedge clk);
    #10ns;
  endtask

  // Trim codes as an ideal successive-approximation search finds them
  function automatic int expected_code(input real level_mv, input real offset_mv);
    int code = 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (level_mv > offset_mv + (candidate - 16) * channel.lsb_mv) code = candidate;
    return code;
  endfunction

  int reachable_trims = 0;
  int low_end_trims = 0;
  int high_end_trims = 0;
  real worst_trim_cycles = 0.0;

  task automatic check_codes();
    int want_hi, want_lo;
    real position_hi, position_lo, residue_hi, residue_lo;
    want_hi = expected_code(channel.reset_mv, channel.offset_hi_mv);
    want_lo = expected_code(channel.reset_mv, channel.offset_lo_mv);
    check(trim_hi == want_hi, $sformatf("high code %0d, expected %0d (offset %.3f mV, reset %.3f mV)",
                                        trim_hi, want_hi, channel.offset_hi_mv, channel.reset_mv));
    check(trim_lo == want_lo, $sformatf("low code %0d, expected %0d (offset %.3f mV, reset %.3f mV)",
                                        trim_lo, want_lo, channel.offset_lo_mv, channel.reset_mv));

    // Residue against the reset level wherever some code reaches it
    position_hi = 16.0 + (channel.reset_mv - channel.offset_hi_mv) / channel.lsb_mv;
    position_lo = 16.0 + (channel.reset_mv - channel.offset_lo_mv) / channel.lsb_mv;
    residue_hi = channel.offset_hi_mv + (trim_hi - 16.0) * channel.lsb_mv - channel.reset_mv;
    residue_lo = channel.offset_lo_mv + (trim_lo - 16.0) * channel.lsb_mv - channel.reset_mv;
    if (position_hi > 0.0 && position_hi <= 32.0) begin
      reachable_trims++;
      check(residue_hi <= channel.lsb_mv && residue_hi >= -channel.lsb_mv,
            $sformatf("high residue %.3f mV at offset %.3f mV", residue_hi, channel.offset_hi_mv));
    end else if (position_hi <= 0.0) begin
      low_end_trims++;
      check(trim_hi == 0, $sformatf("high code %0d past the low end", trim_hi));
    end else begin
      high_end_trims++;
      check(trim_hi == 31, $sformatf("high code %0d past the high end", trim_hi));
    end
    if (position_lo > 0.0 && position_lo <= 32.0) begin
      reachable_trims++;
      check(residue_lo <= channel.lsb_mv && residue_lo >= -channel.lsb_mv,
            $sformatf("low residue %.3f mV at offset %.3f mV", residue_lo, channel.offset_lo_mv));
    end else if (position_lo <= 0.0) begin
      low_end_trims++;
      check(trim_lo == 0, $sformatf("low code %0d past the low end", trim_lo));
    end else begin
      high_end_trims++;
      check(trim_lo == 31, $sformatf("low code %0d past the high end", trim_lo));
    end
  endtask

  // Waits for trim_done and checks the time from start, in cycles
  task automatic await_trim(input realtime start, input string cause);
    real taken;
    int waited = 0;
    while (trim_done !== 1'b1 && waited < 2 * TRIM_LIMIT_CYCLES) begin
      cycles(1);
      waited++;
    end
    check(trim_done === 1'b1, $sformatf("no trim_done within %0d cycles of %s", 2 * TRIM_LIMIT_CYCLES, cause));
    if (trim_done !== 1'b1) return;
    taken = (trim_done_rose - start) / PERIOD;
    if (taken > worst_trim_cycles) worst_trim_cycles = taken;
    check(taken <= TRIM_LIMIT_CYCLES, $sformatf("trim took %.1f cycles after %s", taken, cause));
    check_codes();
  endtask

  task automatic retrim(input real offset_hi, input real offset_lo, input real reset_level);
    realtime start;
    channel.offset_hi_mv = offset_hi;
    channel.offset_lo_mv = offset_lo;
    channel.reset_mv = reset_level;
    trim_req = 1'b1;
    start = $realtime;
    cycles(1);
    trim_req = 1'b0;
    check(trim_done === 1'b0, "trim_done still high a cycle after trim_req");
    await_trim(start, "trim_req");
  endtask

  // One acquisition window of a given length, then acq low for the gap
  task automatic acquire(input int length, input int gap);
    acq = 1'b1;
    cycles(length);
    acq = 1'b0;
    cycles(gap);
  endtask

  // Per-edge errors are summed over a scenario and checked once at its end
  task automatic begin_scenario(input string name);
    scenario = name;
    packet_errors = 0;
    state_errors = 0;
    valid_errors = 0;
    window_errors = 0;
  endtask

  task automatic end_scenario();
    check(packet_errors == 0, $sformatf("%0d packets did not follow the comparators", packet_errors));
    check(state_errors == 0, $sformatf("%0d cycles with integ_rst or sel_trim wrong for trim_done", state_errors));
    check(valid_errors == 0, $sformatf("%0d cycles with count_valid, count or ovr moving outside the end of a window",
                                       valid_errors));
    check(window_errors == 0, $sformatf("%0d windows whose count or ovr missed the packets ordered",
                                        window_errors));
  endtask

  // The count is the input charge in units of Q, give or take the packets the window holds
  task automatic convert(input real current, input int length);
    int windows_before, doubles_before;
    real expected;
    channel.current_na = current;
    cycles(4);
    windows_before = windows;
    doubles_before = doubles;
    acquire(length, 3);
    check(windows == windows_before + 1, "no count_valid at the end of the window");
    expected = current * length / channel.packet_mv;
    check(last_count >= expected - 4.0 && last_count <= expected + 4.0,
          $sformatf("count %0d at %.2f nA over %0d cycles, expected %.1f", last_count, current, length, expected));
    check(last_ovr == 1'b0, $sformatf("ovr at %.2f nA", current));

    // A packet outweighs the overshoot of a cycle below 5 nA, so no comparator asserts twice
    if (current < 5.0 && current > -5.0)
      check(doubles == doubles_before, $sformatf("double packet at %.2f nA", current));
  endtask

  int doubles_before;
  longint ordered_before;
  real offset;

  initial begin
    // Start-up
    begin_scenario("start-up");
    #100ns rst_n = 1'b0;
    channel.offset_hi_mv = 3.3;
    channel.offset_lo_mv = -4.1;
    channel.reset_mv = 0.7;
    cycles(3);
    rst_n = 1'b1;
    cycles(5);
    check(trim_done === 1'b0 && integ_rst === 1'b1, "trim_done or no integrator reset before bias_ok");
    bias_ok = 1'b1;
    await_trim($realtime, "bias_ok rising");
    end_scenario();

    // Trim across the range and past both ends
    begin_scenario("trim sweep");
    for (int step = 0; step < 50; step++) begin
      offset = -28.0 + step * 1.13;
      retrim(offset + 0.013, -0.93 * offset - 0.021, (step % 3 - 1) * 2.3);
    end
    retrim(0.7 + 16 * channel.lsb_mv - 0.05, 0.7 - 15 * channel.lsb_mv + 0.05, 0.7);
    retrim(0.7 - 15 * channel.lsb_mv + 0.05, 0.7 + 16 * channel.lsb_mv - 0.05, 0.7);
    check(reachable_trims > 0 && low_end_trims > 0 && high_end_trims > 0,
          $sformatf("sweep reached %0d, %0d below and %0d above the range", reachable_trims, low_end_trims,
                    high_end_trims));
    end_scenario();

    // Conversion and packet count
    begin_scenario("conversion");
    retrim(2.1, -1.7, 0.4);
    convert(1.0, 200);
    convert(-1.0, 200);
    convert(0.35, 300);
    convert(4.7, 200);
    convert(-6.3, 200);
    end_scenario();

    // Double packets
    begin_scenario("double packets");
    doubles_before = doubles;
    convert(15.0, 300);
    check(doubles > doubles_before, "no double packet at 15 nA");
    doubles_before = doubles;
    convert(-15.0, 300);
    check(doubles > doubles_before, "no double packet at -15 nA");
    end_scenario();

    // Back-to-back windows
    // 12.3 nA orders a packet in most cycles, so a lost packet on a low edge between two
    // windows would show in the sum.
    begin_scenario("back-to-back windows");
    channel.current_na = 12.3;
    cycles(4);
    acquire(40, 1);
    acquire(33, 1);
    acquire(57, 1);
    acquire(21, 3);
    check(span_counted == span_expected, $sformatf("four windows count %0d, %0d packets ordered over the span",
                                                   span_counted, span_expected));
    check(span_gap_packets > 0, "no low edge between windows carried a packet");
    channel.current_na = -2.1;
    cycles(4);
    acquire(25, 1);
    acquire(31, 1);
    acquire(12, 3);
    check(span_counted == span_expected, $sformatf("three windows count %0d, %0d packets ordered over the span",
                                                   span_counted, span_expected));

    // Windows of one and two cycles, once the loop has caught up with the current
    channel.current_na = 12.3;
    cycles(20);
    acquire(1, 1);
    acquire(2, 1);
    acquire(1, 1);
    acquire(1, 3);
    check(span_counted == span_expected, $sformatf("four short windows count %0d, %0d packets ordered over the span",
                                                   span_counted, span_expected));
    check(span_gap_packets > 0, "no low edge between short windows carried a packet");
    end_scenario();

    // Brown-out in a window
    // Unbiased comparators ask for packets, so a logic that kept counting would show it.
    begin_scenario("brown-out");
    channel.current_na = 2.5;
    acq = 1'b1;
    cycles(30);
    bias_ok = 1'b0;
    cycles(BROWNOUT_CYCLES);
    check(trim_done === 1'b0, $sformatf("trim_done still high %0d cycles after bias_ok fell", BROWNOUT_CYCLES));
    ordered_before = ordered;
    channel.offset_hi_mv = -6.2;
    channel.offset_lo_mv = 8.9;
    cycles(20);
    check(ordered == ordered_before, $sformatf("%0d counts of packets while bias_ok was low",
                                               ordered - ordered_before));
    check(integ_rst === 1'b1 && sel_trim === 1'b1, "integrator not reset or references not on Vref");
    bias_ok = 1'b1;
    await_trim($realtime, "bias_ok rising after a brown-out");
    cycles(20);
    acq = 1'b0;
    cycles(3);
    end_scenario();

    // Brown-out during the search
    begin_scenario("brown-out in the trim");
    trim_req = 1'b1;
    cycles(1);
    trim_req = 1'b0;
    cycles(20);
    bias_ok = 1'b0;
    cycles(5);
    channel.offset_hi_mv = 11.3;
    channel.offset_lo_mv = -13.6;
    bias_ok = 1'b1;
    await_trim($realtime, "bias_ok rising during a trim");
    end_scenario();

    // Trim request in a window
    begin_scenario("trim_req in a window");
    channel.current_na = -3.7;
    acq = 1'b1;
    cycles(25);
    ordered_before = ordered;
    retrim(-9.4, 5.5, -1.2);
    check(ordered == ordered_before, $sformatf("%0d counts of packets during the trim", ordered - ordered_before));
    cycles(25);
    acq = 1'b0;
    cycles(3);
    end_scenario();

    // Overrange
    begin_scenario("overrange");
    channel.current_na = 1.0;
    cycles(4);
    acq = 1'b1;
    cycles(20);
    channel.force_both = 1'b1;
    cycles(1);
    channel.force_both = 1'b0;
    cycles(20);
    acq = 1'b0;
    cycles(1);
    check(last_ovr == 1'b1, "no ovr after both comparators asserted");
    acquire(30, 1);
    check(last_ovr == 1'b0, "ovr carried into the next window");
    // The lone low edge between windows belongs to the next window
    acq = 1'b1;
    cycles(15);
    acq = 1'b0;
    channel.force_both = 1'b1;
    cycles(1);
    channel.force_both = 1'b0;
    check(last_ovr == 1'b0, "ovr of the low edge in the window before it");
    acquire(15, 3);
    check(last_ovr == 1'b1, "ovr of the low edge lost from the window after it");
    end_scenario();

    // Saturation at full scale
    // 25 nA outruns two packets a cycle, so every cycle orders a double packet.
    begin_scenario("saturation");
    channel.current_na = 25.0;
    cycles(4);
    acquire(SATURATION_CYCLES, 1);
    check(last_count == COUNT_MAX && last_ovr == 1'b1,
          $sformatf("count %0d ovr %b after %0d ordered", last_count, last_ovr, last_expected));
    check(last_expected > COUNT_MAX, $sformatf("only %0d ordered, short of saturation", last_expected));
    channel.current_na = 1.0;
    acquire(30, 3);
    check(last_ovr == 1'b0, "ovr carried past a saturated window");
    retrim(2.1, -1.7, 0.4);
    channel.current_na = -25.0;
    cycles(4);
    acquire(SATURATION_CYCLES, 3);
    check(last_count == -COUNT_MAX && last_ovr == 1'b1,
          $sformatf("count %0d ovr %b after %0d ordered", last_count, last_ovr, last_expected));
    check(last_expected < -COUNT_MAX, $sformatf("only %0d ordered, short of saturation", last_expected));
    retrim(2.1, -1.7, 0.4);
    end_scenario();

    $display("windows = %0d", windows);
    $display("trims_reachable = %0d", reachable_trims);
    $display("trims_past_low_end = %0d", low_end_trims);
    $display("trims_past_high_end = %0d", high_end_trims);
    $display("trim_cycles_max = %.1f", worst_trim_cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

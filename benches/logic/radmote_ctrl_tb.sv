`timescale 1ns/1ps
// Self-checking bench of radmote_ctrl around the behavioural channel

module radmote_ctrl_tb;

  localparam realtime PERIOD = 1000ns;
  localparam int COUNT_MAX = 524287;
  localparam int TRIM_LIMIT_CYCLES = 50;
  // bias_ok passes two synchroniser stages before the sequencer sees it
  localparam int BROWNOUT_CYCLES = 3;
  localparam int SATURATION_CYCLES = 262200;

  // Packet-size trim
  // A whole trim is busy for two settles, two counts and the two edges that set the code.
  localparam int LADDER_UNITS = 160;
  localparam int CODE_MAX = 63;
  localparam int PTRIM_SETTLE = 16;
  localparam int PTRIM_COUNT = 400;
  localparam int PTRIM_SUM_MAX = 511;
  localparam int PTRIM_CHOOSE_EDGE = PTRIM_SETTLE + PTRIM_COUNT + 1;
  localparam int PTRIM_EDGES = 2 * PTRIM_CHOOSE_EDGE;
  localparam int PTRIM_LIMIT_CYCLES = 1000;
  localparam real REFERENCE_NA = 4.0;
  localparam real PACKET_FC = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic bias_ok = 1'b0;
  logic acq = 1'b0;
  logic trim_req = 1'b0;
  logic ptrim_req = 1'b0;
  logic [5:0] ptrim_in_p = 6'd37;
  logic [5:0] ptrim_in_n = 6'd22;
  logic cmp_hi, cmp_lo;
  logic integ_rst, sel_trim, pkt_p, pkt_n, pkt_2, count_valid, trim_done, ptrim_busy, ptrim_ok, ovr;
  logic [4:0] trim_hi, trim_lo;
  logic [5:0] ptrim_p, ptrim_n;
  logic signed [19:0] count;

  always #(PERIOD / 2) clk = ~clk;

  radmote_ctrl dut (
    .clk, .rst_n, .bias_ok, .cmp_hi, .cmp_lo, .acq, .trim_req, .ptrim_req, .ptrim_in_p, .ptrim_in_n,
    .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2, .ptrim_p, .ptrim_n,
    .count, .count_valid, .trim_done, .ptrim_busy, .ptrim_ok, .ovr
  );

  radmote_channel_model channel (
    .clk, .bias_ok, .integ_rst, .sel_trim, .trim_hi, .trim_lo, .pkt_p, .pkt_n, .pkt_2, .ptrim_p, .ptrim_n,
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
  int valid_in_trim = 0;

  always @(negedge clk) begin : monitor
    logic acq_at, run, hi_at, lo_at, busy_at, overrange;
    logic want_up, want_down;
    int step;
    bit close, open, joined, bad;

    // Reset clears the counter and the packet history
    if (rst_n !== 1'b1) begin
      acq_before = 1'b0;
      count_before = '0;
      ovr_before = 1'b0;
      low_edges = 2;
      last_pkt_p = 1'b0;
      last_pkt_n = 1'b0;
      disable monitor;
    end
    acq_at  = acq;
    busy_at = ptrim_busy;
    run     = trim_done;
    hi_at   = cmp_hi;
    lo_at   = cmp_lo;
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
    if (busy_at && count_valid !== 1'b0) valid_in_trim++;
    if (close && !busy_at) begin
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

    // A packet-size trim holds the counter at zero, so a window restarts from its last edge
    if (busy_at) begin
      window_base = ordered;
      overrange_base = overrange_edges;
      ordered_at_last_high = ordered;
      overrange_at_last_high = overrange_edges;
    end
  end

  // Packet-size trim reference
  // It follows the trim's rules edge by edge from the same samples as the monitor, and
  // every edge's codes, busy and ok must match it.
  int want_p = 0, want_n = 0;
  bit want_busy = 1'b0, want_ok = 1'b0;
  bit reference_loaded = 1'b0, reference_pending = 1'b0, request_before = 1'b1;
  logic [1:0] bias_seen = 2'b00;
  int trim_edge = 0;
  int saved_p = 0, saved_n = 0;
  int trim_sum = 0, trim_sign = 0;
  bit trim_in_range = 1'b0, trim_saturated = 1'b0;
  int ptrim_errors = 0;

  // Outcome of the last packet trim
  int first_count = 0, second_count = 0, chosen_code = 0, final_code = 0;
  bit trim_clamped = 1'b0;
  int packet_trims = 0, packet_trim_aborts = 0;

  function automatic int saturate_trim(input int value);
    if (value > PTRIM_SUM_MAX) begin
      trim_saturated = 1'b1;
      return PTRIM_SUM_MAX;
    end
    if (value < -PTRIM_SUM_MAX) begin
      trim_saturated = 1'b1;
      return -PTRIM_SUM_MAX;
    end
    return value;
  endfunction

  always @(negedge clk) begin : ptrim_reference
    logic request_at, trim_req_at, done_at, good_at;
    logic [5:0] pin_p_at, pin_n_at;
    int step, size, code;
    bit rise, start, abort, clamp;

    if (rst_n !== 1'b1) begin
      want_p = 0;
      want_n = 0;
      want_busy = 1'b0;
      want_ok = 1'b0;
      reference_loaded = 1'b0;
      reference_pending = 1'b0;
      request_before = 1'b1;
      bias_seen = 2'b00;
      disable ptrim_reference;
    end
    request_at  = ptrim_req;
    trim_req_at = trim_req;
    done_at     = trim_done;
    good_at     = bias_seen[1];
    bias_seen   = {bias_seen[0], bias_ok};
    pin_p_at    = ptrim_in_p;
    pin_n_at    = ptrim_in_n;
    #1ns;

    step = 0;
    if (pkt_n) step = pkt_2 ? 2 : 1;
    if (pkt_p) step = pkt_2 ? -2 : -1;
    rise = request_at && !request_before;
    request_before = request_at;

    if (!reference_loaded) begin
      want_p = pin_p_at;
      want_n = pin_n_at;
      reference_loaded = 1'b1;
    end

    abort = want_busy && (!good_at || trim_req_at);
    start = !want_busy && (rise || reference_pending) && done_at && good_at && !trim_req_at;
    if (abort) begin
      want_busy = 1'b0;
      want_p = saved_p;
      want_n = saved_n;
      packet_trim_aborts++;
    end else if (start) begin
      saved_p = want_p;
      saved_n = want_n;
      want_p = 0;
      want_n = 0;
      want_busy = 1'b1;
      want_ok = 1'b0;
      reference_pending = 1'b0;
      trim_edge = 0;
      trim_sum = 0;
      trim_sign = 0;
      trim_saturated = 1'b0;
      trim_in_range = 1'b0;
      trim_clamped = 1'b0;
      first_count = 0;
      second_count = 0;
      chosen_code = -1;
      final_code = -1;
    end else begin
      if (rise && !want_busy) reference_pending = 1'b1;
      if (want_busy) begin
        trim_edge++;
        if ((trim_edge > PTRIM_SETTLE && trim_edge < PTRIM_CHOOSE_EDGE) ||
            (trim_edge > PTRIM_CHOOSE_EDGE + PTRIM_SETTLE && trim_edge < PTRIM_EDGES))
          trim_sum = saturate_trim(trim_sum + step);

        // First count: no packet leaves both codes as they were
        if (trim_edge == PTRIM_CHOOSE_EDGE) begin
          first_count = trim_sum;
          if (trim_sum == 0) begin
            want_busy = 1'b0;
            want_p = saved_p;
            want_n = saved_n;
            packet_trims++;
          end else begin
            trim_sign = trim_sum > 0 ? 1 : -1;
            size = trim_sign * trim_sum;
            trim_in_range = size >= LADDER_UNITS - CODE_MAX && size <= LADDER_UNITS;
            chosen_code = LADDER_UNITS - size;
            if (chosen_code < 0) chosen_code = 0;
            if (chosen_code > CODE_MAX) chosen_code = CODE_MAX;
            if (trim_sign > 0) begin
              want_n = chosen_code;
              want_p = saved_p;
            end else begin
              want_p = chosen_code;
              want_n = saved_n;
            end
          end
          trim_sum = 0;
        end

        // Second count: one code of correction
        if (trim_edge == PTRIM_EDGES) begin
          second_count = trim_sign * trim_sum;
          code = trim_sign > 0 ? want_n : want_p;
          clamp = 1'b0;
          if (second_count > LADDER_UNITS + 1) begin
            if (code == 0) clamp = 1'b1;
            else code--;
          end else if (second_count < LADDER_UNITS - 1) begin
            if (code == CODE_MAX) clamp = 1'b1;
            else code++;
          end
          if (trim_sign > 0) want_n = code;
          else want_p = code;
          final_code = code;
          trim_clamped = clamp;
          want_ok = trim_in_range && second_count >= LADDER_UNITS - 4 && second_count <= LADDER_UNITS + 4 &&
                    !trim_saturated && !clamp;
          want_busy = 1'b0;
          packet_trims++;
        end
      end
    end

    if (ptrim_p !== 6'(want_p) || ptrim_n !== 6'(want_n) || ptrim_busy !== want_busy || ptrim_ok !== want_ok) begin
      if (ptrim_errors < 5)
        $display("note: edge %0d: codes %0d %0d busy %b ok %b, expected %0d %0d busy %b ok %b", edge_index,
                 ptrim_p, ptrim_n, ptrim_busy, ptrim_ok, want_p, want_n, want_busy, want_ok);
      ptrim_errors++;
    end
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
    ptrim_errors = 0;
    valid_in_trim = 0;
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
    check(ptrim_errors == 0, $sformatf("%0d edges with packet codes, ptrim_busy or ptrim_ok off the reference",
                                       ptrim_errors));
    check(valid_in_trim == 0, $sformatf("%0d count_valid pulses during a packet trim", valid_in_trim));
  endtask

  // The count is the input charge in units of Q, give or take the packets the window holds
  task automatic convert(input real current, input int length);
    int windows_before, doubles_before;
    real expected, packet;
    channel.current_na = current;
    cycles(4);
    windows_before = windows;
    doubles_before = doubles;
    acquire(length, 3);
    check(windows == windows_before + 1, "no count_valid at the end of the window");
    packet = current >= 0.0 ? channel.removing_fc(ptrim_n) : channel.adding_fc(ptrim_p);
    expected = current * length / packet;
    check(last_count >= expected - 4.0 && last_count <= expected + 4.0,
          $sformatf("count %0d at %.2f nA over %0d cycles, expected %.1f", last_count, current, length, expected));
    check(last_ovr == 1'b0, $sformatf("ovr at %.2f nA", current));

    // A packet outweighs the overshoot of a cycle below 5 nA, so no comparator asserts twice
    if (current < 5.0 && current > -5.0)
      check(doubles == doubles_before, $sformatf("double packet at %.2f nA", current));
  endtask

  // Packet-size trim tasks
  localparam int PTRIM_LEAD_CYCLES = 30;

  realtime busy_rose = 0, busy_fell = 0;
  real worst_ptrim_cycles = 0.0;
  int end_codes_reached [4];
  int range_decided = 0;
  int band_inside = 0, band_outside = 0;

  always @(posedge ptrim_busy) busy_rose = $realtime;
  always @(negedge ptrim_busy) busy_fell = $realtime;

  task automatic set_packets(input real adding_zero, input real removing_zero, input real adding_fixed,
                             input real removing_fixed);
    channel.adding_zero_fc = adding_zero;
    channel.removing_zero_fc = removing_zero;
    channel.adding_fixed_fc = adding_fixed;
    channel.removing_fixed_fc = removing_fixed;
  endtask

  // Waits for the end of a requested packet trim, and checks its time and the code it must not touch
  task automatic finish_packet_trim(input realtime requested, input int code_p, input int code_n);
    int waited = 0;
    int busy_cycles;
    real taken;
    while ((ptrim_busy === 1'b1 || busy_rose < requested) && waited <= PTRIM_LIMIT_CYCLES) begin
      cycles(1);
      waited++;
    end
    check(ptrim_busy === 1'b0 && busy_fell > requested,
          $sformatf("no packet trim ended within %0d cycles of ptrim_req", PTRIM_LIMIT_CYCLES));
    if (ptrim_busy !== 1'b0 || busy_fell < requested) return;

    taken = (busy_fell - requested) / PERIOD;
    if (taken > worst_ptrim_cycles) worst_ptrim_cycles = taken;
    check(taken <= PTRIM_LIMIT_CYCLES, $sformatf("packet trim took %.1f cycles", taken));
    busy_cycles = $rtoi((busy_fell - busy_rose) / PERIOD + 0.5);
    check(busy_cycles == (first_count == 0 ? PTRIM_CHOOSE_EDGE : PTRIM_EDGES),
          $sformatf("ptrim_busy high for %0d cycles after a first count of %0d", busy_cycles, first_count));
    if (first_count > 0)
      check(ptrim_p == code_p, $sformatf("ptrim_p moved from %0d to %0d in a trim of Q-", code_p, ptrim_p));
    else if (first_count < 0)
      check(ptrim_n == code_n, $sformatf("ptrim_n moved from %0d to %0d in a trim of Q+", code_n, ptrim_n));
    else
      check(ptrim_p == code_p && ptrim_n == code_n,
            $sformatf("codes %0d %0d after no count, %0d %0d before", ptrim_p, ptrim_n, code_p, code_n));
  endtask

  // A packet trim against a reference current, from a request that finds the loop running
  task automatic packet_trim(input real reference, input bit request_again);
    int code_p, code_n;
    realtime requested;
    channel.reference_na = reference;
    cycles(PTRIM_LEAD_CYCLES);
    code_p = ptrim_p;
    code_n = ptrim_n;
    ptrim_req = 1'b1;
    requested = $realtime;
    cycles(1);
    check(ptrim_busy === 1'b1 && busy_rose > requested, "ptrim_busy not raised on the falling edge after ptrim_req");
    check(ptrim_p === 6'd0 && ptrim_n === 6'd0 && ptrim_ok === 1'b0, "codes not at 0 or ptrim_ok high at the start");
    cycles(2);
    ptrim_req = 1'b0;

    // A second request in the trim must be ignored, then and after it
    if (request_again) begin
      cycles(300);
      ptrim_req = 1'b1;
      cycles(2);
      ptrim_req = 1'b0;
    end

    finish_packet_trim(requested, code_p, code_n);
    channel.reference_na = 0.0;
    if (request_again) begin
      cycles(10);
      check(ptrim_busy === 1'b0, "a request during the trim started another one");
    end
  endtask

  function automatic real clamp_code(input real code);
    if (code < 0.0) return 0.0;
    if (code > CODE_MAX) return CODE_MAX;
    return code;
  endfunction

  // The sign's codes against the ones the model's charges call for. A count is off by up to
  // 1.4 from I M T / Q, because the integrator's residue spans a packet and a cycle's step.
  // ok_expected is 1 or 0, or -1 where the reference alone decides.
  task automatic check_packet_trim(input real reference, input int ok_expected);
    real zero, fixed, first_ideal, final_ideal, charge;
    int code;
    if (reference > 0.0) begin
      zero = channel.removing_zero_fc;
      fixed = channel.removing_fixed_fc;
      code = ptrim_n;
    end else begin
      zero = channel.adding_zero_fc;
      fixed = channel.adding_fixed_fc;
      code = ptrim_p;
    end
    charge = zero * (1.0 - code / real'(LADDER_UNITS)) + fixed;
    first_ideal = clamp_code(LADDER_UNITS - (reference > 0.0 ? reference : -reference) * PTRIM_COUNT / (zero + fixed));
    final_ideal = clamp_code(LADDER_UNITS * (1.0 - (PACKET_FC - fixed) / zero));
    check(first_count * reference > 0.0, $sformatf("first count %0d at %.2f nA", first_count, reference));
    check(chosen_code >= first_ideal - 1.5 && chosen_code <= first_ideal + 1.5,
          $sformatf("first code %0d, expected %.2f", chosen_code, first_ideal));
    check(code == chosen_code || (code - chosen_code) * (final_ideal - chosen_code) > 0.0,
          $sformatf("code %0d then %0d, away from %.2f", chosen_code, code, final_ideal));

    // One step of correction can leave a large charge that does not scale short of its code
    if (fixed == 0.0)
      check(code >= final_ideal - 2.0 && code <= final_ideal + 2.0,
            $sformatf("code %0d after the trim, expected %.2f", code, final_ideal));
    if (ok_expected >= 0)
      check(ptrim_ok === 1'(ok_expected), $sformatf("ptrim_ok %b with code %0d, counts %0d and %0d", ptrim_ok, code,
                                                   first_count, second_count));
    if (ptrim_ok === 1'b1)
      check(charge >= 0.965 * PACKET_FC && charge <= 1.035 * PACKET_FC,
            $sformatf("packet of %.3f fC after a trim with ptrim_ok", charge));
    $display("packet trim at %.2f nA: counts %0d and %0d, code %0d then %0d, ok %b, %.3f fC", reference,
             first_count, second_count, chosen_code, code, ptrim_ok, charge);
  endtask

  // A sweep near one end of the range, which must reach the end code with ptrim_ok at least once
  task automatic trim_near_end(input real reference, input real ideal_code);
    real zero;
    int end_code, index;
    zero = PACKET_FC / (1.0 - ideal_code / LADDER_UNITS);
    if (reference > 0.0) channel.removing_zero_fc = zero;
    else channel.adding_zero_fc = zero;
    packet_trim(reference, 1'b0);
    check_packet_trim(reference, -1);
    end_code = ideal_code < 32.0 ? 0 : CODE_MAX;
    index = (reference > 0.0 ? 2 : 0) + (end_code == 0 ? 0 : 1);
    if ((reference > 0.0 ? ptrim_n : ptrim_p) == end_code && ptrim_ok === 1'b1) end_codes_reached[index]++;
    if (!trim_in_range && !trim_clamped && second_count >= LADDER_UNITS - 4 && second_count <= LADDER_UNITS + 4)
      range_decided++;
  endtask

  // An abort of a packet trim some edges after its start, by a brown-out or by trim_req
  task automatic abort_packet_trim(input real reference, input int edges, input bit brownout);
    int code_p, code_n;
    realtime start;
    channel.reference_na = reference;
    cycles(PTRIM_LEAD_CYCLES);
    code_p = ptrim_p;
    code_n = ptrim_n;
    ptrim_req = 1'b1;
    cycles(1);
    ptrim_req = 1'b0;
    cycles(edges - 1);
    check(ptrim_busy === 1'b1, $sformatf("no packet trim %0d edges after its start", edges));
    if (edges > PTRIM_CHOOSE_EDGE)
      check((reference > 0.0 ? ptrim_n != code_n : ptrim_p != code_p),
            "chosen code equal to the one in use before the trim, so a restore would not show");

    if (brownout) begin
      bias_ok = 1'b0;
      cycles(BROWNOUT_CYCLES);
    end else begin
      trim_req = 1'b1;
      start = $realtime;
      cycles(1);
      trim_req = 1'b0;
    end
    check(ptrim_busy === 1'b0 && ptrim_ok === 1'b0 && trim_done === 1'b0,
          $sformatf("busy %b ok %b trim_done %b after an abort %0d edges into the packet trim", ptrim_busy,
                    ptrim_ok, trim_done, edges));
    check(ptrim_p == code_p && ptrim_n == code_n,
          $sformatf("codes %0d %0d after an abort, %0d %0d before the trim", ptrim_p, ptrim_n, code_p, code_n));
    channel.reference_na = 0.0;
    if (brownout) begin
      cycles(5);
      bias_ok = 1'b1;
      await_trim($realtime, "bias_ok rising after a packet trim");
    end else begin
      await_trim(start, "trim_req in a packet trim");
    end
    cycles(5);
    check(ptrim_busy === 1'b0 && ptrim_p == code_p && ptrim_n == code_n && ptrim_ok === 1'b0,
          "packet trim or codes moved after the comparator trim that followed an abort");
  endtask

  // A request that must wait for the comparator trim, then the packet trim it starts
  task automatic held_packet_trim(input real reference, input realtime requested, input int code_p,
                                  input int code_n);
    while (trim_done !== 1'b1 && ($realtime - requested) < 2 * TRIM_LIMIT_CYCLES * PERIOD) cycles(1);
    check(trim_done === 1'b1, "no comparator trim after a held packet trim request");
    cycles(1);
    check(ptrim_busy === 1'b1 && busy_rose > trim_done_rose && busy_rose - trim_done_rose < 1.5 * PERIOD,
          "held packet trim not started on the edge after trim_done");
    finish_packet_trim(requested, code_p, code_n);
    check_packet_trim(reference, 1);
    channel.reference_na = 0.0;
  endtask

  int doubles_before;
  longint ordered_before;
  real offset;
  realtime requested;
  int code_p, code_n;
  int edges_into [4] = '{8, 200, 425, 600};
  int windows_before;
  realtime start_cycle;

  initial begin
    // Start-up
    // The packets are 10 fC at the codes stored at test
    begin_scenario("start-up");
    #100ns rst_n = 1'b0;
    channel.offset_hi_mv = 3.3;
    channel.offset_lo_mv = -4.1;
    channel.reset_mv = 0.7;
    set_packets(PACKET_FC * LADDER_UNITS / (LADDER_UNITS - ptrim_in_p),
                PACKET_FC * LADDER_UNITS / (LADDER_UNITS - ptrim_in_n), 0.0, 0.0);
    cycles(3);
    check(ptrim_p === 6'd0 && ptrim_n === 6'd0 && ptrim_busy === 1'b0 && ptrim_ok === 1'b0,
          "packet codes, ptrim_busy or ptrim_ok not cleared in reset");
    rst_n = 1'b1;
    cycles(5);
    check(ptrim_p == ptrim_in_p && ptrim_n == ptrim_in_n,
          $sformatf("codes %0d %0d after reset, %0d %0d on the pins", ptrim_p, ptrim_n, ptrim_in_p, ptrim_in_n));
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

    // Packet-size trim of each sign
    begin_scenario("packet trim");
    channel.current_na = 0.0;
    set_packets(11.3, 12.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    check_packet_trim(REFERENCE_NA, 1);
    packet_trim(-REFERENCE_NA, 1'b1);
    check_packet_trim(-REFERENCE_NA, 1);
    convert(1.0, 400);
    convert(-1.0, 400);
    end_scenario();

    // Codes at both ends of the range and past them
    begin_scenario("packet trim range");
    channel.current_na = 0.0;
    end_codes_reached = '{0, 0, 0, 0};
    for (int index = -3; index < 3; index++) begin
      trim_near_end(REFERENCE_NA, 0.3 * index);
      trim_near_end(-REFERENCE_NA, 0.3 * index);
      trim_near_end(REFERENCE_NA, CODE_MAX - 0.3 * index);
      trim_near_end(-REFERENCE_NA, CODE_MAX - 0.3 * index);
    end
    check(end_codes_reached[0] > 0 && end_codes_reached[1] > 0 && end_codes_reached[2] > 0 &&
          end_codes_reached[3] > 0,
          $sformatf("codes 0 and 63 with ptrim_ok reached %0d and %0d times for Q+, %0d and %0d for Q-",
                    end_codes_reached[0], end_codes_reached[1], end_codes_reached[2], end_codes_reached[3]));

    // Just past an end, the first count's range alone can hold ptrim_ok low
    check(range_decided > 0, "no trim where only the first count's range kept ptrim_ok low");
    set_packets(9.0, 9.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    check_packet_trim(REFERENCE_NA, 0);
    check(ptrim_n == 0, $sformatf("Q- code %0d past the low end", ptrim_n));
    packet_trim(-REFERENCE_NA, 1'b0);
    check_packet_trim(-REFERENCE_NA, 0);
    check(ptrim_p == 0, $sformatf("Q+ code %0d past the low end", ptrim_p));
    set_packets(20.0, 20.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    check_packet_trim(REFERENCE_NA, 0);
    check(ptrim_n == CODE_MAX, $sformatf("Q- code %0d past the high end", ptrim_n));
    packet_trim(-REFERENCE_NA, 1'b0);
    check_packet_trim(-REFERENCE_NA, 0);
    check(ptrim_p == CODE_MAX, $sformatf("Q+ code %0d past the high end", ptrim_p));

    // 25 nA orders a double packet every cycle, so both counts saturate
    set_packets(10.0, 10.0, 0.0, 0.0);
    packet_trim(25.0, 1'b0);
    check_packet_trim(25.0, 0);
    check(first_count == PTRIM_SUM_MAX && ptrim_n == 0,
          $sformatf("first count %0d and Q- code %0d at 25 nA", first_count, ptrim_n));
    packet_trim(-25.0, 1'b0);
    check_packet_trim(-25.0, 0);
    check(first_count == -PTRIM_SUM_MAX && ptrim_p == 0,
          $sformatf("first count %0d and Q+ code %0d at -25 nA", first_count, ptrim_p));
    end_scenario();

    // No reference: no packet leaves the codes as they were, and a stray one clamps
    begin_scenario("packet trim without reference");
    channel.current_na = 0.0;
    set_packets(11.3, 12.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    packet_trim(-REFERENCE_NA, 1'b0);
    code_p = ptrim_p;
    code_n = ptrim_n;
    packet_trim(0.0, 1'b0);
    check(first_count == 0 && ptrim_p == code_p && ptrim_n == code_n && ptrim_ok === 1'b0,
          $sformatf("count %0d, codes %0d %0d and ok %b without a reference", first_count, ptrim_p, ptrim_n,
                    ptrim_ok));
    packet_trim(0.05, 1'b0);
    check(ptrim_ok === 1'b0, "ptrim_ok after a trim at 0.05 nA");
    check(first_count == 0 ? ptrim_n == code_n : ptrim_n == CODE_MAX,
          $sformatf("Q- code %0d after a first count of %0d at 0.05 nA", ptrim_n, first_count));
    $display("packet trim at 0.05 nA: counts %0d and %0d, codes %0d %0d", first_count, second_count, ptrim_p,
             ptrim_n);
    end_scenario();

    // Second count moving the code up and down, from a charge that the code does not scale
    begin_scenario("packet trim correction");
    channel.current_na = 0.0;
    set_packets(14.0, 12.0, -0.8, 0.7);
    packet_trim(REFERENCE_NA, 1'b0);
    check_packet_trim(REFERENCE_NA, 1);
    check(final_code == chosen_code + 1, $sformatf("Q- code %0d then %0d, expected a step up", chosen_code,
                                                   final_code));
    packet_trim(-REFERENCE_NA, 1'b0);
    check_packet_trim(-REFERENCE_NA, 1);
    check(final_code == chosen_code - 1, $sformatf("Q+ code %0d then %0d, expected a step down", chosen_code,
                                                   final_code));
    set_packets(12.0, 14.0, 0.7, -0.8);
    packet_trim(REFERENCE_NA, 1'b0);
    check_packet_trim(REFERENCE_NA, 1);
    check(final_code == chosen_code - 1, $sformatf("Q- code %0d then %0d, expected a step down", chosen_code,
                                                   final_code));
    packet_trim(-REFERENCE_NA, 1'b0);
    check_packet_trim(-REFERENCE_NA, 1);
    check(final_code == chosen_code + 1, $sformatf("Q+ code %0d then %0d, expected a step up", chosen_code,
                                                   final_code));

    // Second counts at the edges of the band of +-4 that ptrim_ok allows
    for (int index = 0; index < 4; index++) begin
      set_packets(14.0, 12.0, -1.2 - 0.2 * index, 0.9 + 0.1 * index);
      for (int sign = -1; sign <= 1; sign += 2) begin
        packet_trim(sign * REFERENCE_NA, 1'b0);
        check_packet_trim(sign * REFERENCE_NA, -1);
        if ((second_count == LADDER_UNITS - 4 || second_count == LADDER_UNITS + 4) && ptrim_ok === 1'b1)
          band_inside++;
        if ((second_count == LADDER_UNITS - 5 || second_count == LADDER_UNITS + 5) && ptrim_ok === 1'b0)
          band_outside++;
      end
    end
    check(band_inside > 0 && band_outside > 0,
          $sformatf("%0d second counts 4 off with ptrim_ok and %0d 5 off without", band_inside, band_outside));
    end_scenario();

    // Aborts in the first settle, first count, second settle and second count
    // Larger charges than the codes in use call for move the chosen code well away from them.
    begin_scenario("packet trim aborts");
    channel.current_na = 0.0;
    set_packets(11.3, 12.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    packet_trim(-REFERENCE_NA, 1'b0);
    set_packets(15.0, 15.5, 0.0, 0.0);
    foreach (edges_into[index]) begin
      abort_packet_trim(index % 2 ? -REFERENCE_NA : REFERENCE_NA, edges_into[index], 1'b0);
      abort_packet_trim(index % 2 ? REFERENCE_NA : -REFERENCE_NA, edges_into[index], 1'b1);
    end
    end_scenario();

    // Windows during a packet trim give no count, and the first window after it counts
    begin_scenario("acq in a packet trim");
    set_packets(11.3, 12.0, 0.0, 0.0);
    channel.current_na = 0.0;
    cycles(3);
    windows_before = windows;
    acq = 1'b1;
    fork
      packet_trim(REFERENCE_NA, 1'b0);
      begin
        cycles(PTRIM_LEAD_CYCLES + 20);
        acquire(97, 1);
        acquire(150, 3);
        acquire(211, 1);
        acquire(2, 1);
        acquire(1, 2);

        // A window across the end counts from the edge after it
        acq = 1'b1;
        while (ptrim_busy !== 1'b0) cycles(1);
        channel.current_na = 3.0;
        cycles(60);
        acq = 1'b0;
        cycles(2);
        channel.current_na = 0.0;
      end
    join
    check(windows == windows_before + 1, $sformatf("%0d windows closed during or across a packet trim",
                                                   windows - windows_before));
    check_packet_trim(REFERENCE_NA, 1);
    cycles(3);
    convert(2.5, 300);
    convert(-2.5, 300);
    end_scenario();

    // Reset clears the codes, then loads them from the pins, and a request in the comparator
    // trim waits for its end
    begin_scenario("packet codes at reset");
    channel.current_na = 0.0;
    set_packets(11.3, 12.0, 0.0, 0.0);
    packet_trim(REFERENCE_NA, 1'b0);
    check(ptrim_ok === 1'b1, "no ptrim_ok before the reset");
    ptrim_in_p = 6'd5;
    ptrim_in_n = 6'd58;
    rst_n = 1'b0;
    cycles(2);
    check(ptrim_p === 6'd0 && ptrim_n === 6'd0 && ptrim_busy === 1'b0 && ptrim_ok === 1'b0,
          "packet codes, ptrim_busy or ptrim_ok not cleared in reset");
    rst_n = 1'b1;
    cycles(1);
    check(ptrim_p == 5 && ptrim_n == 58, $sformatf("codes %0d %0d after reset, 5 58 on the pins", ptrim_p, ptrim_n));
    ptrim_in_p = 6'd40;
    ptrim_in_n = 6'd9;
    channel.reference_na = -REFERENCE_NA;
    cycles(10);
    check(ptrim_p == 5 && ptrim_n == 58, "codes followed the pins after reset");
    ptrim_req = 1'b1;
    requested = $realtime;
    cycles(2);
    ptrim_req = 1'b0;
    check(ptrim_busy === 1'b0, "packet trim started during the comparator trim");
    held_packet_trim(-REFERENCE_NA, requested, 5, 58);

    // In a packet trim, then while bias_ok is low
    channel.reference_na = REFERENCE_NA;
    ptrim_req = 1'b1;
    cycles(1);
    ptrim_req = 1'b0;
    cycles(120);
    rst_n = 1'b0;
    cycles(2);
    check(ptrim_p === 6'd0 && ptrim_n === 6'd0 && ptrim_busy === 1'b0 && ptrim_ok === 1'b0,
          "packet codes, ptrim_busy or ptrim_ok not cleared by a reset in a packet trim");
    rst_n = 1'b1;
    start_cycle = $realtime;
    cycles(1);
    check(ptrim_p == 40 && ptrim_n == 9, $sformatf("codes %0d %0d after reset, 40 9 on the pins", ptrim_p, ptrim_n));
    await_trim(start_cycle, "reset");
    bias_ok = 1'b0;
    cycles(BROWNOUT_CYCLES);
    ptrim_req = 1'b1;
    requested = $realtime;
    cycles(1);
    ptrim_req = 1'b0;
    cycles(5);
    bias_ok = 1'b1;
    held_packet_trim(REFERENCE_NA, requested, 40, 9);
    end_scenario();

    // Requests in a comparator trim that trim_req started, and together with trim_req
    begin_scenario("packet trim request in the comparator trim");
    channel.current_na = 0.0;
    channel.reference_na = -REFERENCE_NA;
    cycles(PTRIM_LEAD_CYCLES);
    code_p = ptrim_p;
    code_n = ptrim_n;
    trim_req = 1'b1;
    cycles(1);
    trim_req = 1'b0;
    cycles(6);
    ptrim_req = 1'b1;
    requested = $realtime;
    cycles(1);
    ptrim_req = 1'b0;
    held_packet_trim(-REFERENCE_NA, requested, code_p, code_n);
    channel.reference_na = REFERENCE_NA;
    cycles(PTRIM_LEAD_CYCLES);
    code_p = ptrim_p;
    code_n = ptrim_n;
    trim_req = 1'b1;
    ptrim_req = 1'b1;
    requested = $realtime;
    cycles(1);
    trim_req = 1'b0;
    ptrim_req = 1'b0;
    check(ptrim_busy === 1'b0 && trim_done === 1'b0, "packet trim started together with trim_req");
    held_packet_trim(REFERENCE_NA, requested, code_p, code_n);
    end_scenario();

    $display("windows = %0d", windows);
    $display("trims_reachable = %0d", reachable_trims);
    $display("trims_past_low_end = %0d", low_end_trims);
    $display("trims_past_high_end = %0d", high_end_trims);
    $display("trim_cycles_max = %.1f", worst_trim_cycles);
    $display("packet_trims = %0d", packet_trims);
    $display("packet_trim_aborts = %0d", packet_trim_aborts);
    $display("ptrim_cycles_max = %.1f", worst_ptrim_cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

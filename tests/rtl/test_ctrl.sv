`timescale 1ns/1ps

module test_ctrl;

  localparam real PERIOD = 200.0;
  localparam real TONE_MV = 26.0;
  localparam real WINDOW = 0.12;
  localparam int SWEEP_POINTS = 233;
  localparam int MAX_SEGMENTS = 20;
  localparam int READY_EDGE = 20;

  localparam logic [4:0] Q1 = 5'b00001;
  localparam logic [4:0] Q2 = 5'b00010;
  localparam logic [4:0] Q3 = 5'b00100;
  localparam logic [4:0] Q5 = 5'b01000;
  localparam logic [4:0] Q10 = 5'b10000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  // en starts high, so that the clear of the en synchroniser (rst_n & en)
  // falls when reset is asserted. An event simulator never sees a clear
  // that is low from time zero, and those flops would stay unknown.
  logic        en = 1'b1;
  logic [2:0]  q_code = 3'd3;
  logic        dec = 1'b0;
  logic [30:0] therm;
  logic        th, tq;
  logic [4:0]  qsel;
  logic [4:0]  trim;
  logic        tone, sfall, sen, busy, done, range_err;
  logic [6:0]  code;

  int passed = 0;
  int failed = 0;
  bit quiet = 1'b0;

  duitune_ctrl dut (.*);

  // REF stops at the level it has when clock_run falls, and restarts on the same grid
  bit clock_run = 1'b1;
  always #(PERIOD / 2) if (clock_run) clk = ~clk;

  initial begin
    #1s;
    $fatal(1, "test_ctrl timed out");
  end

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      if (!quiet) $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s %s (t = %0t)", name, detail, $time);
    end
  endtask

  function automatic logic [4:0] q_of(input logic [2:0] value);
    case (value)
      3'd1:    return Q2;
      3'd2:    return Q3;
      3'd3:    return Q5;
      3'd4:    return Q10;
      default: return Q1;
    endcase
  endfunction

  function automatic real q_value(input logic [4:0] value);
    case (value)
      Q2:      return 2.0;
      Q3:      return 3.0;
      Q5:      return 5.0;
      Q10:     return 10.0;
      default: return 1.0;
    endcase
  endfunction

  // filter and slicer model
  // The slicer input is A*y/(1+y^2) plus offset and trim, with
  // y = Q*(code/lock - lock/code) in seven-bit codes, so a trial above lock
  // reads lead (dec = 1) and a positive offset pushes towards lead. A
  // falling-edge evaluation sees the tone inverted. flip_code reverses the
  // decisions of an upper-bit step at that trial, and noise flips the
  // rising-edge decision taken a given number of edges after the last change
  // of code, Q, trim or tone.
  real         lock = 64.0;
  real         offset_mv = 0.0;
  real         trim_step_mv = 0.75;
  real         code_offset_mv[128];
  bit          tone_on = 1'b1;
  int          flip_code = -1;
  logic [31:0] noise = '0;

  task automatic clear_model;
    offset_mv = 0.0;
    trim_step_mv = 0.75;
    tone_on = 1'b1;
    flip_code = -1;
    noise = '0;
    for (int k = 0; k < 128; k++) code_offset_mv[k] = 0.0;
  endtask

  function automatic real trim_mv(input logic [4:0] value);
    real magnitude;
    magnitude = value[3:0] * trim_step_mv;
    return value[4] ? -magnitude : magnitude;
  endfunction

  function automatic real tone_mv(input int trial, input logic [4:0] q);
    real y;
    y = q_value(q) * (trial / lock - lock / trial);
    return TONE_MV * y / (1.0 + y * y);
  endfunction

  function automatic bit slicer(input int trial, input logic [4:0] q, input logic [4:0] trim_value,
                                input bit tone_value, input bit falling, input int age);
    real input_mv;
    bit lead;
    input_mv = offset_mv + code_offset_mv[trial] + trim_mv(trim_value);
    if (tone_value && tone_on) input_mv += falling ? -tone_mv(trial, q) : tone_mv(trial, q);
    lead = input_mv > 0.0;
    if (tone_value && q != Q5 && trial == flip_code) lead = !lead;
    if (!falling && age < 32 && noise[age]) lead = !lead;
    return lead;
  endfunction

  // slicer clock as the core makes it: sclk = REF ? sen : sfall
  // The slicer evaluates at every rising edge of sclk. An evaluation on an
  // edge where code, Q, trim or tone change gives a wrong decision, and so
  // does one away from a REF edge or after less than half a cycle of reset.
  // A high pulse shorter than half a cycle corrupts the latched decision.
  // While en is low the slicer is off, so its clock is not checked.
  logic        sclk;
  logic [17:0] state_now, state_last = '0;
  int          age = 0;
  realtime     change_time = 0.0, sclk_fall = -1.0e9, sclk_rise = -1.0e9;
  realtime     fall_delay_min = 1.0e9;
  int          rising_evaluations = 0;
  int          falling_ages[$];
  int          clock_errors = 0;
  int          early_falls = 0;

  assign state_now = {code, qsel, trim, tone};
  assign sclk = clk ? sen : sfall;

  always @(posedge clk) begin
    #1;
    if (state_now != state_last) begin
      age = 0;
      change_time = $realtime - 1.0;
    end else age = age + 1;
    state_last = state_now;
  end

  function automatic bit at_ref_edge(input realtime now);
    return now == PERIOD / 2 * $floor(now / (PERIOD / 2));
  endfunction

  always @(posedge sclk) begin
    realtime now;
    logic [17:0] state_before;
    bit lead, clean;
    now = $realtime;
    state_before = state_now;
    clean = at_ref_edge(now) && now - sclk_fall >= PERIOD / 2;
    sclk_rise = now;
    if (!clean) clock_errors++;
    if (clk) begin
      lead = slicer(code, qsel, trim, tone, 1'b0, age + 1);
      rising_evaluations++;
    end else begin
      lead = slicer(code, qsel, trim, tone, 1'b1, age);
      falling_ages.push_back(age);
      if (now - change_time < fall_delay_min) fall_delay_min = now - change_time;
      if (now - change_time < 1.5 * PERIOD) early_falls++;
    end
    #0.5;
    dec <= #3.5 (clean && state_now == state_before) ? lead : !lead;
  end

  always @(negedge sclk) begin
    sclk_fall = $realtime;
    if (rst_n && en && sclk_fall - sclk_rise < PERIOD / 2) begin
      clock_errors++;
      dec <= #4.5 !dec;
    end
  end

  // slicer enables
  // sen may change only on REF's falling edge and sfall only on its rising
  // edge, except through reset or en low, and the two are never high together.
  int enable_overlaps = 0;
  int sen_moves = 0;
  int sfall_moves = 0;

  always @(sen or sfall) if (sen && sfall) enable_overlaps++;
  always @(sen) if (rst_n && en && !(at_ref_edge($realtime) && !clk)) sen_moves++;
  always @(sfall) if (rst_n && en && !(at_ref_edge($realtime) && clk)) sfall_moves++;

  // output monitor
  bit monitor_on = 1'b0;
  int monitor_errors = 0;

  // Icarus 13 reports a concatenation as unknown, so test one vector.
  logic [55:0] outputs;
  assign outputs = {therm, th, tq, qsel, trim, tone, sfall, sen, busy, done, range_err, code};

  function automatic logic [30:0] therm_of(input logic [6:0] value);
    for (int k = 1; k <= 31; k++) therm_of[k - 1] = value[6:2] >= k;
  endfunction

  task automatic monitor_fail(input string what);
    monitor_errors++;
    if (monitor_errors < 5)
      $display("FAIL %s code=%0d trim=%b qsel=%b tone=%b sfall=%b sen=%b busy=%b done=%b range_err=%b (t = %0t)",
               what, code, trim, qsel, tone, sfall, sen, busy, done, range_err, $time);
  endtask

  task automatic monitor_sample;
    if ($isunknown(outputs)) monitor_fail("unknown output");
    else if (therm != therm_of(code) || th != code[1] || tq != code[0] || (busy && (done || range_err))
             || (sfall && !busy) || (tone && !busy) || (!busy && qsel != q_of(q_code))
             || (!clk && sen && !busy))
      monitor_fail("output rule");
  endtask

  always @(clk) if (monitor_on) begin
    #2;
    monitor_sample();
  end

  // en moves while REF may be stopped, so the monitor samples there too
  always @(en) if (monitor_on) begin
    #2;
    monitor_sample();
  end

  // gated clock edges
  int gated_edges = 0;
  always @(posedge dut.gclk) gated_edges++;

  // expected search
  // Each segment is a run of REF cycles with the same code, Q, trim and tone.
  int         expected_count;
  int         expected_code_at[MAX_SEGMENTS];
  logic [4:0] expected_q[MAX_SEGMENTS];
  logic [4:0] expected_trim_at[MAX_SEGMENTS];
  bit         expected_tone[MAX_SEGMENTS];
  int         expected_length[MAX_SEGMENTS];
  int         expected_falls[$];
  int         expected_code, expected_trim_cycles, expected_held_code;
  logic [4:0] expected_trim, expected_held_trim;
  bit         expected_range, expected_tone_seen;

  function automatic void expect_segment(input int trial, input logic [4:0] q, input logic [4:0] trim_value,
                                         input bit tone_value, input int length);
    int last;
    last = expected_count - 1;
    if (expected_count > 0 && expected_code_at[last] == trial && expected_q[last] == q
        && expected_trim_at[last] == trim_value && expected_tone[last] == tone_value)
      expected_length[last] += length;
    else begin
      expected_code_at[expected_count] = trial;
      expected_q[expected_count] = q;
      expected_trim_at[expected_count] = trim_value;
      expected_tone[expected_count] = tone_value;
      expected_length[expected_count] = length;
      expected_count++;
    end
  endfunction

  // the steps at Q = 5 run one trim step short of the trim found, and only they show the tone
  function automatic logic [4:0] search_trim(input logic [4:0] value);
    return (value[3:0] != 4'd0) ? {value[4], value[3:0] - 4'd1} : {~value[4], 4'd1};
  endfunction

  // A code step ends after two agreeing votes and takes a third only when they differ.
  task automatic reference(input int held_code, input logic [4:0] held_trim);
    int upper, fine, approx, trial, votes, settle, length;
    logic [4:0] trim_value, trim_try, q;
    bit lead, fall, tone_seen, one_sided, first, second;

    expected_count = 0;
    expected_falls.delete();

    // trim at code 64 with the tone off
    votes = 0;
    for (int vote_age = 3; vote_age <= 5; vote_age++) votes += slicer(64, Q1, 5'd0, 1'b0, 1'b0, vote_age);
    trim_value = {votes >= 2, 4'b0000};
    expect_segment(64, Q1, 5'd0, 1'b0, 6);
    for (int index = 3; index >= 0; index--) begin
      trim_try = trim_value | (5'd1 << index);
      votes = 0;
      for (int vote_age = 1; vote_age <= 3; vote_age++) votes += slicer(64, Q1, trim_try, 1'b0, 1'b0, vote_age);
      expect_segment(64, Q1, trim_try, 1'b0, 4);
      if ((votes >= 2) == trim_value[4]) trim_value = trim_try;
    end
    expected_trim = trim_value;
    expected_trim_cycles = 22;

    // code search with the tone on: bits 6 to 4, five bits from 16 below, then the repair
    upper = 0;
    fine = 0;
    tone_seen = 1'b0;
    one_sided = 1'b0;
    for (int step = 0; step < 9; step++) begin
      approx = 16 * upper + fine;
      if (step < 3) trial = 16 * (upper | (4 >> step));
      else if (step < 8) trial = 16 * upper + (fine | (16 >> (step - 3)));
      else trial = approx + approx % 2;
      q = (step == 0) ? Q1 : (step <= 2) ? Q2 : Q5;
      settle = (step == 0) ? 3 : (step <= 2) ? 4 : 8;
      if (step == 3) trim_value = search_trim(trim_value);

      first = slicer(trial, q, trim_value, 1'b1, 1'b0, settle);
      second = slicer(trial, q, trim_value, 1'b1, 1'b0, settle + 1);
      if (first == second) begin
        lead = first;
        length = settle + 2;
      end else begin
        lead = slicer(trial, q, trim_value, 1'b1, 1'b0, settle + 2);
        length = settle + 3;
      end
      fall = slicer(trial, q, trim_value, 1'b1, 1'b1, settle - 2);
      expected_falls.push_back(settle - 2);
      if (fall != lead && step >= 3) tone_seen = 1'b1;
      expect_segment(trial, q, trim_value, 1'b1, length);

      if (step < 3) begin
        if (!lead) upper = trial / 16;
        if (step == 2) upper = (upper == 0) ? 0 : upper - 1;
      end else if (step < 8) begin
        if (!lead) fine = trial - 16 * upper;
        approx = 16 * upper + fine;
        if (step == 7 && approx == 127) begin
          expected_code = 127;
          expected_range = 1'b1;
          break;
        end else if (step == 7 && approx == 0) begin
          fine = 1;
          one_sided = 1'b1;
        end
      end else begin
        expected_code = trial - lead;
        expected_range = one_sided;
      end
    end

    // a search that never saw the tone keeps what was held
    expected_tone_seen = tone_seen;
    expected_held_code = expected_code;
    expected_held_trim = expected_trim;
    if (!tone_seen) begin
      expected_held_code = held_code;
      expected_held_trim = held_trim;
      expected_range = 1'b1;
    end
  endtask

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk);
    @(negedge clk) start = 1'b0;
  endtask

  task automatic power_up;
    #37 en = 1'b1;
    cycles(READY_EDGE + 4);
  endtask

  task automatic power_down;
    #53 en = 1'b0;
    cycles(6);
  endtask

  // the first REF rising edge after en rises that sees busy high, counted from 1
  task automatic busy_edge_after_en(input int limit, output int first_busy);
    first_busy = -1;
    for (int edge_index = 1; edge_index <= limit; edge_index++) begin
      @(posedge clk);
      #1;
      if (busy && first_busy < 0) first_busy = edge_index;
    end
  endtask

  // run one search and compare it with the reference
  // A want value below zero is not checked. start rises start_offset before
  // (negative) or after a REF rising edge and is held until busy has been
  // high for two cycles.
  int longest_search = 0;
  int shortest_search = 1000;
  int total_search = 0;
  int searches = 0;
  int longest_trim = 0;
  int last_code;

  task automatic search(input string name, input real lock_point, input int want_code = -1,
                        input int want_range = -1, input int want_trim = -1,
                        input real start_offset = -PERIOD / 2);
    int codes[MAX_SEGMENTS], lengths[MAX_SEGMENTS];
    logic [4:0] qs[MAX_SEGMENTS], trims[MAX_SEGMENTS];
    bit tones[MAX_SEGMENTS];
    int segments, busy_cycles, trim_cycles, evaluations_before, expected_rising, waited, taken_at;
    bit sequence_ok, falls_ok, latency_ok;
    realtime edge_time;

    lock = lock_point;
    reference(code, trim);
    check({name, " reference"}, (want_code < 0 || expected_held_code == want_code)
          && (want_range < 0 || expected_range == want_range)
          && (want_trim < 0 || expected_held_trim == want_trim),
          $sformatf("reference gives code %0d range_err %0b trim %b", expected_held_code, expected_range,
                    expected_held_trim));

    @(negedge clk);
    edge_time = $realtime + PERIOD / 2;
    #(PERIOD / 2 + start_offset) start = 1'b1;
    falling_ages.delete();
    evaluations_before = rising_evaluations;
    segments = 0;
    busy_cycles = 0;
    trim_cycles = -1;
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (!busy && waited < 8);
    taken_at = $rtoi(($realtime - 1.0 - edge_time) / PERIOD + 0.5);

    while (busy && busy_cycles < 200) begin
      if (segments == 0 || codes[segments - 1] != code || qs[segments - 1] != qsel
          || trims[segments - 1] != trim || tones[segments - 1] != tone) begin
        if (segments < MAX_SEGMENTS) begin
          codes[segments] = code;
          qs[segments] = qsel;
          trims[segments] = trim;
          tones[segments] = tone;
          lengths[segments] = 0;
        end
        segments++;
      end
      if (segments <= MAX_SEGMENTS) lengths[segments - 1]++;
      if (tone && trim_cycles < 0) trim_cycles = busy_cycles;
      busy_cycles++;
      if (busy_cycles == 2) start = 1'b0;
      @(posedge clk);
      #1;
    end
    start = 1'b0;
    @(negedge clk);
    #1;

    sequence_ok = segments == expected_count;
    for (int i = 0; i < segments && sequence_ok; i++)
      sequence_ok = codes[i] == expected_code_at[i] && qs[i] == expected_q[i] && trims[i] == expected_trim_at[i]
                    && tones[i] == expected_tone[i] && lengths[i] == expected_length[i];
    falls_ok = falling_ages.size() == expected_falls.size();
    for (int i = 0; i < falling_ages.size() && falls_ok; i++) falls_ok = falling_ages[i] == expected_falls[i];

    // each falling-edge vote takes two rising edges from the search
    expected_rising = -2 * expected_falls.size();
    for (int i = 0; i < expected_count; i++) expected_rising += expected_length[i];

    // two synchroniser flops, then the edge that takes the start
    if (start_offset < 0.0) latency_ok = taken_at == 2;
    else if (start_offset > 0.0) latency_ok = taken_at == 3;
    else latency_ok = taken_at == 2 || taken_at == 3;

    check({name, " start taken"}, busy_cycles > 0 && latency_ok,
          $sformatf("busy after %0d edges from the edge at %0t", taken_at, edge_time));
    check({name, " trials"}, sequence_ok, $sformatf("got %0d segments, expected %0d", segments, expected_count));
    check({name, " falling-edge votes"}, falls_ok,
          $sformatf("%0d falling-edge evaluations, expected %0d", falling_ages.size(), expected_falls.size()));
    check({name, " rising-edge evaluations"}, rising_evaluations - evaluations_before == expected_rising,
          $sformatf("%0d, expected %0d", rising_evaluations - evaluations_before, expected_rising));
    check({name, " trim phase"}, trim_cycles == expected_trim_cycles, $sformatf("tone after %0d cycles", trim_cycles));
    check({name, " result"}, code == expected_held_code && range_err == expected_range && trim == expected_held_trim
                             && done && !busy && !sen && !sfall && !tone && qsel == q_of(q_code),
          $sformatf("code %0d range_err %0b trim %b done %0b, expected code %0d range_err %0b trim %b",
                    code, range_err, trim, done, expected_held_code, expected_range, expected_held_trim));
    if (busy_cycles > longest_search) longest_search = busy_cycles;
    if (busy_cycles > 0 && busy_cycles < shortest_search) shortest_search = busy_cycles;
    total_search += busy_cycles;
    searches++;
    if (trim_cycles > longest_trim) longest_trim = trim_cycles;
    last_code = code;
  endtask

  // locks from code 8 to 124 in steps of half a code, for offsets of both signs
  task automatic sweep(input string name, input real offset, input real step, inout int outside);
    real lock_point, error;
    offset_mv = offset;
    trim_step_mv = step;
    quiet = 1'b1;
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      lock_point = 8.0 + 0.5 * k;
      search($sformatf("%s lock %.1f", name, lock_point), lock_point);
      error = last_code / lock_point - 1.0;
      if (error > WINDOW || error < -WINDOW) begin
        outside++;
        $display("OUTSIDE %s offset %+.2f mV trim step %.2f mV: lock %.1f ends at code %0d (%+.1f %%) range_err %0b trim %b",
                 name, offset, step, lock_point, last_code, 100.0 * error, range_err, trim);
      end
    end
    quiet = 1'b0;
    clear_model();
  endtask

  // code-dependent offsets of 0.4 to 1 mV about a slicer offset, fixed seeds
  int unsigned random_state;

  task automatic draw(output real value);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    value = (random_state % 100000) / 100000.0;
  endtask

  task automatic draw_offsets(input int seed);
    real size, sign;
    random_state = 32'h9e37_79b9 ^ (seed * 32'h0001_0193);
    draw(size);
    draw(sign);
    offset_mv = (sign < 0.5 ? -1.0 : 1.0) * (1.0 + 7.0 * size);
    for (int k = 1; k < 128; k++) begin
      draw(size);
      draw(sign);
      code_offset_mv[k] = (k == 64) ? 0.0 : (sign < 0.5 ? -1.0 : 1.0) * (0.4 + 0.6 * size);
    end
  endtask

  // REF stopped high or low across a power-down, from a search or from idle
  // en falls while REF is stopped, which must clear the search at once.
  task automatic stopped_ref(input string name, input bit level, input int busy_at, input real next_lock,
                             input int next_code);
    int held, held_trim, first_busy, edges_before;
    bit held_done, moved;

    held = code;
    held_trim = trim;
    held_done = done;
    if (busy_at >= 0) begin
      lock = 90.5;
      @(negedge clk) start = 1'b1;
      wait (busy);
      cycles(busy_at);
      start = 1'b0;
      held_done = 1'b0;
    end

    if (level) @(posedge clk);
    else @(negedge clk);
    #1 clock_run = 1'b0;
    #1500 en = 1'b0;
    #1;
    check({name, ": outputs at once"}, !busy && !sen && !sfall && !tone && code == held && trim == held_trim
                                       && done == held_done && qsel == q_of(q_code),
          $sformatf("code %0d trim %b busy %0b sen %0b sfall %0b tone %0b", code, trim, busy, sen, sfall, tone));
    edges_before = gated_edges;
    #20us;
    check({name, ": held while REF is stopped"}, !busy && !sen && !sfall && code == held && trim == held_trim);

    clock_run = 1'b1;
    cycles(30);
    check({name, ": held while REF runs with en low"}, !busy && !sen && !sfall && code == held
                                                       && trim == held_trim && gated_edges == edges_before,
          $sformatf("%0d gated edges", gated_edges - edges_before));

    #37 en = 1'b1;
    busy_edge_after_en(60, first_busy);
    check({name, ": nothing resumes on wake-up"}, first_busy < 0 && code == held && trim == held_trim
                                                  && done == held_done,
          $sformatf("busy at edge %0d, code %0d trim %b", first_busy, code, trim));
    search({name, ": later search"}, next_lock, next_code, 0);
  endtask

  initial begin
    int held, held_trim, edges_before, from_below, from_above, first_busy, busy_for;
    int outside_no_offset, outside_untrimmed, outside_trimmed, outside_with_trim;
    bit moved;
    real residual;

    clear_model();

    // reset
    #1 rst_n = 1'b0;
    #1 en = 1'b0;
    #9 monitor_on = 1'b1;
    #290 rst_n = 1'b1;
    check("reset state", code == 64 && trim == 0 && !done && !busy && !range_err && !sen && !sfall && !tone
                         && qsel == Q5);
    power_up();

    // clean locks
    search("lock 4", 4, 4, 0, 0);
    search("lock 5", 5, 5, 0, 0);
    search("lock 8", 8, 8, 0, 0);
    search("lock 20", 20, 20, 0, 0);
    search("lock 52", 52, 52, 0, 0);
    search("lock 56", 56, 56, 0, 0);
    search("lock 63", 63, 63, 0, 0);
    search("lock 64", 64, 64, 0, 0);
    search("lock 65", 65, 65, 0, 0);
    search("lock 100", 100, 100, 0, 0);
    search("lock 108", 108, 108, 0, 0);
    search("lock 126", 126, 126, 0, 0);
    search("lock 127", 127, 127, 1, 0);

    // wrong upper bit, repaired by the five bits from 16 below and the last step
    flip_code = 64;
    search("bit 6 kept wrongly", 60, 60, 0);
    search("bit 6 cleared wrongly", 64, 64, 0);
    flip_code = 32;
    search("bit 5 kept wrongly", 28, 28, 0);
    search("bit 5 cleared wrongly", 32, 32, 0);
    flip_code = 48;
    search("bit 4 kept wrongly", 44, 44, 0);
    search("bit 4 cleared wrongly", 48, 48, 0);
    flip_code = 16;
    search("bit 4 kept wrongly at 16", 14, 14, 0);
    search("bit 4 cleared wrongly at 16", 16, 16, 0);
    flip_code = 112;
    search("bit 4 kept wrongly at 112", 108, 108, 0);
    search("bit 4 cleared wrongly at 112", 112, 112, 0);
    flip_code = -1;

    // votes are the decisions 3 to 5 edges after a change at Q 1, 4 to 6
    // at Q 2, 8 to 10 at Q 5, and 1 to 3 after each trim trial; a code step
    // takes the third only when the first two differ
    noise = 32'h0000_0200;
    search("vote at age 9 flipped", 52, 52, 0, 0);
    noise = 32'h0000_0180;
    search("ages 7 and 8 flipped", 52, 52, 0, 0);
    noise = 32'h0000_0c00;
    search("ages 10 and 11 flipped", 52, 52, 0, 0);
    // every Q 5 majority is wrong, so those steps show no tone and the held code stays
    noise = 32'h0000_0500;
    search("ages 8 and 10 flipped", 52, 52, 1, 0);
    noise = 32'h0000_0030;
    search("ages 4 and 5 flipped", 52, -1, -1, 5'b10000);
    noise = 32'h0000_000c;
    search("ages 2 and 3 flipped", 52, -1, -1, -1);
    check("ages 2 and 3 flipped trim", expected_trim == 5'b01111, $sformatf("trim found %b", expected_trim));
    noise = '0;

    // out of range
    // Below the range every trial lies 8 to 32 times above the reference,
    // where the tone gives less than the trim step left at Q 5, so the
    // decisions follow the residual offset. With a positive offset they all
    // read lead and the search ends at code 1 having seen the tone at code 2;
    // with a negative one no step sees the tone and the held code stays.
    offset_mv = 0.3;
    search("reference below range, offset +0.3 mV", 0.5, 1, 1, 5'b10000);
    offset_mv = -0.3;
    search("reference below range, offset -0.3 mV", 0.5, 1, 1, 5'b10000);
    clear_model();
    search("reference above range", 160, 127, 1, 0);

    // start ignored during a search and while held high
    fork
      search("start during search", 80, 80, 0, 0);
      begin
        cycles(30);
        pulse_start();
        cycles(30);
        pulse_start();
      end
    join
    lock = 16;
    reference(code, trim);
    @(negedge clk) start = 1'b1;
    cycles(4);
    wait (!busy);
    cycles(30);
    check("start held high", !busy && done && code == 16 && expected_held_code == 16, $sformatf("code %0d", code));
    start = 1'b0;
    cycles(2);

    // q_code mapping
    for (int value = 0; value < 8; value++) begin
      q_code = value[2:0];
      #5;
      check($sformatf("q_code %0d", value), qsel == q_of(value[2:0]) &&
            qsel == (value == 1 ? Q2 : value == 2 ? Q3 : value == 3 ? Q5 : value == 4 ? Q10 : Q1));
    end
    q_code = 3'd5;
    search("search at q_code 5", 36, 36, 0, 0);
    q_code = 3'd3;

    // trim cancels the offset to within one step
    for (int i = 0; i < 10; i++) begin
      offset_mv = (i % 2 == 0 ? 1.0 : -1.0) * ((i < 2) ? 0.3 : (i < 4) ? 2.2 : (i < 6) ? 5.3 : (i < 8) ? 9.9 : 11.0);
      search($sformatf("trim at %+.1f mV", offset_mv), 54.5, 54, 0);
      residual = offset_mv + trim_mv(trim);
      check($sformatf("trim at %+.1f mV residual", offset_mv),
            residual <= trim_step_mv && residual >= -trim_step_mv && trim[4] == (offset_mv > 0.0),
            $sformatf("trim %b leaves %.2f mV", trim, residual));
    end

    // code and trim held through power-down
    offset_mv = 5.3;
    search("lock before power-down", 110.5, 110, 0, 5'b10111);
    power_down();
    edges_before = gated_edges;
    moved = 1'b0;
    for (int i = 0; i < 50; i++) begin
      @(posedge clk);
      if (code != 110 || trim != 5'b10111) moved = 1'b1;
    end
    check("clock stopped while en low", gated_edges == edges_before,
          $sformatf("%0d gated edges", gated_edges - edges_before));
    check("code and trim held while en low", !moved && code == 110 && trim == 5'b10111 && done);
    q_code = 3'd4;
    #5 check("qsel follows q_code while en low", qsel == Q10);
    q_code = 3'd3;
    power_up();
    check("code and trim held after en rises", code == 110 && trim == 5'b10111 && done && !busy);

    // start too early after en rises
    power_down();
    #41 en = 1'b1;
    cycles(4);
    pulse_start();
    cycles(30);
    check("start 5 cycles after en ignored", !busy && code == 110);
    search("start after settling", 26.5, 26, 0, 5'b10111);

    // ready boundary, counted in REF rising edges from en rising
    // A start that rose in power-down and is held is taken at edge 20 and
    // not before. A pulse seen at edges 16 and 17 has left the synchroniser
    // by edge 20 and is ignored; one seen at edges 17 and 18 is taken there.
    lock = 26.5;
    reference(code, trim);
    power_down();
    start = 1'b1;
    cycles(5);
    #29 en = 1'b1;
    busy_edge_after_en(READY_EDGE + 4, first_busy);
    check("held start taken at the ready edge", first_busy == READY_EDGE, $sformatf("busy at edge %0d", first_busy));
    start = 1'b0;
    wait (!busy);
    cycles(2);
    check("ready edge search result", code == expected_held_code && trim == expected_held_trim && done,
          $sformatf("code %0d", code));

    for (int first_seen = 16; first_seen <= 17; first_seen++) begin
      power_down();
      #29 en = 1'b1;
      fork
        busy_edge_after_en(READY_EDGE + 4, first_busy);
        begin
          cycles(first_seen - 1);
          @(negedge clk) start = 1'b1;
          cycles(2);
          @(negedge clk) start = 1'b0;
        end
      join
      if (first_seen == 16)
        check("pulse at edges 16 and 17 ignored", first_busy < 0, $sformatf("busy at edge %0d", first_busy));
      else
        check("pulse at edges 17 and 18 taken at the ready edge", first_busy == READY_EDGE,
              $sformatf("busy at edge %0d", first_busy));
      wait (!busy);
      cycles(2);
    end
    check("boundary search result", code == 26 && trim == 5'b10111 && done, $sformatf("code %0d", code));

    // abort in the trim phase and in the code search
    lock = 100;
    offset_mv = -4.1;
    held = code;
    held_trim = trim;
    pulse_start();
    cycles(10);
    #71 en = 1'b0;
    #1 check("abort while trimming restores code and trim at once", !busy && !sen && !sfall && !tone && !done
                                                                    && code == held && trim == held_trim,
             $sformatf("code %0d trim %b busy %0b done %0b", code, trim, busy, done));
    cycles(5);
    power_up();
    pulse_start();
    cycles(50);
    #71 en = 1'b0;
    #1 check("abort while searching restores code and trim at once", !busy && !sen && !sfall && !tone && !done
                                                                     && code == held && trim == held_trim,
             $sformatf("code %0d trim %b busy %0b done %0b", code, trim, busy, done));
    cycles(5);
    edges_before = gated_edges;
    cycles(30);
    check("clock stopped after abort", gated_edges == edges_before && code == held && trim == held_trim,
          $sformatf("%0d gated edges", gated_edges - edges_before));

    // abort at every third edge of a search
    moved = 1'b0;
    for (int abort_at = 1; abort_at < 97; abort_at += 3) begin
      power_up();
      @(negedge clk) start = 1'b1;
      cycles(3 + abort_at);
      start = 1'b0;
      #71 en = 1'b0;
      #1 if (busy || sen || sfall || tone || code != held || trim != held_trim) moved = 1'b1;
      cycles(5);
      if (busy || sen || sfall || tone || code != held || trim != held_trim) moved = 1'b1;
    end
    check("abort at any edge restores code and trim", !moved);
    power_up();
    search("search after abort", 100, 100, 0, 5'b00101);
    clear_model();

    // REF stopped across a power-down
    stopped_ref("REF stopped high while busy", 1'b1, 40, 30.5, 30);
    stopped_ref("REF stopped low while busy", 1'b0, 75, 45.5, 45);
    stopped_ref("REF stopped high while trimming", 1'b1, 8, 70.5, 70);
    stopped_ref("REF stopped high while idle", 1'b1, -1, 95.5, 95);
    stopped_ref("REF stopped low while idle", 1'b0, -1, 12.5, 12);

    // en low, REF stopped half a cycle later, start held high on wake-up
    // A start held since before the power-down has had its search and
    // starts nothing. One that rose in power-down is taken at edge 20 after
    // en rises, also when REF restarts only after en has risen.
    lock = 60.5;
    reference(code, trim);
    @(negedge clk) start = 1'b1;
    wait (busy);
    wait (!busy);
    cycles(3);
    check("held start: first search", code == 60 && expected_held_code == 60 && done, $sformatf("code %0d", code));
    @(posedge clk) #37 en = 1'b0;
    #(PERIOD / 2) clock_run = 1'b0;
    #20us clock_run = 1'b1;
    cycles(5);
    #41 en = 1'b1;
    busy_edge_after_en(60, first_busy);
    check("start held through power-down starts nothing", first_busy < 0 && code == 60 && done,
          $sformatf("busy at edge %0d", first_busy));
    start = 1'b0;
    cycles(3);

    lock = 40.5;
    reference(code, trim);
    @(posedge clk) #37 en = 1'b0;
    #(PERIOD / 2) clock_run = 1'b0;
    #5us start = 1'b1;
    #15us clock_run = 1'b1;
    cycles(5);
    #41 en = 1'b1;
    busy_edge_after_en(READY_EDGE + 4, first_busy);
    check("start raised with REF stopped taken at the ready edge", first_busy == READY_EDGE,
          $sformatf("busy at edge %0d", first_busy));
    start = 1'b0;
    wait (!busy);
    cycles(2);
    check("start raised with REF stopped: result", code == 40 && expected_held_code == 40 && done && !range_err,
          $sformatf("code %0d", code));

    lock = 85.5;
    reference(code, trim);
    @(posedge clk) #37 en = 1'b0;
    #(PERIOD / 2) clock_run = 1'b0;
    #5us start = 1'b1;
    #5us en = 1'b1;
    #10us;
    check("en risen with REF stopped: idle", !busy && code == 40);
    clock_run = 1'b1;
    busy_edge_after_en(READY_EDGE + 4, first_busy);
    check("en risen before REF restarts: taken at the ready edge", first_busy == READY_EDGE,
          $sformatf("busy at edge %0d", first_busy));
    start = 1'b0;
    wait (!busy);
    cycles(2);
    check("en risen before REF restarts: result", code == 85 && expected_held_code == 85 && done && !range_err,
          $sformatf("code %0d", code));

    // a tone-less search after a good one keeps the code and trim
    offset_mv = -2.6;
    search("good search before a tone-less one", 77.5, 77, 0, 5'b00011);
    tone_on = 1'b0;
    search("tone-less search", 77.5, 77, 1, 5'b00011);
    check("tone-less search keeps code and trim", code == 77 && trim == 5'b00011 && range_err && done,
          $sformatf("code %0d trim %b range_err %0b done %0b", code, trim, range_err, done));
    tone_on = 1'b1;
    search("good search after a tone-less one", 33.5, 33, 0, 5'b00011);
    clear_model();

    // start moved across REF's rising edge in 0.25 ns steps
    for (int position = -12; position <= 12; position++)
      search($sformatf("start %+.2f ns from REF's edge", 0.25 * position), 57.5 + 2 * position,
             57 + 2 * position, 0, 0, 0.25 * position);

    // reset during a search
    lock = 12;
    pulse_start();
    cycles(20);
    #13 rst_n = 1'b0;
    #5 check("reset during search", code == 64 && trim == 0 && !busy && !done && !range_err && !sen && !sfall
                                    && !tone && qsel == Q5);
    #300 rst_n = 1'b1;
    power_up();
    search("search after reset", 12, 12, 0, 0);

    // trim at code 64 whatever code is held
    // The offset at node 1 is the slicer's +7.5 mV plus an array offset
    // that is -7 mV with one slice on and falls as 1/sqrt(slices).
    offset_mv = 0.3;
    search("held code 1", 0.5, 1, 1, 5'b10000);
    offset_mv = 7.5;
    for (int k = 1; k < 128; k++) code_offset_mv[k] = -7.0 / $sqrt(k / 4.0);
    search("lock 70.5 from held code 1", 70.5, 70, 0);
    clear_model();

    // the same lock approached from both sides
    offset_mv = 1.5;
    trim_step_mv = 0.0;
    moved = 1'b0;
    for (int i = 0; i < 6; i++) begin
      real lock_point;
      lock_point = 21.2 + 17.2 * i;
      search("held code 1 before", 0.5, 1);
      search($sformatf("lock %.1f from code 1", lock_point), lock_point);
      from_below = code;
      search("held code 127 before", 160, 127);
      search($sformatf("lock %.1f from code 127", lock_point), lock_point);
      from_above = code;
      check($sformatf("lock %.1f from both sides", lock_point), from_below == from_above,
            $sformatf("code %0d from below, %0d from above", from_below, from_above));
    end
    clear_model();

    // missing tone with code-dependent offsets after trim
    for (int seed = 1; seed <= 8; seed++) begin
      draw_offsets(seed);
      held = code;
      held_trim = trim;
      tone_on = 1'b0;
      search($sformatf("no tone, seed %0d", seed), 54.5, held, 1, held_trim);
      check($sformatf("no tone, seed %0d flagged", seed), range_err && done && code == held && trim == held_trim,
            $sformatf("code %0d", code));
      tone_on = 1'b1;
      search($sformatf("tone, seed %0d", seed), 54.5, -1, 0);
      check($sformatf("tone, seed %0d not flagged", seed), !range_err && done, $sformatf("code %0d", code));
    end
    clear_model();

    // lock sweeps, the first without offset for the quantisation alone
    outside_no_offset = 0;
    sweep("no offset", 0.0, 0.0, outside_no_offset);
    outside_untrimmed = 0;
    sweep("untrimmed", 7.5, 0.0, outside_untrimmed);
    sweep("untrimmed", -7.5, 0.0, outside_untrimmed);
    outside_trimmed = 0;
    sweep("trimmed", 1.5, 0.0, outside_trimmed);
    sweep("trimmed", -1.5, 0.0, outside_trimmed);
    outside_with_trim = 0;
    sweep("with trim", 7.5, 0.75, outside_with_trim);
    sweep("with trim", -7.5, 0.75, outside_with_trim);

    monitor_on = 1'b0;
    check("no unknown or inconsistent output", monitor_errors == 0, $sformatf("%0d errors", monitor_errors));
    check("sen and sfall never high together", enable_overlaps == 0, $sformatf("%0d overlaps", enable_overlaps));
    check("sen moves only on REF's falling edge", sen_moves == 0, $sformatf("%0d other moves", sen_moves));
    check("sfall moves only on REF's rising edge", sfall_moves == 0, $sformatf("%0d other moves", sfall_moves));
    check("slicer clock without runts or short resets", clock_errors == 0, $sformatf("%0d bad edges", clock_errors));
    check("falling-edge votes 1.5 cycles or more after a change", early_falls == 0 && fall_delay_min < 1.0e9,
          $sformatf("%0d early, shortest %.1f cycles", early_falls, fall_delay_min / PERIOD));

    $display("%0d passed, %0d failed", passed, failed);
    $display("outside_no_offset = %0d", outside_no_offset);
    $display("outside_untrimmed = %0d", outside_untrimmed);
    $display("outside_trimmed = %0d", outside_trimmed);
    $display("outside_with_trim = %0d", outside_with_trim);
    $display("search_cycles = %0d", longest_search);
    $display("search_cycles_shortest = %0d", shortest_search);
    $display("search_cycles_mean = %.1f", 1.0 * total_search / searches);
    $display("trim_cycles = %0d", longest_trim);
    $display("fall_delay_cycles = %.1f", fall_delay_min / PERIOD);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "test_ctrl failed");
    $finish;
  end

endmodule

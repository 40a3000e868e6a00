`timescale 1ns/1ps

module test_ctrl;

  localparam real PERIOD = 200.0;
  localparam real TONE_MV = 26.0;
  localparam real WINDOW = 0.12;
  localparam int SWEEP_POINTS = 126;
  localparam int MAX_SEGMENTS = 16;

  localparam logic [4:0] Q1 = 5'b00001;
  localparam logic [4:0] Q2 = 5'b00010;
  localparam logic [4:0] Q3 = 5'b00100;
  localparam logic [4:0] Q5 = 5'b01000;
  localparam logic [4:0] Q10 = 5'b10000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        en = 1'b0;
  logic [2:0]  q_code = 3'd3;
  logic        dec = 1'b0;
  logic [30:0] therm;
  logic [4:0]  qsel;
  logic [4:0]  trim;
  logic        tone, sfall, sen, busy, done, range_err;
  logic [4:0]  code;

  int passed = 0;
  int failed = 0;
  bit quiet = 1'b0;

  duitune_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #200ms;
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
  // y = Q*(code/lock - lock/code), so a trial above lock reads lead
  // (dec = 1) and a positive offset pushes towards lead. A falling-edge
  // evaluation sees the tone inverted. flip_code reverses the decisions of
  // an upper-bit step at that trial, and noise flips the rising-edge
  // decision taken a given number of edges after the last change of code,
  // Q, trim or tone.
  real         lock = 16.0;
  real         offset_mv = 0.0;
  real         trim_step_mv = 0.75;
  real         code_offset_mv[32];
  bit          tone_on = 1'b1;
  int          flip_code = -1;
  logic [31:0] noise = '0;

  task automatic clear_model;
    offset_mv = 0.0;
    trim_step_mv = 0.75;
    tone_on = 1'b1;
    flip_code = -1;
    noise = '0;
    for (int k = 0; k < 32; k++) code_offset_mv[k] = 0.0;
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
  logic        sclk;
  logic [15:0] state_now, state_last = '0;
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
    logic [15:0] state_before;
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
    if (rst_n && sclk_fall - sclk_rise < PERIOD / 2) begin
      clock_errors++;
      dec <= #4.5 !dec;
    end
  end

  // slicer enables
  // sen may change only on REF's falling edge and sfall only on its rising
  // edge, except through reset, and the two are never high together.
  int enable_overlaps = 0;
  int sen_moves = 0;
  int sfall_moves = 0;

  always @(sen or sfall) if (sen && sfall) enable_overlaps++;
  always @(sen) if (rst_n && !(at_ref_edge($realtime) && !clk)) sen_moves++;
  always @(sfall) if (rst_n && !(at_ref_edge($realtime) && clk)) sfall_moves++;

  // output monitor
  bit monitor_on = 1'b0;
  int monitor_errors = 0;

  // Icarus 13 reports a concatenation as unknown, so test one vector.
  logic [51:0] outputs;
  assign outputs = {therm, qsel, trim, tone, sfall, sen, busy, done, range_err, code};

  function automatic logic [30:0] therm_of(input logic [4:0] value);
    for (int k = 1; k <= 31; k++) therm_of[k - 1] = value >= k;
  endfunction

  task automatic monitor_fail(input string what);
    monitor_errors++;
    if (monitor_errors < 5)
      $display("FAIL %s code=%0d trim=%b qsel=%b tone=%b sfall=%b sen=%b busy=%b done=%b range_err=%b (t = %0t)",
               what, code, trim, qsel, tone, sfall, sen, busy, done, range_err, $time);
  endtask

  always @(clk) if (monitor_on) begin
    #2;
    if ($isunknown(outputs)) monitor_fail("unknown output");
    else if (therm != therm_of(code) || (busy && (done || range_err)) || (sfall && !busy)
             || (tone && !busy) || (!busy && qsel != q_of(q_code)) || (!clk && sen && !busy))
      monitor_fail("output rule");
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
  int         expected_code, expected_trim_cycles;
  logic [4:0] expected_trim;
  bit         expected_range;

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

  task automatic reference;
    int approx, trial, votes, lead_count, settle;
    logic [4:0] trim_value, trim_try, q;
    bit lead, fall, tone_seen, one_sided;

    expected_count = 0;
    expected_falls.delete();

    // trim at code 16 with the tone off
    votes = 0;
    for (int vote_age = 3; vote_age <= 5; vote_age++) votes += slicer(16, Q1, 5'd0, 1'b0, 1'b0, vote_age);
    trim_value = {votes >= 2, 4'b0000};
    expect_segment(16, Q1, 5'd0, 1'b0, 6);
    for (int index = 3; index >= 0; index--) begin
      trim_try = trim_value | (5'd1 << index);
      votes = 0;
      for (int vote_age = 1; vote_age <= 3; vote_age++) votes += slicer(16, Q1, trim_try, 1'b0, 1'b0, vote_age);
      expect_segment(16, Q1, trim_try, 1'b0, 4);
      if ((votes >= 2) == trim_value[4]) trim_value = trim_try;
    end
    expected_trim = trim_value;
    expected_trim_cycles = 22;

    // code search with the tone on
    approx = 0;
    lead_count = 0;
    tone_seen = 1'b0;
    one_sided = 1'b0;
    for (int step = 0; step < 6; step++) begin
      trial = (step < 5) ? approx | (16 >> step) : approx + approx % 2;
      q = (step == 0) ? Q1 : (step <= 2) ? Q2 : Q5;
      settle = (step == 0) ? 3 : (step <= 2) ? 4 : 8;
      if (step == 3) trim_value = search_trim(trim_value);
      votes = 0;
      for (int vote_age = settle; vote_age < settle + 3; vote_age++)
        votes += slicer(trial, q, trim_value, 1'b1, 1'b0, vote_age);
      lead = votes >= 2;
      fall = slicer(trial, q, trim_value, 1'b1, 1'b1, settle - 2);
      expected_falls.push_back(settle - 2);
      if (fall != lead && step >= 3) tone_seen = 1'b1;
      expect_segment(trial, q, trim_value, 1'b1, settle + 3);

      if (step < 5) begin
        lead_count += lead;
        if (!lead) approx = trial;
      end
      if (step == 4 && approx == 31) begin
        expected_code = 31;
        expected_range = 1'b1;
        break;
      end else if (step == 4) begin
        one_sided = lead_count == 5;
        if (approx == 0) approx = 1;
      end else if (step == 5) begin
        expected_code = trial - lead;
        expected_range = one_sided || !tone_seen;
      end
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
    cycles(14);
  endtask

  task automatic power_down;
    #53 en = 1'b0;
    cycles(6);
  endtask

  // run one search and compare it with the reference
  // A want value below zero is not checked.
  int longest_search = 0;
  int longest_trim = 0;
  int last_code;

  task automatic search(input string name, input real lock_point, input int want_code = -1,
                        input int want_range = -1, input int want_trim = -1);
    int codes[MAX_SEGMENTS], lengths[MAX_SEGMENTS];
    logic [4:0] qs[MAX_SEGMENTS], trims[MAX_SEGMENTS];
    bit tones[MAX_SEGMENTS];
    int segments, busy_cycles, trim_cycles, evaluations_before, expected_rising;
    bit sequence_ok, falls_ok;

    lock = lock_point;
    reference();
    check({name, " reference"}, (want_code < 0 || expected_code == want_code)
          && (want_range < 0 || expected_range == want_range) && (want_trim < 0 || expected_trim == want_trim),
          $sformatf("reference gives code %0d range_err %0b trim %b", expected_code, expected_range, expected_trim));

    @(negedge clk) start = 1'b1;
    falling_ages.delete();
    evaluations_before = rising_evaluations;
    segments = 0;
    busy_cycles = 0;
    trim_cycles = -1;
    @(posedge clk);
    #1;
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

    check({name, " trials"}, sequence_ok, $sformatf("got %0d segments, expected %0d", segments, expected_count));
    check({name, " falling-edge votes"}, falls_ok,
          $sformatf("%0d falling-edge evaluations, expected %0d", falling_ages.size(), expected_falls.size()));
    check({name, " rising-edge evaluations"}, rising_evaluations - evaluations_before == expected_rising,
          $sformatf("%0d, expected %0d", rising_evaluations - evaluations_before, expected_rising));
    check({name, " trim phase"}, trim_cycles == expected_trim_cycles, $sformatf("tone after %0d cycles", trim_cycles));
    check({name, " result"}, code == expected_code && range_err == expected_range && trim == expected_trim
                             && done && !busy && !sen && !sfall && !tone && qsel == q_of(q_code),
          $sformatf("code %0d range_err %0b trim %b done %0b, expected code %0d range_err %0b trim %b",
                    code, range_err, trim, done, expected_code, expected_range, expected_trim));
    if (busy_cycles > longest_search) longest_search = busy_cycles;
    if (trim_cycles > longest_trim) longest_trim = trim_cycles;
    last_code = code;
  endtask

  // locks from code 4 to 29 in steps of 0.2, for offsets of both signs
  task automatic sweep(input string name, input real offset, input real step, inout int outside);
    real lock_point, error;
    offset_mv = offset;
    trim_step_mv = step;
    quiet = 1'b1;
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      lock_point = (20 + k) / 5.0;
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
    for (int k = 1; k < 32; k++) begin
      draw(size);
      draw(sign);
      code_offset_mv[k] = (k == 16) ? 0.0 : (sign < 0.5 ? -1.0 : 1.0) * (0.4 + 0.6 * size);
    end
  endtask

  initial begin
    int held, held_trim, edges_before, from_below, from_above;
    int outside_no_offset, outside_untrimmed, outside_trimmed, outside_with_trim;
    bit moved;
    real residual;

    clear_model();

    // reset
    #1 rst_n = 1'b0;
    #9 monitor_on = 1'b1;
    #290 rst_n = 1'b1;
    check("reset state", code == 16 && trim == 0 && !done && !busy && !range_err && !sen && !sfall && !tone
                         && qsel == Q5);
    power_up();

    // clean locks
    search("lock 1", 1, 1, 0, 0);
    search("lock 2", 2, 2, 0, 0);
    search("lock 5", 5, 5, 0, 0);
    search("lock 13", 13, 13, 0, 0);
    search("lock 14", 14, 14, 0, 0);
    search("lock 27", 27, 27, 0, 0);
    search("lock 31", 31, 31, 1, 0);

    // wrong upper bit, repaired by the last step
    flip_code = 12;
    search("bit 2 kept wrongly", 11, 11, 0);
    search("bit 2 cleared wrongly", 12, 12, 0);
    flip_code = 8;
    search("bit 3 kept wrongly", 7, 7, 0);
    search("bit 3 cleared wrongly", 8, 8, 0);
    flip_code = 16;
    search("bit 4 cleared wrongly", 16, 16, 0);
    flip_code = -1;

    // votes are the decisions 3 to 5 edges after a change at Q 1, 4 to 6
    // at Q 2, 8 to 10 at Q 5, and 1 to 3 after each trim trial
    noise = 32'h0000_0200;
    search("vote at age 9 flipped", 13, 13, 0, 0);
    noise = 32'h0000_0180;
    search("ages 7 and 8 flipped", 13, 13, 0, 0);
    noise = 32'h0000_0c00;
    search("ages 10 and 11 flipped", 13, 13, 0, 0);
    // every Q 5 majority is wrong, so those steps show no tone and the range is flagged
    noise = 32'h0000_0500;
    search("ages 8 and 10 flipped", 13, 16, 1, 0);
    noise = 32'h0000_0030;
    search("ages 4 and 5 flipped", 13, 27, 0, 5'b10000);
    noise = 32'h0000_000c;
    search("ages 2 and 3 flipped", 13, -1, -1, 5'b01111);
    noise = '0;

    // out of range
    search("reference below range", 0.5, 1, 1, 0);
    search("reference above range", 40, 31, 1, 0);

    // start ignored during a search and while held high
    fork
      search("start during search", 20, 20, 0, 0);
      begin
        cycles(30);
        pulse_start();
      end
    join
    lock = 4;
    @(negedge clk) start = 1'b1;
    cycles(2);
    wait (!busy);
    cycles(30);
    check("start held high", !busy && done && code == 4, $sformatf("code %0d", code));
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
    search("search at q_code 5", 9, 9, 0, 0);
    q_code = 3'd3;

    // trim cancels the offset to within one step
    for (int i = 0; i < 10; i++) begin
      offset_mv = (i % 2 == 0 ? 1.0 : -1.0) * ((i < 2) ? 0.3 : (i < 4) ? 2.2 : (i < 6) ? 5.3 : (i < 8) ? 9.9 : 11.0);
      search($sformatf("trim at %+.1f mV", offset_mv), 13.5, 13, 0);
      residual = offset_mv + trim_mv(trim);
      check($sformatf("trim at %+.1f mV residual", offset_mv),
            residual <= trim_step_mv && residual >= -trim_step_mv && trim[4] == (offset_mv > 0.0),
            $sformatf("trim %b leaves %.2f mV", trim, residual));
    end

    // code and trim held through power-down
    offset_mv = 5.3;
    search("lock before power-down", 27.5, 27, 0, 5'b10111);
    power_down();
    edges_before = gated_edges;
    moved = 1'b0;
    for (int i = 0; i < 50; i++) begin
      @(posedge clk);
      if (code != 27 || trim != 5'b10111) moved = 1'b1;
    end
    check("clock stopped while en low", gated_edges == edges_before,
          $sformatf("%0d gated edges", gated_edges - edges_before));
    check("code and trim held while en low", !moved && code == 27 && trim == 5'b10111 && done);
    q_code = 3'd4;
    #5 check("qsel follows q_code while en low", qsel == Q10);
    q_code = 3'd3;
    power_up();
    check("code and trim held after en rises", code == 27 && trim == 5'b10111 && done && !busy);

    // start too early after en rises
    power_down();
    #41 en = 1'b1;
    cycles(4);
    pulse_start();
    cycles(20);
    check("start 5 cycles after en ignored", !busy && code == 27);
    search("start after settling", 6.5, 6, 0, 5'b10111);

    // exact boundary, counted from the synchronised en
    power_down();
    #29 en = 1'b1;
    @(posedge dut.en_sync);
    cycles(7);
    @(negedge clk) start = 1'b1;
    cycles(1);
    #1 check("start at gated edge 8 ignored", !busy);
    @(negedge clk) start = 1'b0;
    power_down();
    #29 en = 1'b1;
    @(posedge dut.en_sync);
    cycles(8);
    @(negedge clk) start = 1'b1;
    cycles(1);
    #1 check("start at gated edge 9 taken", busy);
    @(negedge clk) start = 1'b0;
    wait (!busy);
    cycles(2);
    check("boundary search result", code == 6 && trim == 5'b10111 && done);

    // abort in the trim phase and in the code search
    lock = 25;
    offset_mv = -4.1;
    held = code;
    held_trim = trim;
    pulse_start();
    cycles(10);
    #71 en = 1'b0;
    cycles(5);
    check("abort while trimming restores code and trim", !busy && !sen && !sfall && !tone && !done
                                                          && code == held && trim == held_trim,
          $sformatf("code %0d trim %b busy %0b done %0b", code, trim, busy, done));
    power_up();
    pulse_start();
    cycles(40);
    #71 en = 1'b0;
    cycles(5);
    check("abort while searching restores code and trim", !busy && !sen && !sfall && !tone && !done
                                                           && code == held && trim == held_trim,
          $sformatf("code %0d trim %b busy %0b done %0b", code, trim, busy, done));
    edges_before = gated_edges;
    cycles(30);
    check("clock stopped after abort", gated_edges == edges_before && code == held && trim == held_trim,
          $sformatf("%0d gated edges", gated_edges - edges_before));

    // abort at every third edge of a search
    moved = 1'b0;
    for (int abort_at = 1; abort_at < 70; abort_at += 3) begin
      power_up();
      @(negedge clk) start = 1'b1;
      cycles(1 + abort_at);
      start = 1'b0;
      #71 en = 1'b0;
      cycles(5);
      if (busy || sen || sfall || tone || code != held || trim != held_trim) moved = 1'b1;
    end
    check("abort at any edge restores code and trim", !moved);
    power_up();
    search("search after abort", 25, 25, 0, 5'b00101);
    clear_model();

    // reset during a search
    lock = 3;
    pulse_start();
    cycles(20);
    #13 rst_n = 1'b0;
    #5 check("reset during search", code == 16 && trim == 0 && !busy && !done && !range_err && !sen && !sfall
                                    && !tone && qsel == Q5);
    #300 rst_n = 1'b1;
    power_up();
    search("search after reset", 3, 3, 0, 0);

    // trim at code 16 whatever code is held
    // The offset at node 1 is the slicer's +7.5 mV plus an array offset
    // that is -7 mV with one slice on and falls as 1/sqrt(code).
    search("held code 1", 0.5, 1, 1, 0);
    offset_mv = 7.5;
    for (int k = 1; k < 32; k++) code_offset_mv[k] = -7.0 / $sqrt(k);
    search("lock 17.5 from held code 1", 17.5, 17, 0);
    clear_model();

    // the same lock approached from both sides
    offset_mv = 1.5;
    trim_step_mv = 0.0;
    moved = 1'b0;
    for (int i = 0; i < 6; i++) begin
      real lock_point;
      lock_point = 5.3 + 4.3 * i;
      search("held code 1 before", 0.5, 1);
      search($sformatf("lock %.1f from code 1", lock_point), lock_point);
      from_below = code;
      search("held code 31 before", 40, 31);
      search($sformatf("lock %.1f from code 31", lock_point), lock_point);
      from_above = code;
      check($sformatf("lock %.1f from both sides", lock_point), from_below == from_above,
            $sformatf("code %0d from below, %0d from above", from_below, from_above));
    end
    clear_model();

    // missing tone with code-dependent offsets after trim
    for (int seed = 1; seed <= 8; seed++) begin
      draw_offsets(seed);
      tone_on = 1'b0;
      search($sformatf("no tone, seed %0d", seed), 13.5, -1, 1);
      check($sformatf("no tone, seed %0d flagged", seed), range_err && done, $sformatf("code %0d", code));
      tone_on = 1'b1;
      search($sformatf("tone, seed %0d", seed), 13.5, -1, 0);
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
    $display("trim_cycles = %0d", longest_trim);
    $display("fall_delay_cycles = %.1f", fall_delay_min / PERIOD);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "test_ctrl failed");
    $finish;
  end

endmodule

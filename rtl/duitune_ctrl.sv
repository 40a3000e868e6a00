module duitune_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        en,
  input  logic [2:0]  q_code,
  input  logic        dec,
  output logic [30:0] therm,
  output logic        th,
  output logic        tq,
  output logic [4:0]  qsel,
  output logic [4:0]  trim,
  output logic        tone,
  output logic        sfall,
  output logic        sen,
  output logic        busy,
  output logic        done,
  output logic        range_err,
  output logic [6:0]  code
);

  localparam logic [4:0] Q1 = 5'b00001;
  localparam logic [4:0] Q2 = 5'b00010;
  localparam logic [4:0] Q3 = 5'b00100;
  localparam logic [4:0] Q5 = 5'b01000;
  localparam logic [4:0] Q10 = 5'b10000;

  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam logic [6:0] TRIM_CODE = 7'd64;
  localparam logic [6:0] TOP_CODE = 7'd127;

  // A start is taken at the 20th REF rising edge after en rises at the
  // earliest. Two of those edges pass the en synchroniser and the last one
  // takes the start, so the count itself runs to 17.
  localparam logic [4:0] READY_COUNT = 5'd17;

  // search steps
  localparam logic [3:0] TRIM_SIGN = 4'd0;
  localparam logic [3:0] CODE_FIRST = 4'd5;
  localparam logic [3:0] UPPER_LAST = 4'd7;
  localparam logic [3:0] FINE_FIRST = 4'd8;
  localparam logic [3:0] CODE_LAST = 4'd12;
  localparam logic [3:0] REPAIR = 4'd13;

  // en synchroniser, the only flops on the free-running clock
  // It is cleared at once while en is low, whether REF runs or not, and
  // released on REF's rising edge. en_sync then clears the running search.
  logic en_meta, en_sync, en_clear_n;

  assign en_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge en_clear_n)
    if (!en_clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // clock gate
  logic gclk;

  sg13g2_lgcp_1 clock_gate (
    .GATE(en_sync),
    .CLK (clk),
    .GCLK(gclk)
  );

  // search state
  logic [6:0] held, approx, code_trial, settled, result;
  logic [4:0] held_trim, trim_work, trim_trial, trim_search;
  logic [4:0] fine, fine_probe, fine_settled, count, settle, last_vote;
  logic [2:0] upper, upper_probe, upper_settled;
  logic [3:0] step;
  logic [1:0] leads;
  logic       decision, majority, tuning, fine_step, vote_end, agree, fall_window;
  logic       one_sided, tone_seen, fall_lead, finish, no_tone;
  logic       start_meta, start_sync, armed, ready, begin_search, end_search;

  assign tuning = step >= CODE_FIRST;
  assign fine_step = step >= FINE_FIRST;
  assign ready = ~busy & (count == READY_COUNT);
  assign begin_search = ready & start_sync & armed;

  // settling edges before the first vote
  always_comb
    case (step)
      TRIM_SIGN:        settle = 5'd3;
      4'd1, 4'd2,
      4'd3, 4'd4:       settle = 5'd1;
      CODE_FIRST:       settle = 5'd3;
      4'd6, UPPER_LAST: settle = 5'd4;
      default:          settle = 5'd8;
    endcase

  // votes
  // A code step ends after two votes that agree, because the third cannot
  // change the majority. The trim steps always take three.
  assign last_vote = settle + 5'd2;
  assign agree = tuning & (count == settle + 5'd1) & (leads[0] == decision);
  assign vote_end = (count == last_vote) | agree;
  assign majority = leads[1] | (leads[0] & decision);

  // sen low around the falling-edge vote, two cycles before the first rising vote
  assign fall_window = tuning & (count == settle - 5'd3 | count == settle - 5'd2);

  // trials
  always_comb
    case (step)
      CODE_FIRST: upper_probe = 3'b100;
      4'd6:       upper_probe = 3'b010;
      UPPER_LAST: upper_probe = 3'b001;
      default:    upper_probe = 3'b000;
    endcase

  always_comb
    case (step)
      4'd8:    fine_probe = 5'b10000;
      4'd9:    fine_probe = 5'b01000;
      4'd10:   fine_probe = 5'b00100;
      4'd11:   fine_probe = 5'b00010;
      4'd12:   fine_probe = 5'b00001;
      default: fine_probe = 5'b00000;
    endcase

  // The fine steps search five bits again from upper, which holds the
  // upper bits' result less 16 codes once they are done.
  assign approx = {upper, 4'b0000} + {2'b00, fine};

  always_comb
    if (!tuning) code_trial = TRIM_CODE;
    else if (step == REPAIR) code_trial = approx + {6'd0, approx[0]};
    else if (fine_step) code_trial = {upper, 4'b0000} + {2'b00, fine | fine_probe};
    else code_trial = {upper | upper_probe, 4'b0000};

  assign upper_settled = majority ? upper : upper | upper_probe;
  assign fine_settled = majority ? fine : fine | fine_probe;
  assign settled = majority ? approx : code_trial;

  // end of search
  // A tone inverts the sample between the two edges, a residual offset does not.
  assign finish = step == REPAIR | (step == CODE_LAST & settled == TOP_CODE);
  assign result = (step == REPAIR) ? code_trial - 7'(majority) : TOP_CODE;
  assign no_tone = ~tone_seen & (fall_lead == majority);
  assign end_search = busy & vote_end & finish;

  // trim[4] = 0 adds the magnitude to the slicer input, so a slicer that
  // reads high at zero trim needs trim[4] = 1
  // The steps at Q = 5 run one step short of the trim, which leaves the
  // slicer reading the way it read before trim by at least a step, and only
  // they can show the tone. Noise then cannot turn a missing tone into mixed
  // decisions. Near lock the tone moves node 1 by several mV a code at
  // Q = 5, so the step moves the lock by about a tenth of a slice, and the
  // upper bits, whose trials at Q = 1 may see under 2 mV, keep the full trim.
  assign trim_search = (trim_work[3:0] != 4'd0) ? {trim_work[4], trim_work[3:0] - 4'd1}
                                                : {~trim_work[4], 4'd1};

  always_comb
    case (step)
      TRIM_SIGN: trim_trial = 5'b00000;
      4'd1:      trim_trial = trim_work | 5'b01000;
      4'd2:      trim_trial = trim_work | 5'b00100;
      4'd3:      trim_trial = trim_work | 5'b00010;
      4'd4:      trim_trial = trim_work | 5'b00001;
      default:   trim_trial = fine_step ? trim_search : trim_work;
    endcase

  // held results and the start request
  // These keep their values through power-down and are cleared by reset
  // alone. armed is set again only once the synchronised start has been
  // low, so a start held high starts one search.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      held <= RESET_CODE;
      held_trim <= 5'd0;
      done <= 1'b0;
      range_err <= 1'b0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      armed <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;

      if (begin_search) armed <= 1'b0;
      else if (en_sync && !busy && !start_sync) armed <= 1'b1;

      if (begin_search) begin
        done <= 1'b0;
        range_err <= 1'b0;
      end else if (end_search) begin
        done <= 1'b1;
        range_err <= one_sided | (step == CODE_LAST) | no_tone;

        // a search that never saw the tone keeps the code and trim held before it
        if (!no_tone) begin
          held <= result;
          held_trim <= trim_work;
        end
      end
    end

  // search
  always_ff @(posedge gclk or negedge en_sync)
    if (!en_sync) begin
      upper <= 3'd0;
      fine <= 5'd0;
      trim_work <= 5'd0;
      step <= TRIM_SIGN;
      count <= 5'd0;
      leads <= 2'd0;
      one_sided <= 1'b0;
      tone_seen <= 1'b0;
      fall_lead <= 1'b0;
      sfall <= 1'b0;
      busy <= 1'b0;
    end else begin
      sfall <= busy & tuning & (count == settle - 5'd3);

      if (!busy) begin
        if (begin_search) begin
          busy <= 1'b1;
          upper <= 3'd0;
          fine <= 5'd0;
          trim_work <= 5'd0;
          step <= TRIM_SIGN;
          count <= 5'd0;
          leads <= 2'd0;
          one_sided <= 1'b0;
          tone_seen <= 1'b0;
        end else if (count != READY_COUNT) count <= count + 5'd1;

      end else if (!vote_end) begin
        count <= count + 5'd1;
        if (count >= settle) leads <= leads + 2'(decision);

        // the slicer latch still holds the falling-edge evaluation
        if (tuning && count == settle - 5'd2) fall_lead <= dec;

      // trim sign
      end else if (step == TRIM_SIGN) begin
        trim_work <= {majority, 4'b0000};
        step <= step + 4'd1;
        count <= 5'd0;
        leads <= 2'd0;

      // trim magnitude, kept while the slicer still reads the same way
      end else if (!tuning) begin
        if (majority == trim_work[4]) trim_work <= trim_trial;
        step <= step + 4'd1;
        count <= 5'd0;
        leads <= 2'd0;

      end else if (finish) begin
        busy <= 1'b0;
        count <= READY_COUNT;

      end else begin
        if (fall_lead != majority && fine_step) tone_seen <= 1'b1;
        count <= 5'd0;
        leads <= 2'd0;
        step <= step + 4'd1;

        // the fine steps start 16 codes below the upper bits' result
        if (step == UPPER_LAST) upper <= (upper_settled == 3'd0) ? 3'd0 : upper_settled - 3'd1;
        else if (!fine_step) upper <= upper_settled;

        // last bit, then the repair by one code where the neighbour disagrees
        else if (step == CODE_LAST) begin
          fine <= (settled == 7'd0) ? 5'd1 : fine_settled;
          one_sided <= settled == 7'd0;
        end else fine <= fine_settled;
      end
    end

  // falling-edge flops
  // The slicer clock is REF ? sen : sfall, so sen may change only while REF
  // is low and sfall only while it is high. sen is dropped for one cycle
  // around each falling-edge evaluation, which keeps the two enables apart
  // and gives the slicer a full cycle of reset on either side of it. The
  // decision flop holds while sfall is high because the slicer starts to
  // evaluate on the very edge that clocks it. In power-down both are
  // cleared at once, and the slicer is off.
  always_ff @(negedge gclk or negedge en_sync)
    if (!en_sync) begin
      decision <= 1'b0;
      sen <= 1'b0;
    end else begin
      if (!sfall) decision <= dec;
      sen <= busy & ~fall_window;
    end

  // outputs
  always_comb
    if (busy) qsel = (step <= CODE_FIRST) ? Q1 : (step <= UPPER_LAST) ? Q2 : Q5;
    else
      case (q_code)
        3'd1:    qsel = Q2;
        3'd2:    qsel = Q3;
        3'd3:    qsel = Q5;
        3'd4:    qsel = Q10;
        default: qsel = Q1;
      endcase

  assign code = busy ? code_trial : held;
  assign trim = busy ? trim_trial : held_trim;
  assign tone = busy & tuning;
  assign th = code[1];
  assign tq = code[0];

  duitune_therm decoder (
    .slices(code[6:2]),
    .therm (therm)
  );

endmodule

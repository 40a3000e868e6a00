module duitune_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        en,
  input  logic [2:0]  q_code,
  input  logic        dec,
  output logic [30:0] therm,
  output logic [4:0]  qsel,
  output logic [4:0]  trim,
  output logic        tone,
  output logic        sfall,
  output logic        sen,
  output logic        busy,
  output logic        done,
  output logic        range_err,
  output logic [4:0]  code
);

  localparam logic [4:0] Q1 = 5'b00001;
  localparam logic [4:0] Q2 = 5'b00010;
  localparam logic [4:0] Q3 = 5'b00100;
  localparam logic [4:0] Q5 = 5'b01000;
  localparam logic [4:0] Q10 = 5'b10000;

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [4:0] TRIM_CODE = 5'd16;
  localparam logic [3:0] READY_COUNT = 4'd8;

  // search steps
  localparam logic [3:0] TRIM_SIGN = 4'd0;
  localparam logic [3:0] CODE_FIRST = 4'd5;
  localparam logic [3:0] FINE_FIRST = 4'd8;
  localparam logic [3:0] CODE_LAST = 4'd9;
  localparam logic [3:0] REPAIR = 4'd10;

  // en synchroniser, the only flops on the free-running clock
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // clock gate
  // The gate stays open for one edge after en_sync falls while count is
  // nonzero, so the gated logic sees en low and clears its wake count. It
  // also stays open until sen has fallen after an abort.
  logic [3:0] count;
  logic       gate, gclk;

  assign gate = en_sync | busy | sen | (count != 4'd0);

  sg13g2_lgcp_1 clock_gate (
    .GATE(gate),
    .CLK (clk),
    .GCLK(gclk)
  );

  // search state
  logic [4:0] held, held_trim, approx, trim_work;
  logic [4:0] probe, code_trial, trim_trial, trim_search, settled;
  logic [4:0] result;
  logic [3:0] step, settle, last_vote;
  logic [1:0] leads;
  logic       decision, majority, tuning, vote_end, fall_window;
  logic       one_sided, tone_seen, fall_lead, finish, no_tone;
  logic       start_last, start_edge, ready;

  assign start_edge = start & ~start_last;
  assign ready = en_sync & ~busy & (count == READY_COUNT);
  assign tuning = step >= CODE_FIRST;

  // settling edges before the first vote
  always_comb
    case (step)
      TRIM_SIGN:        settle = 4'd3;
      4'd1, 4'd2,
      4'd3, 4'd4:       settle = 4'd1;
      4'd5:             settle = 4'd3;
      4'd6, 4'd7:       settle = 4'd4;
      default:          settle = 4'd8;
    endcase

  assign last_vote = settle + 4'd2;
  assign vote_end = count == last_vote;
  assign majority = leads[1] | (leads[0] & decision);

  // sen low around the falling-edge vote, two cycles before the first rising vote
  assign fall_window = tuning & (count == settle - 4'd3 | count == settle - 4'd2);

  // trials
  always_comb
    case (step)
      4'd5:    probe = 5'b10000;
      4'd6:    probe = 5'b01000;
      4'd7:    probe = 5'b00100;
      4'd8:    probe = 5'b00010;
      4'd9:    probe = 5'b00001;
      default: probe = 5'b00000;
    endcase

  assign code_trial = !tuning ? TRIM_CODE
                    : (step == REPAIR) ? approx + {4'd0, approx[0]}
                    : approx | probe;

  assign settled = majority ? approx : code_trial;

  // end of search
  // A tone inverts the sample between the two edges, a residual offset does not.
  assign finish = step == REPAIR | (step == CODE_LAST & settled == 5'd31);
  assign result = (step == REPAIR) ? code_trial - 5'(majority) : 5'd31;
  assign no_tone = ~tone_seen & (fall_lead == majority);

  // trim[4] = 0 adds the magnitude to the slicer input, so a slicer that
  // reads high at zero trim needs trim[4] = 1
  // The steps at Q = 5 run one step short of the trim, which leaves the
  // slicer reading the way it read before trim by at least a step, and only
  // they can show the tone. Noise then cannot turn a missing tone into mixed
  // decisions. Near lock the tone moves node 1 by several mV a code at
  // Q = 5, so the step moves the lock by about a tenth of a code, and the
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
      default:   trim_trial = (step >= FINE_FIRST) ? trim_search : trim_work;
    endcase

  // search
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      held <= RESET_CODE;
      held_trim <= 5'd0;
      approx <= 5'd0;
      trim_work <= 5'd0;
      step <= TRIM_SIGN;
      count <= 4'd0;
      leads <= 2'd0;
      one_sided <= 1'b0;
      tone_seen <= 1'b0;
      fall_lead <= 1'b0;
      start_last <= 1'b0;
      sfall <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      range_err <= 1'b0;
    end else begin
      start_last <= start;
      sfall <= busy & en_sync & tuning & (count == settle - 4'd3);

      if (!busy) begin
        if (!en_sync) count <= 4'd0;
        else if (ready && start_edge) begin
          busy <= 1'b1;
          done <= 1'b0;
          range_err <= 1'b0;
          approx <= 5'd0;
          trim_work <= 5'd0;
          step <= TRIM_SIGN;
          count <= 4'd0;
          leads <= 2'd0;
          one_sided <= 1'b0;
          tone_seen <= 1'b0;
        end else if (count != READY_COUNT) count <= count + 4'd1;

      // abort keeps the code and trim held before the search
      end else if (!en_sync) begin
        busy <= 1'b0;
        count <= 4'd0;

      end else if (!vote_end) begin
        count <= count + 4'd1;
        if (count >= settle) leads <= leads + 2'(decision);

        // the slicer latch still holds the falling-edge evaluation
        if (tuning && count == settle - 4'd2) fall_lead <= dec;

      // trim sign
      end else if (step == TRIM_SIGN) begin
        trim_work <= {majority, 4'b0000};
        step <= step + 4'd1;
        count <= 4'd0;
        leads <= 2'd0;

      // trim magnitude, kept while the slicer still reads the same way
      end else if (!tuning) begin
        if (majority == trim_work[4]) trim_work <= trim_trial;
        step <= step + 4'd1;
        count <= 4'd0;
        leads <= 2'd0;

      end else if (finish) begin
        held <= result;
        held_trim <= trim_work;
        busy <= 1'b0;
        done <= 1'b1;
        range_err <= one_sided | (step == CODE_LAST) | no_tone;
        count <= READY_COUNT;

      end else begin
        if (fall_lead != majority && step >= FINE_FIRST) tone_seen <= 1'b1;
        count <= 4'd0;
        leads <= 2'd0;

        // last step moves the code by one where the neighbour disagrees
        if (step == CODE_LAST) begin
          approx <= (settled == 5'd0) ? 5'd1 : settled;
          one_sided <= settled == 5'd0;
          step <= REPAIR;

        end else begin
          approx <= settled;
          step <= step + 4'd1;
        end
      end
    end

  // falling-edge flops
  // The slicer clock is REF ? sen : sfall, so sen may change only while REF
  // is low and sfall only while it is high. sen is dropped for one cycle
  // around each falling-edge evaluation, which keeps the two enables apart
  // and gives the slicer a full cycle of reset on either side of it. The
  // decision flop holds while sfall is high because the slicer starts to
  // evaluate on the very edge that clocks it.
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) begin
      decision <= 1'b0;
      sen <= 1'b0;
    end else begin
      if (!sfall) decision <= dec;
      sen <= busy & ~fall_window;
    end

  // outputs
  always_comb
    if (busy) qsel = (step <= CODE_FIRST) ? Q1 : (step <= 4'd7) ? Q2 : Q5;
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

  duitune_therm decoder (
    .code (code),
    .therm(therm)
  );

endmodule

`timescale 1ns/1ps

module reset_test;

  localparam real PERIOD = 200.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  // en starts high, so that the clear of the en synchroniser (rst_n & en)
  // falls when reset is asserted. An event simulator never sees a clear
  // that is low from time zero, and those flops would stay unknown.
  logic        en = 1'b1;
  logic [2:0]  q_code = 3'd0;
  logic        dec = 1'b0;
  logic [30:0] therm;
  logic        th, tq;
  logic [4:0]  qsel;
  logic [4:0]  trim;
  logic        tone, sfall, sen, busy, done, range_err;
  logic [6:0]  code;

  duitune_ctrl dut (.*);

  bit clock_on = 1'b0;
  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  initial begin
    #1ms;
    $display("reset test: timed out");
    $fatal(1, "reset_test timed out");
  end

  // output check
  // Icarus 13 reports a concatenation as unknown, so test one vector.
  logic [55:0] outputs;
  assign outputs = {therm, th, tq, qsel, trim, tone, sfall, sen, busy, done, range_err, code};

  function automatic string bit_name(input int index);
    if (index >= 25) return $sformatf("therm[%0d]", index - 25);
    if (index >= 18 && index < 23) return $sformatf("qsel[%0d]", index - 18);
    if (index >= 13 && index < 18) return $sformatf("trim[%0d]", index - 13);
    case (index)
      24: return "th";
      23: return "tq";
      12: return "tone";
      11: return "sfall";
      10: return "sen";
      9:  return "busy";
      8:  return "done";
      7:  return "range_err";
      default: return $sformatf("code[%0d]", index);
    endcase
  endfunction

  bit    checking = 1'b0;
  string phase = "";
  int    checks = 0;
  int    unknown = 0;
  int    stalls = 0;
  bit    reported[56];

  // samples fall between clock edges, whose times are multiples of 100 ns
  initial begin
    #1;
    forever begin
      #25;
      if (checking) begin
        checks++;
        for (int index = 0; index < 56; index++)
          if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
            unknown++;
            if (!reported[index]) begin
              reported[index] = 1'b1;
              $display("FAIL %s is %b %s (t = %0t)", bit_name(index), outputs[index], phase, $time);
            end
          end
      end
    end
  end

  // slicer stand-in
  logic [15:0] lfsr = 16'hace1;
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec <= #3 lfsr[0];
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic finish_search;
    int waited = 0;
    while (!busy && waited < 4) begin
      @(posedge clk);
      waited++;
    end
    waited = 0;
    while (busy && waited < 300) begin
      @(posedge clk);
      waited++;
    end
    if (busy || !done) begin
      $display("FAIL search did not finish (busy %b done %b, t = %0t)", busy, done, $time);
      stalls++;
    end
  endtask

  initial begin
    // held with the clock stopped, then running
    #5 rst_n = 1'b0;
    #1 en = 1'b0;
    #5 checking = 1'b1;
    phase = "while reset is held, clock stopped";
    #500;
    phase = "while reset is held, clock running";
    clock_on = 1'b1;
    cycles(10);

    // released with en low, then woken
    #37 rst_n = 1'b1;
    phase = "after reset, en low";
    cycles(20);
    #41 en = 1'b1;
    phase = "after reset, en high";
    cycles(24);

    phase = "in the first search";
    pulse_start();
    finish_search();
    phase = "after the first search";
    for (int value = 0; value < 8; value++) begin
      #13 q_code = value[2:0];
      cycles(2);
    end

    // reset in a search, held a few cycles and released into one
    phase = "in the second search";
    pulse_start();
    cycles(30);
    #61 rst_n = 1'b0;
    phase = "while reset is held in a search";
    cycles(5);
    #29 rst_n = 1'b1;
    phase = "after reset in a search";
    cycles(24);
    pulse_start();
    finish_search();
    #53 en = 1'b0;
    phase = "after power-down";
    cycles(20);

    // en low in a search with REF stopped, then reset and a wake-up
    #41 en = 1'b1;
    phase = "after a wake-up";
    cycles(24);
    pulse_start();
    phase = "in a search before REF stops";
    cycles(40);
    #1 clock_on = 1'b0;
    phase = "en low with REF stopped";
    #500 en = 1'b0;
    #500 rst_n = 1'b0;
    phase = "reset with en low and REF stopped";
    #500 rst_n = 1'b1;
    phase = "after reset with en low and REF stopped";
    #500 clock_on = 1'b1;
    cycles(10);
    #41 en = 1'b1;
    phase = "after the last wake-up";
    cycles(24);
    pulse_start();
    finish_search();

    checking = 1'b0;
    $display("reset test: %0d unknown output bits in %0d checks of 56 bits, %0d searches unfinished",
             unknown, checks, stalls);
    $display("%s", unknown == 0 && stalls == 0 ? "PASS reset_test" : "FAIL reset_test");
    $finish;
  end

endmodule

`timescale 1ns/1ps

// The ngspice Icarus shim keeps each port in one 32-bit word, so the 54
// outputs are split over two ports. The A-device still lists them as one
// vector, most significant bit first: therm[30] down to code[0]. th and tq
// are code[1] and code[0], so they have no outputs of their own.
module duitune_cosim (
  input  wire [7:0]  din,
  output wire [30:0] dout_therm,
  output wire [22:0] dout_state
);

  duitune_ctrl ctrl (
    .clk      (din[7]),
    .rst_n    (din[6]),
    .start    (din[5]),
    .en       (din[4]),
    .q_code   (din[3:1]),
    .dec      (din[0]),
    .therm    (dout_therm),
    .th       (),
    .tq       (),
    .qsel     (dout_state[22:18]),
    .trim     (dout_state[17:13]),
    .tone     (dout_state[12]),
    .sfall    (dout_state[11]),
    .sen      (dout_state[10]),
    .busy     (dout_state[9]),
    .done     (dout_state[8]),
    .range_err(dout_state[7]),
    .code     (dout_state[6:0])
  );

endmodule

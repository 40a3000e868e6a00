module duitune_therm (
  input  logic [4:0]  slices,
  output logic [30:0] therm
);

  always_comb
    for (int k = 1; k <= 31; k++)
      therm[k - 1] = slices >= 5'(k);

endmodule

module dwa_cosim (
  input  logic [9:0] din,       // {therm[6:0], dwa_en, rst_n, clk}
  output logic [9:0] dout_bus   // {dout[2:0], sel[6:0]}
);

  dwa core (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .dwa_en (din[2]),
    .therm  (din[9:3]),
    .sel    (dout_bus[6:0]),
    .dout   (dout_bus[9:7])
  );

endmodule

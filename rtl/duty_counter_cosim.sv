// ----------------------------------------------------------------------------
// duty_counter_cosim.sv   duty counter wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

// ngspice's Verilator script reorders separate ports, so the counter is
// reached through one vector each way. The first node of each d_cosim
// vector is the MSB: [clk rst_n test_en samp_a samp_b] [sdo sdo_valid].
module duty_counter_cosim (
  input  logic [4:0] din,
  output logic [1:0] dout
);

  duty_counter counter (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .test_en   (din[2]),
    .samp_a    (din[1]),
    .samp_b    (din[0]),
    .sdo       (dout[1]),
    .sdo_valid (dout[0])
  );

endmodule

// =============================================================================
// tildar_ctrl_cosim.sv: tildar_ctrl on one input and one output vector
// =============================================================================

// vlnggen reorders the ports of the top module, so the d_cosim instance sees
// exactly one input vector and one output vector.
module tildar_ctrl_cosim (
  input  logic [28:0] din,
  output logic [35:0] dout
);

  // A two-state simulator runs an asynchronous reset only on a falling edge,
  // which a din that starts low never gives, so rst_n is held high until the
  // first rising edge of ref_in. The initial value is wanted here, because the
  // wrapper is never synthesised.
  /* verilator lint_off PROCASSINIT */
  logic started = 1'b0;
  /* verilator lint_on PROCASSINIT */

  always_ff @(posedge din[0])
    started <= 1'b1;

  tildar_ctrl u_ctrl (
    .ref_in      (din[0]),
    .rst_n       (din[1] || !started),
    .fb16        (din[2]),
    .stage       ({din[28], din[3]}),
    .pclk        (din[4]),
    .psel        (din[5]),
    .penable     (din[6]),
    .pwrite      (din[7]),
    .paddr       (din[11:8]),
    .pwdata      (din[27:12]),
    .prdata      (dout[35:20]),
    .band        (dout[3:0]),
    .trim        (dout[9:4]),
    .track_en    (dout[10]),
    .cp_en       (dout[11]),
    .cal_en      (dout[12]),
    .preset_sel  (dout[14:13]),
    .vco_en      (dout[15]),
    .bias_en     (dout[16]),
    .lock        (dout[17]),
    .search_fail (dout[18]),
    .ring_fail   (dout[19])
  );

endmodule

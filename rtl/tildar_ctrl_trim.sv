// =============================================================================
// tildar_ctrl_trim.sv: trim code by serial division
// =============================================================================

module tildar_ctrl_trim
  import tildar_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [15:0]          constant,
  input  logic [11:0]          difference,
  output logic                 done,
  output logic [TRIM_BITS-1:0] code
);

  // round(constant / difference) is taken as (constant + difference / 2) /
  // difference, one quotient bit a cycle. The caller holds difference.
  localparam int unsigned STEPS = 17;

  logic [16:0] quotient;
  logic [12:0] remainder;
  logic [4:0]  left;
  logic [13:0] shifted;
  logic [13:0] trial;
  logic        fits;
  logic [16:0] quotient_next;

  assign shifted       = {remainder, quotient[16]};
  assign trial         = shifted - {2'b00, difference};
  assign fits          = !trial[13];
  assign quotient_next = {quotient[15:0], fits};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quotient  <= '0;
      remainder <= '0;
      left      <= '0;
      done      <= 1'b0;
      code      <= TRIM_BITS'(TRIM_MAX);
    end else begin
      done <= 1'b0;

      if (start) begin
        quotient  <= {1'b0, constant} + {6'b0, difference[11:1]};
        remainder <= '0;
        left      <= 5'(STEPS);
      end else if (left != 0) begin
        quotient  <= quotient_next;
        remainder <= fits ? trial[12:0] : shifted[12:0];
        left      <= left - 1'b1;
      end

      // last quotient bit: clip and publish
      if (!start && left == 5'd1) begin
        done <= 1'b1;
        if (difference == 0 || quotient_next > 17'(TRIM_MAX))
          code <= TRIM_BITS'(TRIM_MAX);
        else if (quotient_next < 17'(TRIM_MIN))
          code <= TRIM_BITS'(TRIM_MIN);
        else
          code <= quotient_next[TRIM_BITS-1:0];
      end
    end

endmodule

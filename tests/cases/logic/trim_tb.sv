// =============================================================================
// trim_tb.sv: serial trim divider against the package's trim rule
// =============================================================================

`timescale 1ns / 1ps

module trim_tb;
  import tildar_pkg::*;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 start = 1'b0;
  logic [15:0]          constant;
  logic [11:0]          difference;
  logic                 done;
  logic [TRIM_BITS-1:0] code;
  int                   other;
  int                   checked = 0;
  int                   mismatches = 0;

  tildar_ctrl_trim dut (.*);

  always #1 clk = !clk;

  task automatic divide(input int unsigned numerator, input int unsigned divisor);
    constant   = 16'(numerator);
    difference = 12'(divisor);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done);
    @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("constant=%d", other)) other = 988;
    rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // the package's own constant, every difference the counter can give
    for (int d = 0; d < 2048; d++) begin
      divide(TRIM_CONSTANT, d);
      checked++;
      if (code != trim_code(d)) begin
        mismatches++;
        $display("mismatch %0d: %0d against %0d", d, code, trim_code(d));
      end
    end

    // another constant, printed for the Python rule
    for (int d = 1; d < 400; d += 7) begin
      divide(other, d);
      $display("code %0d %0d %0d", other, d, code);
    end

    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule

// =============================================================================
// logic_reset.sv: unknown outputs of tildar_ctrl through reset
// =============================================================================

`timescale 1ps / 1fs

module logic_reset;
  import tildar_pkg::*;

  localparam real REF_HALF  = 800.0;    // 625 MHz
  localparam real PCLK_HALF = 5000.0;
  localparam int  RESET_REFS = 20;
  localparam int  AFTER_REFS = 16;

  logic                 ref_in = 1'b0;
  logic                 rst_n;
  logic                 fb16 = 1'b0;
  logic [1:0]           stage = 2'b00;
  logic                 pclk = 1'b0;
  logic                 psel = 1'b0;
  logic                 penable = 1'b0;
  logic                 pwrite = 1'b0;
  logic [3:0]           paddr = '0;
  logic [15:0]          pwdata = '0;
  logic [15:0]          prdata;
  logic [BAND_BITS-1:0] band;
  logic [TRIM_BITS-1:0] trim;
  logic                 track_en;
  logic                 cp_en;
  logic                 cal_en;
  logic [1:0]           preset_sel;
  logic                 vco_en;
  logic                 bias_en;
  logic                 lock;
  logic                 search_fail;
  logic                 ring_fail;

  tildar_ctrl dut (.*);

  always #(REF_HALF) ref_in = !ref_in;
  always #(PCLK_HALF) pclk = !pclk;

  // ---------------------------------------------------------------------------
  // Unknown bits of every output
  // ---------------------------------------------------------------------------
  int unknowns = 0;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count = 0;
    for (int k = 0; k < width; k++)
      if ($isunknown(value[k]))
        count++;
    return count;
  endfunction

  task automatic check(input string phase);
    logic [15:0] values [12];
    int          widths [12];
    string       names  [12];
    int          found;

    values = '{16'(band), 16'(trim), 16'(track_en), 16'(cp_en), 16'(cal_en),
               16'(preset_sel), 16'(vco_en), 16'(bias_en), 16'(lock),
               16'(search_fail), 16'(ring_fail), prdata};
    widths = '{BAND_BITS, TRIM_BITS, 1, 1, 1, 2, 1, 1, 1, 1, 1, 16};
    names  = '{"band", "trim", "track_en", "cp_en", "cal_en", "preset_sel", "vco_en",
               "bias_en", "lock", "search_fail", "ring_fail", "prdata"};

    for (int k = 0; k < 12; k++) begin
      found = unknown_bits(values[k], widths[k]);
      if (found != 0)
        $display("unknown: %s has %0d unknown bits %s", names[k], found, phase);
      unknowns += found;
    end
  endtask

  task automatic apb_read(input logic [3:0] address);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    check($sformatf("reading address %0d", address));
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Reset, release, reads
  // ---------------------------------------------------------------------------
  initial begin
    rst_n = 1'b0;
    repeat (RESET_REFS) @(posedge ref_in);
    check("in reset");

    #(REF_HALF / 3) rst_n = 1'b1;
    repeat (4) @(posedge ref_in);
    check("after release");
    repeat (AFTER_REFS) @(posedge ref_in);
    check("a few cycles after release");

    for (int address = 0; address < 16; address++)
      apb_read(4'(address));

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

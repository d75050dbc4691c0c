// =============================================================================
// loop_tb.sv: tildar_ctrl around an ideal behavioural loop
// =============================================================================

`timescale 1ps / 1fs

module loop_tb;
  import tildar_pkg::*;

  // ---------------------------------------------------------------------------
  // Ring of the test: band 0 fastest, gain in preset steps
  // ---------------------------------------------------------------------------
  localparam real BAND_TOP   = 7.2e9;
  localparam real BAND_RATIO = 0.912;
  localparam real GAIN_STEP  = 0.144;   // 1.2 /V times 0.12 V
  localparam real REACH_UP   = 1.15;
  localparam real REACH_DOWN = 0.89;

  real    f_ref;
  real    stage_delay;
  real    ref_stop;
  real    stop;
  real    slow;
  int     dead_pump;
  int     ring_dead;
  int     override_word;
  int     hold_bit;

  logic        ref_in = 1'b0;
  logic        rst_n;
  logic [1:0]  stage = 2'b00;
  logic        fb16 = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic [BAND_BITS-1:0] band;
  logic [TRIM_BITS-1:0] trim;
  logic        track_en, cp_en, cal_en, vco_en, bias_en, lock, search_fail, ring_fail;
  logic [1:0]  preset_sel;

  tildar_ctrl dut (.*);

  function automatic real middle_frequency(input int code);
    return BAND_TOP * BAND_RATIO ** code;
  endfunction

  // ---------------------------------------------------------------------------
  // Ring frequency
  // ---------------------------------------------------------------------------
  real f_ring;
  real target;

  always @* begin
    target = 8.0 * f_ref;
    if (!vco_en || ring_dead != 0)
      f_ring = 0.0;
    else if (cal_en)
      case (preset_sel)
        2'd1:    f_ring = middle_frequency(band) * (1.0 - GAIN_STEP / 2);
        2'd2:    f_ring = middle_frequency(band) * (1.0 + GAIN_STEP / 2);
        default: f_ring = middle_frequency(band);
      endcase
    else if (!cp_en || dead_pump != 0)
      f_ring = middle_frequency(band);
    else if (slow > 0.0)
      f_ring = slow * target;
    else if (target > middle_frequency(band) * (1.0 + REACH_UP * GAIN_STEP))
      f_ring = middle_frequency(band) * (1.0 + REACH_UP * GAIN_STEP);
    else if (target < middle_frequency(band) * (1.0 - REACH_DOWN * GAIN_STEP))
      f_ring = middle_frequency(band) * (1.0 - REACH_DOWN * GAIN_STEP);
    else
      f_ring = target;
  end

  // ---------------------------------------------------------------------------
  // Reference and register clocks
  // ---------------------------------------------------------------------------
  initial begin
    #(1000.0);
    while (ref_stop <= 0.0 || $realtime < ref_stop)
      #(0.5e12 / f_ref) ref_in = !ref_in;
    ref_in = 1'b0;
  end

  always #(5000) pclk = !pclk;

  // ---------------------------------------------------------------------------
  // Second divider: fb16 toggles first, (fb16, fbq1) steps 00 10 11 01, and
  // the counters' clock follows fb16 a stage delay later
  // ---------------------------------------------------------------------------
  int position = 2;

  initial forever begin
    wait (f_ring > 0.0);
    #(4.0e12 / f_ring);
    if (f_ring > 0.0) begin
      position = (position + 1) % 4;
      stage    = {position[1] ^ position[0], position[1]};
    end
  end

  always @(stage[1]) fb16 <= #(stage_delay) stage[1];

  // ---------------------------------------------------------------------------
  // fb count against the true number of fb edges
  // ---------------------------------------------------------------------------
  // Just before a logic clock edge the count holds what the synchronisers
  // took three edges earlier, so it must stay a fixed offset from the true
  // count at that edge. Checks start with the search, because the fb16
  // domain leaves reset on the ring's first fb16 edges.
  int          fb_edges = 0;
  int          sampled [3] = '{0, 0, 0};
  int          count_offset = -1;
  int          count_errors = 0;
  int          count_checks = 0;

  always @(stage) fb_edges++;

  always @(posedge dut.clk) begin
    if (dut.state_q >= 3) begin
      if (count_offset < 0)
        count_offset = (int'(dut.fb_count) - sampled[2]) & 4095;
      else begin
        count_checks++;
        if (((int'(dut.fb_count) - sampled[2]) & 4095) != count_offset)
          count_errors++;
      end
    end
    sampled[2] = sampled[1];
    sampled[1] = sampled[0];
    sampled[0] = fb_edges;
  end

  // ---------------------------------------------------------------------------
  // Register port
  // ---------------------------------------------------------------------------
  task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    data = prdata;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Events
  // ---------------------------------------------------------------------------
  int  vco_rises = 0;
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  closings = 0;
  real release_time = 0.0;
  real lock_time = -1.0;
  real lock_fall_time = -1.0;

  always @(posedge vco_en) vco_rises++;
  always @(posedge cp_en) closings++;
  always @(posedge lock) begin
    lock_rises++;
    lock_time = $realtime - release_time;
  end
  always @(negedge lock) begin
    lock_falls++;
    lock_fall_time = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  logic [15:0] word;

  initial begin
    if (!$value$plusargs("f_ref=%f", f_ref)) f_ref = 625e6;
    if (!$value$plusargs("stage_delay=%f", stage_delay)) stage_delay = 30.0;
    if (!$value$plusargs("ref_stop=%f", ref_stop)) ref_stop = 0.0;
    if (!$value$plusargs("stop=%f", stop)) stop = 8.0e6;
    if (!$value$plusargs("slow=%f", slow)) slow = 0.0;
    if (!$value$plusargs("dead_pump=%d", dead_pump)) dead_pump = 0;
    if (!$value$plusargs("ring_dead=%d", ring_dead)) ring_dead = 0;
    if (!$value$plusargs("override=%d", override_word)) override_word = -1;
    if (!$value$plusargs("hold=%d", hold_bit)) hold_bit = 0;

    rst_n = 1'b0;
    #(20000.0);
    rst_n = 1'b1;
    release_time = $realtime;

    if (override_word >= 0)
      apb_write(4'h1, 16'(override_word));
    if (hold_bit != 0)
      apb_write(4'h0, 16'h0003);

    #(stop - $realtime);

    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("lock = %0d", lock);
    $display("search_fail = %0d", search_fail);
    $display("ring_fail = %0d", ring_fail);
    $display("vco_rises = %0d", vco_rises);
    $display("closings = %0d", closings);
    $display("lock_rises = %0d", lock_rises);
    $display("lock_falls = %0d", lock_falls);
    $display("lock_time_ps = %0.0f", lock_time);
    $display("lock_fall_ps = %0.0f", lock_fall_time);
    $display("state = %0d", dut.state_q);
    $display("count_checks = %0d", count_checks);
    $display("count_errors = %0d", count_errors);
    $display("gain_difference = %0d", dut.gain_difference);
    apb_read(4'h3, word);
    $display("reg_status = %0d", word);
    apb_read(4'h4, word);
    $display("reg_result = %0d", word);
    apb_read(4'h5, word);
    $display("reg_gain = %0d", word);
    apb_read(4'h2, word);
    $display("reg_constant = %0d", word);
    $finish;
  end

endmodule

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

  // preset span as a fraction of frequency (1.2 /V times 0.12 V), and the
  // window ends in spans from the middle preset, typical unless given
  real gain_step;
  real reach_up;
  real reach_down;

  real    f_ref;
  real    stage_delay;
  real    ref_stop;
  real    stop;
  real    slow;
  int     dead_pump;
  int     ring_dead;
  int     override_word;
  int     override_state;
  int     recal_after_lock;
  int     hold_bit;
  real    slow_after_lock;
  int     gap_state;
  real    gap_delay;
  real    gap;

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
  real f_preset;
  real f_held = 0.0;
  real target;
  logic ref_running = 1'b1;
  logic slowed = 1'b0;

  always @* begin
    case (preset_sel)
      2'd1:    f_preset = middle_frequency(band) * (1.0 - gain_step / 2);
      2'd2:    f_preset = middle_frequency(band) * (1.0 + gain_step / 2);
      default: f_preset = middle_frequency(band);
    endcase
  end

  // the filter holds the preset that drove it when the loop closed
  always @(negedge cal_en) f_held = f_preset;

  always @* begin
    target = 8.0 * f_ref;
    if (!vco_en || ring_dead != 0)
      f_ring = 0.0;
    else if (cal_en)
      f_ring = f_preset;
    else if (!cp_en || dead_pump != 0)
      f_ring = f_held;
    else if (!ref_running)
      // the pump pulls vctrl down while the reference is missing
      f_ring = middle_frequency(band) * (1.0 - reach_down * gain_step);
    else if (slowed)
      f_ring = slow_after_lock * target;
    else if (slow > 0.0)
      f_ring = slow * target;
    else if (target > middle_frequency(band) * (1.0 + reach_up * gain_step))
      f_ring = middle_frequency(band) * (1.0 + reach_up * gain_step);
    else if (target < middle_frequency(band) * (1.0 - reach_down * gain_step))
      f_ring = middle_frequency(band) * (1.0 - reach_down * gain_step);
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

  // an outage of gap ps, gap_delay ps after the logic enters gap_state
  real gap_start = -1.0;
  real gap_end = -1.0;

  initial begin
    wait (gap_state >= 0);
    wait (dut.state_q == gap_state);
    #(gap_delay);
    ref_running = 1'b0;
    gap_start = $realtime;
    force ref_in = 1'b0;
    #(gap);
    release ref_in;
    ref_running = 1'b1;
    gap_end = $realtime;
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

  // a ring that slows after the first lock, until the loop is opened again
  logic slow_done = 1'b0;

  always @(posedge lock)
    if (slow_after_lock > 0.0 && !slow_done) begin
      slowed    = 1'b1;
      slow_done = 1'b1;
    end
  always @(posedge cal_en) slowed = 1'b0;

  // Lock from the start of an outage until the loop closes again: a rise, or
  // a logic cycle with lock high once the count's synchronisers (three
  // cycles, and one more for the sequencer) have seen the outage
  int  gap_locks = 0;
  int  closings_at_gap = -1;

  always @(negedge ref_running)
    closings_at_gap = closings;

  always @(posedge lock)
    if (closings_at_gap >= 0 && closings == closings_at_gap)
      gap_locks++;

  always @(posedge dut.clk)
    if (closings_at_gap >= 0 && closings == closings_at_gap && lock && gap_end >= 0.0
        && $realtime > gap_end + 4.0 * 2.0e12 / f_ref)
      gap_locks++;

  // ref_lost may fall only once the logic has acknowledged it
  int  handshake_errors = 0;

  always @(negedge dut.ref_lost)
    if (rst_n && !dut.u_count.seen)
      handshake_errors++;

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
  int          first_band = -1;
  int          first_trim = -1;

  initial begin
    if (!$value$plusargs("f_ref=%f", f_ref)) f_ref = 625e6;
    if (!$value$plusargs("stage_delay=%f", stage_delay)) stage_delay = 30.0;
    if (!$value$plusargs("ref_stop=%f", ref_stop)) ref_stop = 0.0;
    if (!$value$plusargs("stop=%f", stop)) stop = 8.0e6;
    if (!$value$plusargs("slow=%f", slow)) slow = 0.0;
    if (!$value$plusargs("dead_pump=%d", dead_pump)) dead_pump = 0;
    if (!$value$plusargs("ring_dead=%d", ring_dead)) ring_dead = 0;
    if (!$value$plusargs("override=%d", override_word)) override_word = -1;
    if (!$value$plusargs("override_state=%d", override_state)) override_state = -1;
    if (!$value$plusargs("recal_after_lock=%d", recal_after_lock)) recal_after_lock = 0;
    if (!$value$plusargs("hold=%d", hold_bit)) hold_bit = 0;
    if (!$value$plusargs("slow_after_lock=%f", slow_after_lock)) slow_after_lock = 0.0;
    if (!$value$plusargs("gap_state=%d", gap_state)) gap_state = -1;
    if (!$value$plusargs("gap_delay=%f", gap_delay)) gap_delay = 0.0;
    if (!$value$plusargs("gap=%f", gap)) gap = 0.0;
    if (!$value$plusargs("gain_step=%f", gain_step)) gain_step = 0.144;
    if (!$value$plusargs("reach_up=%f", reach_up)) reach_up = 1.15;
    if (!$value$plusargs("reach_down=%f", reach_down)) reach_down = 0.89;

    rst_n = 1'b0;
    #(20000.0);
    rst_n = 1'b1;
    release_time = $realtime;

    if (override_word >= 0 && override_state < 0)
      apb_write(4'h1, 16'(override_word));
    if (hold_bit != 0)
      apb_write(4'h0, 16'h0003);
    if (override_word >= 0 && override_state >= 0) begin
      wait (dut.state_q == override_state);
      apb_write(4'h1, 16'(override_word));
    end
    if (recal_after_lock != 0) begin
      wait (lock_rises > 0);
      first_band = band;
      first_trim = trim;
      apb_write(4'h0, 16'h0005);
    end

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
    $display("gap_locks = %0d", gap_locks);
    $display("handshake_errors = %0d", handshake_errors);
    $display("first_band = %0d", first_band);
    $display("first_trim = %0d", first_trim);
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

// =============================================================================
// tildar_ctrl_count.sv: fb16 Gray counters and reference watchdog
// =============================================================================

module tildar_ctrl_count
  import tildar_pkg::*;
(
  input  logic                    fb16,
  input  logic                    rst_n,
  input  logic                    heartbeat,
  input  logic                    acknowledge,
  output logic [COUNTER_BITS-1:0] rise_gray,
  output logic [COUNTER_BITS-1:0] fall_gray,
  output logic                    ref_lost
);

  localparam int unsigned WATCHDOG_BITS = $clog2(WATCHDOG_CYCLES + 1);

  logic                     rst_fb_n;
  logic [COUNTER_BITS-1:0]  rise_binary;
  logic [COUNTER_BITS-1:0]  rise_next;
  logic                     beat;
  logic                     beat_last;
  logic [WATCHDOG_BITS-1:0] quiet;

  tildar_ctrl_sync u_reset (.clk(fb16), .rst_n, .d(1'b1), .q(rst_fb_n));

  // ---------------------------------------------------------------------------
  // Counters
  // ---------------------------------------------------------------------------
  // The falling-edge counter copies the rising-edge one, so the two always
  // agree whatever state the divider powers up in.
  assign rise_next = rise_binary + 1'b1;

  always_ff @(posedge fb16 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_next;
      rise_gray   <= rise_next ^ (rise_next >> 1);
    end

  always_ff @(negedge fb16 or negedge rst_fb_n)
    if (!rst_fb_n)
      fall_gray <= '0;
    else
      fall_gray <= rise_gray;

  // ---------------------------------------------------------------------------
  // Watchdog
  // ---------------------------------------------------------------------------
  // ref_lost is set after WATCHDOG_CYCLES fb16 cycles without a heartbeat
  // change and cleared only once the logic has acknowledged it, so an outage
  // can never end unseen by the sequencer.
  logic seen;

  tildar_ctrl_sync u_beat (.clk(fb16), .rst_n(rst_fb_n), .d(heartbeat), .q(beat));
  tildar_ctrl_sync u_seen (.clk(fb16), .rst_n(rst_fb_n), .d(acknowledge), .q(seen));

  always_ff @(posedge fb16 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      beat_last <= 1'b0;
      quiet     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      beat_last <= beat;
      if (ref_lost) begin
        quiet <= '0;
        if (seen)
          ref_lost <= 1'b0;
      end else if (beat != beat_last) begin
        quiet <= '0;
      end else if (quiet == WATCHDOG_BITS'(WATCHDOG_CYCLES - 1)) begin
        // a new outage waits for the last acknowledge to fall
        if (!seen)
          ref_lost <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

endmodule

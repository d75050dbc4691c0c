// =============================================================================
// tildar_ctrl.sv: Tildar calibration sequencer, lock detector and registers
// =============================================================================

module tildar_ctrl
  import tildar_pkg::*;
(
  input  logic                 ref_in,
  input  logic                 rst_n,
  input  logic                 fb16,
  input  logic [1:0]           stage,

  input  logic                 pclk,
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [3:0]           paddr,
  input  logic [15:0]          pwdata,
  output logic [15:0]          prdata,

  output logic [BAND_BITS-1:0] band,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 track_en,
  output logic                 cp_en,
  output logic                 cal_en,
  output logic [1:0]           preset_sel,
  output logic                 vco_en,
  output logic                 bias_en,
  output logic                 lock,
  output logic                 search_fail,
  output logic                 ring_fail
);

  // ---------------------------------------------------------------------------
  // Widths and targets
  // ---------------------------------------------------------------------------
  localparam int unsigned COUNT_BITS   = COUNTER_BITS + 2;
  localparam int unsigned TIMER_BITS   = 8;
  localparam int unsigned ERROR_BITS   = COUNT_BITS + 4;
  localparam int unsigned SEARCH_TARGET = FB_PER_CYCLE * SEARCH_COUNT;
  localparam int unsigned GAIN_TARGET   = FB_PER_CYCLE * GAIN_COUNT;
  localparam int unsigned LOCK_TARGET   = FB_PER_CYCLE * LOCK_WINDOW;

  localparam logic [1:0] PRESET_MIDDLE = 2'd0;
  localparam logic [1:0] PRESET_LOW    = 2'd1;
  localparam logic [1:0] PRESET_HIGH   = 2'd2;

  typedef enum logic [3:0] {
    BIAS_START    = 4'd0,
    RING_START    = 4'd1,
    RING_RETRY    = 4'd2,
    SEARCH        = 4'd3,
    BASE          = 4'd4,
    NEIGHBOUR     = 4'd5,
    GAIN_LOW      = 4'd6,
    GAIN_HIGH     = 4'd7,
    TRIM          = 4'd8,
    ACQUIRE       = 4'd9,
    LOCKED        = 4'd10,
    SEARCH_FAILED = 4'd11,
    RING_FAILED   = 4'd12,
    MIDDLE        = 4'd13
  } state_t;

  // window lengths must fit the timer, and the neighbour is judged against
  // counts from the search's own window
  if (BIAS_START_CYCLES > 2 ** TIMER_BITS || RING_START_CYCLES > 2 ** TIMER_BITS ||
      RING_RETRY_CYCLES > 2 ** TIMER_BITS || GAIN_COUNT > 2 ** TIMER_BITS ||
      LOCK_WINDOW > 2 ** TIMER_BITS || CLOSE_SETTLE > 2 ** TIMER_BITS) begin : gen_timer_check
    $error("a window is longer than the sequencer's timer");
  end
  if (NEIGHBOUR_COUNT != SEARCH_COUNT || SEARCH_STEPS != BAND_BITS) begin : gen_search_check
    $error("the neighbour window must equal the search window, one step a band bit");
  end

  // =============================================================================
  // Clock and resets
  // =============================================================================
  logic clk;
  logic clk_divided;
  logic rst_logic_n;

  always_ff @(posedge ref_in or negedge rst_n)
    if (!rst_n)
      clk_divided <= 1'b0;
    else
      clk_divided <= !clk_divided;

  // The layout's generated clock sits on this buffer's output, because the
  // tree builder stops on a generated clock at the divider's own output.
`ifdef TILDAR_ASAP7
  BUFx4_ASAP7_75t_R u_clock_buffer (.A(clk_divided), .Y(clk));
`else
  assign clk = clk_divided;
`endif

  tildar_ctrl_sync u_reset (.clk, .rst_n, .d(1'b1), .q(rst_logic_n));

  // =============================================================================
  // fb count in the logic domain
  // =============================================================================
  logic                    heartbeat;
  logic                    ref_lost;
  logic [COUNTER_BITS-1:0] rise_gray;
  logic [COUNTER_BITS-1:0] fall_gray;
  logic [COUNTER_BITS-1:0] rise_sync;
  logic [COUNTER_BITS-1:0] fall_sync;
  logic [1:0]              stage_sync;
  logic [COUNTER_BITS-1:0] chosen_gray;
  logic [COUNTER_BITS-1:0] chosen_binary;
  logic [1:0]              position;
  logic [COUNT_BITS-1:0]   fb_count;

  localparam int unsigned BEAT_BITS = $clog2(HEARTBEAT_CYCLES);

  logic [BEAT_BITS-1:0] beat_count;
  logic                 lost_sync;
  logic                 acknowledge;

  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n) begin
      beat_count <= '0;
      heartbeat  <= 1'b0;
    end else begin
      beat_count <= beat_count + 1'b1;
      if (beat_count == BEAT_BITS'(HEARTBEAT_CYCLES - 1))
        heartbeat <= !heartbeat;
    end

  tildar_ctrl_count u_count (
    .fb16, .rst_n, .heartbeat, .acknowledge, .rise_gray, .fall_gray, .ref_lost);

  // ref_lost is acknowledged once seen and held until it reads low again
  tildar_ctrl_sync u_lost_sync (.clk, .rst_n(rst_logic_n), .d(ref_lost), .q(lost_sync));

  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n)
      acknowledge <= 1'b0;
    else
      acknowledge <= lost_sync;

  tildar_ctrl_sync #(.WIDTH(2 * COUNTER_BITS + 2)) u_count_sync (
    .clk, .rst_n(rst_logic_n),
    .d({rise_gray, fall_gray, stage}), .q({rise_sync, fall_sync, stage_sync}));

  // The second divider toggles fb16 first, so (fb16, fbq1) steps 00, 10, 11,
  // 01. The rising-edge counter moves at 00 to 10 and the falling-edge copy
  // at 11 to 01, each up to an fb period late, so each is read only in the
  // half of the fb16 period away from its own edge: rising with fbq1 high,
  // falling with fbq1 low. The position then counts from the code 11.
  assign chosen_gray = stage_sync[0] ? rise_sync : fall_sync;
  assign position    = {stage_sync[0], stage_sync[0] ^ stage_sync[1]} + 2'd2;

  for (genvar k = 0; k < COUNTER_BITS; k++) begin : gen_binary
    assign chosen_binary[k] = ^(chosen_gray >> k);
  end

  // Each cycle's advance of the count, against the cycle before it, shows a
  // logic cycle stretched by a missing reference
  logic [COUNT_BITS-1:0] advance;
  logic [COUNT_BITS-1:0] advance_q;
  logic                  stretched;

  assign advance   = {chosen_binary, position} - fb_count;
  assign stretched = advance_q >= COUNT_BITS'(STRETCH_FLOOR)
                  && {1'b0, advance} > {1'b0, advance_q} + (COUNT_BITS + 1)'(advance_q >> 2)
                                     + (COUNT_BITS + 1)'(STRETCH_SLACK);

  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n) begin
      fb_count  <= '0;
      advance_q <= '0;
    end else begin
      fb_count  <= {chosen_binary, position};
      advance_q <= advance;
    end

  // =============================================================================
  // Registers
  // =============================================================================
  logic                 track;
  logic                 hold;
  logic                 band_override;
  logic [BAND_BITS-1:0] band_value;
  logic                 trim_override;
  logic [TRIM_BITS-1:0] trim_value;
  logic [15:0]          trim_constant;
  state_t               state_q;
  logic [BAND_BITS-1:0] band_q;
  logic [TRIM_BITS-1:0] trim_q;
  logic signed [COUNT_BITS-1:0] gain_difference;
  logic [15:0]          running_q;
  logic                 lock_q;
  logic                 recal_request;

  tildar_ctrl_regs u_regs (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .clk, .rst_logic_n, .track, .hold,
    .band_override, .band_value, .trim_override, .trim_value, .trim_constant,
    .recalibrate(recal_request),
    .lock, .search_fail, .ring_fail, .ref_lost,
    .state(state_q), .band, .trim,
    .gain_difference(16'(gain_difference)), .lock_difference(running_q));

  // =============================================================================
  // Sequencer
  // =============================================================================
  logic [TIMER_BITS-1:0]  timer_q,     timer_d;
  state_t                 state_d;
  logic                   measuring_q, measuring_d;
  logic [COUNT_BITS-1:0]  start_q,     start_d;
  logic [1:0]             bit_q,       bit_d;
  logic [BAND_BITS-1:0]   kept_q,      kept_d;
  logic                   accepted_q,  accepted_d;
  logic [BAND_BITS-1:0]   band_d;
  logic [COUNT_BITS-1:0]  kept_count_q, kept_count_d;
  logic [1:0]             tries_q,     tries_d;
  logic [COUNT_BITS-1:0]  low_q,       low_d;
  logic [COUNT_BITS-1:0]  high_q,      high_d;
  logic                   trim_start;
  logic                   trim_done;
  logic [TRIM_BITS-1:0]   trim_result;
  logic                   trim_ready_q, trim_ready_d;
  logic                   trim_go_q,    trim_go_d;
  logic                   reach_fail_q, reach_fail_d;
  logic [15:0]            running_d;
  logic signed [15:0]     settle_q,    settle_d;
  logic signed [15:0]     drift_q,     drift_d;
  logic [1:0]             good_q,      good_d;
  logic [4:0]             windows_q,   windows_d;
  logic                   lock_d;
  logic                   vco_en_d, cal_en_d, cp_en_d;
  logic [1:0]             preset_d;
  logic                   search_fail_d, ring_fail_d;
  logic                   recalibrate;
  logic [1:0]             misses_q,    misses_d;
  logic [BAND_BITS-1:0]   miss_band_q, miss_band_d;
  logic [5:0]             held_q,      held_d;
  logic                   miss;
  logic                   outage;
  logic [TRIM_BITS-1:0]   trim_next;
  logic                   trim_update;
  logic [2:0]             rest_q,      rest_d;
  logic [1:0]             rising_q,    rising_d;
  logic                   trim_held_q, trim_held_d;
  logic [TRIM_BITS-1:0]   trim_fixed_q, trim_fixed_d;
  logic                   far_low_q,   far_low_d;
  logic                   enter_gain;
  logic signed [ERROR_BITS-1:0] middle_error;

  // window count and its error against the target
  logic [COUNT_BITS-1:0]        window;
  logic signed [ERROR_BITS-1:0] search_error;
  logic signed [ERROR_BITS-1:0] kept_error;
  logic signed [ERROR_BITS-1:0] lock_error;
  logic                         edge_seen;
  logic [2*COUNTER_BITS-1:0]    start_gray_q, start_gray_d;

  assign window       = fb_count - start_q;
  assign search_error = ERROR_BITS'(window) - ERROR_BITS'(SEARCH_TARGET);
  assign kept_error   = ERROR_BITS'(kept_count_q) - ERROR_BITS'(SEARCH_TARGET);
  assign lock_error   = ERROR_BITS'(window) - ERROR_BITS'(LOCK_TARGET);
  assign edge_seen    = {rise_sync, fall_sync} != start_gray_q;

  function automatic logic [ERROR_BITS-1:0] magnitude(input logic signed [ERROR_BITS-1:0] value);
    return value < 0 ? -value : value;
  endfunction

  // search_fail when the target lies beyond the gain extrapolated from the
  // middle of the two gain counts, all in sixteenths of a count
  localparam int unsigned REACH_BITS = COUNT_BITS + 9;

  logic signed [REACH_BITS-1:0] gain_span;
  logic signed [REACH_BITS-1:0] target_offset;
  logic signed [REACH_BITS-1:0] reach_high;
  logic signed [REACH_BITS-1:0] reach_low;
  logic                         out_of_reach;

  assign gain_difference = high_q - low_q;
  assign gain_span       = REACH_BITS'(gain_difference);
  assign target_offset   = $signed(REACH_BITS'(16 * GAIN_TARGET))
                         - $signed(REACH_BITS'({low_q, 3'b000}))
                         - $signed(REACH_BITS'({high_q, 3'b000}));
  assign reach_high      = $signed(REACH_BITS'(2 * REACH_HIGH_EIGHTHS)) * gain_span;
  assign reach_low       = $signed(REACH_BITS'(2 * REACH_LOW_EIGHTHS)) * gain_span;
  assign out_of_reach    = gain_difference < $signed(COUNT_BITS'(MIN_DIFFERENCE))
                        || target_offset > reach_high || -target_offset > reach_low;

  // The loop closes from the preset on the far side of the target, judged by
  // the chosen band's count at the middle preset, so that a dead pump or PFD
  // leaves the ring half a preset span or more from the target. The gain
  // window at that preset comes last, and the filter parks C1 at the
  // selected preset, so C1 is there when the loop closes.

  // SEARCH to LOCKED are numbered in order
  logic calibrating_or_closed;
  logic closed;

  assign calibrating_or_closed = (state_q >= SEARCH && state_q <= LOCKED) || state_q == MIDDLE;
  assign closed                = state_q == ACQUIRE || state_q == LOCKED;
  assign outage = calibrating_or_closed
               && ((lost_sync && !acknowledge) || (stretched && rest_q == 0));

  tildar_ctrl_trim u_trim (
    .clk, .rst_n(rst_logic_n), .start(trim_start), .constant(trim_constant),
    .difference(gain_difference > 0 ? 12'(gain_difference) : 12'd0),
    .done(trim_done), .code(trim_result));

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q == 0 ? timer_q : timer_q - 1'b1;
    measuring_d   = measuring_q;
    start_d       = start_q;
    bit_d         = bit_q;
    kept_d        = kept_q;
    accepted_d    = accepted_q;
    band_d        = band_q;
    kept_count_d  = kept_count_q;
    tries_d       = tries_q;
    low_d         = low_q;
    high_d        = high_q;
    start_gray_d  = start_gray_q;
    trim_start    = 1'b0;
    trim_go_d     = 1'b0;
    trim_ready_d  = trim_ready_q;
    reach_fail_d  = reach_fail_q;
    running_d     = running_q;
    settle_d      = settle_q;
    drift_d       = drift_q;
    good_d        = good_q;
    windows_d     = windows_q;
    lock_d        = lock_q;
    vco_en_d      = vco_en;
    cal_en_d      = cal_en;
    cp_en_d       = cp_en;
    preset_d      = preset_sel;
    search_fail_d = search_fail;
    ring_fail_d   = ring_fail;
    recalibrate   = 1'b0;
    misses_d      = misses_q;
    miss_band_d   = miss_band_q;
    held_d        = held_q;
    miss          = 1'b0;
    rest_d        = rest_q == 0 ? rest_q : rest_q - 1'b1;
    rising_d      = rising_q;
    trim_held_d   = trim_held_q;
    trim_fixed_d  = trim_fixed_q;
    far_low_d     = far_low_q;
    enter_gain    = 1'b0;
    middle_error  = '0;

    case (state_q)
      // -----------------------------------------------------------------------
      // Start-up
      // -----------------------------------------------------------------------
      BIAS_START: begin
        cal_en_d = 1'b1;
        if (timer_q == 0) begin
          state_d      = RING_START;
          vco_en_d     = 1'b1;
          timer_d      = TIMER_BITS'(RING_START_CYCLES - 1);
          start_gray_d = {rise_sync, fall_sync};
        end
      end

      RING_START:
        if (edge_seen) begin
          recalibrate = 1'b1;
        end else if (timer_q == 0) begin
          vco_en_d = 1'b0;
          tries_d  = tries_q + 1'b1;
          if (tries_q == 2'(RING_START_TRIES - 1)) begin
            state_d     = RING_FAILED;
            ring_fail_d = 1'b1;
          end else begin
            state_d = RING_RETRY;
            timer_d = TIMER_BITS'(RING_RETRY_CYCLES - 1);
          end
        end

      RING_RETRY:
        if (timer_q == 0) begin
          state_d      = RING_START;
          vco_en_d     = 1'b1;
          timer_d      = TIMER_BITS'(RING_START_CYCLES - 1);
          start_gray_d = {rise_sync, fall_sync};
        end

      // -----------------------------------------------------------------------
      // Band search at the middle preset, band 0 fastest
      // -----------------------------------------------------------------------
      SEARCH, BASE, NEIGHBOUR, MIDDLE, GAIN_LOW, GAIN_HIGH:
        if (timer_q == 0 && !measuring_q) begin
          measuring_d = 1'b1;
          start_d     = fb_count;
          timer_d     = TIMER_BITS'((state_q == GAIN_LOW || state_q == GAIN_HIGH ?
                                     GAIN_COUNT : SEARCH_COUNT) - 1);
        end else if (timer_q == 0) begin
          measuring_d = 1'b0;
          case (state_q)
            SEARCH: begin
              if (search_error >= 0) begin
                kept_d       = band_q;
                accepted_d   = 1'b1;
                kept_count_d = window;
              end
              if (bit_q != 0) begin
                bit_d   = bit_q - 1'b1;
                band_d  = (search_error >= 0 ? band_q : kept_q)
                        | BAND_BITS'(1 << (bit_q - 1'b1));
                timer_d = TIMER_BITS'(SEARCH_SETTLE - 1);
              end else if (search_error >= 0 || accepted_q) begin
                // a kept band counts the target or more: try the slower one
                band_d = search_error >= 0 ? band_q : kept_q;
                if (band_d == '1) begin
                  enter_gain   = 1'b1;
                  middle_error = search_error >= 0 ? search_error : kept_error;
                end else begin
                  state_d = NEIGHBOUR;
                  kept_d  = band_d;
                  band_d  = band_d + 1'b1;
                  timer_d = TIMER_BITS'(NEIGHBOUR_SETTLE - 1);
                end
              end else begin
                // no bit kept: band 0 is counted before its neighbour
                state_d = BASE;
                band_d  = '0;
                timer_d = TIMER_BITS'(SEARCH_SETTLE - 1);
              end
            end

            BASE: begin
              kept_d       = '0;
              kept_count_d = window;
              if (search_error >= 0) begin
                state_d = NEIGHBOUR;
                band_d  = BAND_BITS'(1);
                timer_d = TIMER_BITS'(NEIGHBOUR_SETTLE - 1);
              end else begin
                enter_gain   = 1'b1;
                middle_error = search_error;
              end
            end

            NEIGHBOUR: begin
              // a tie keeps the searched band
              enter_gain   = 1'b1;
              middle_error = search_error;
              if (magnitude(search_error) >= magnitude(kept_error)) begin
                band_d       = kept_q;
                middle_error = kept_error;
              end
            end

            // an override band is counted at the middle preset first
            MIDDLE: begin
              enter_gain   = 1'b1;
              middle_error = search_error;
            end

            // ---------------------------------------------------------------
            // Gain at the low and high presets, the far one last
            // ---------------------------------------------------------------
            GAIN_LOW: begin
              low_d = window;
              if (far_low_q) begin
                state_d      = TRIM;
                timer_d      = TIMER_BITS'(CLOSE_SETTLE - 1);
                trim_ready_d = 1'b0;
                trim_go_d    = 1'b1;
              end else begin
                state_d  = GAIN_HIGH;
                preset_d = PRESET_HIGH;
                timer_d  = TIMER_BITS'(GAIN_SETTLE - 1);
              end
            end

            default: begin
              high_d = window;
              if (far_low_q) begin
                state_d  = GAIN_LOW;
                preset_d = PRESET_LOW;
                timer_d  = TIMER_BITS'(GAIN_SETTLE - 1);
              end else begin
                state_d      = TRIM;
                timer_d      = TIMER_BITS'(CLOSE_SETTLE - 1);
                trim_ready_d = 1'b0;
                trim_go_d    = 1'b1;
              end
            end
          endcase

          // a ring slow at the middle preset closes from the low one
          if (enter_gain) begin
            far_low_d = middle_error < 0;
            timer_d   = TIMER_BITS'(GAIN_SETTLE - 1);
            if (middle_error < 0) begin
              state_d  = GAIN_HIGH;
              preset_d = PRESET_HIGH;
            end else begin
              state_d  = GAIN_LOW;
              preset_d = PRESET_LOW;
            end
          end
        end

      // -----------------------------------------------------------------------
      // Trim, reach and closing at the far preset
      // -----------------------------------------------------------------------
      TRIM: begin
        // the divider starts once the last gain count is registered
        trim_start = trim_go_q;
        if (trim_done) begin
          trim_ready_d = 1'b1;
          reach_fail_d = out_of_reach;
        end
        if (trim_ready_q && timer_q == 0) begin
          if (reach_fail_q) begin
            state_d       = SEARCH_FAILED;
            search_fail_d = 1'b1;
            preset_d      = PRESET_MIDDLE;
          end else begin
            state_d   = ACQUIRE;
            cal_en_d  = 1'b0;
            cp_en_d   = 1'b1;
            start_d   = fb_count;
            timer_d   = TIMER_BITS'(LOCK_WINDOW - 1);
            running_d = '0;
            settle_d  = '0;
            good_d    = '0;
            windows_d = '0;
          end
        end
      end

      // -----------------------------------------------------------------------
      // Lock on the running count difference
      // -----------------------------------------------------------------------
      ACQUIRE, LOCKED:
        if (timer_q == 0) begin
          start_d   = fb_count;
          timer_d   = TIMER_BITS'(LOCK_WINDOW - 1);
          running_d = running_q + 16'(lock_error);

          if (state_q == ACQUIRE) begin
            settle_d  = settle_q + 16'(lock_error);
            windows_d = windows_q + 1'b1;
            if (settle_d > $signed(16'(LOCK_TOLERANCE)) ||
                settle_d < -$signed(16'(LOCK_TOLERANCE))) begin
              settle_d = '0;
              good_d   = '0;
            end else if (good_q == 2'(LOCK_WINDOWS - 1)) begin
              state_d  = LOCKED;
              rising_d = 2'(LOCK_DELAY);
              drift_d  = '0;
              held_d   = '0;
            end else begin
              good_d = good_q + 1'b1;
            end
            if (state_d == ACQUIRE && windows_d == 5'(ACQUIRE_WINDOWS)) begin
              windows_d = '0;
              if (!hold)
                miss = 1'b1;
            end
          end else begin
            drift_d = drift_q + 16'(lock_error);
            if (held_q != 6'(HOLD_WINDOWS)) begin
              held_d = held_q + 1'b1;
              if (held_d == 6'(HOLD_WINDOWS))
                misses_d = '0;
            end
            if (drift_d >= $signed(16'(LOCK_DRIFT)) || drift_d <= -$signed(16'(LOCK_DRIFT))) begin
              lock_d = 1'b0;
              if (hold) begin
                state_d   = ACQUIRE;
                settle_d  = '0;
                good_d    = '0;
                windows_d = '0;
              end else begin
                miss = 1'b1;
              end
            end
          end
        end

      SEARCH_FAILED:
        if (recal_request) begin
          search_fail_d = 1'b0;
          misses_d      = '0;
          recalibrate   = 1'b1;
        end

      RING_FAILED:
        if (recal_request) begin
          state_d      = RING_START;
          ring_fail_d  = 1'b0;
          tries_d      = '0;
          misses_d     = '0;
          vco_en_d     = 1'b1;
          timer_d      = TIMER_BITS'(RING_START_CYCLES - 1);
          start_gray_d = {rise_sync, fall_sync};
        end

      default: ;
    endcase

    // -------------------------------------------------------------------------
    // Misses in one band, outages and the recalibration bit
    // -------------------------------------------------------------------------
    if (miss) begin
      misses_d    = misses_q != 0 && miss_band_q == band_q ? misses_q + 1'b1 : 2'd1;
      miss_band_d = band_q;
      if (misses_d == 2'(MISS_LIMIT)) begin
        state_d       = SEARCH_FAILED;
        search_fail_d = 1'b1;
        lock_d        = 1'b0;
        cal_en_d      = 1'b1;
        cp_en_d       = 1'b0;
        preset_d      = PRESET_MIDDLE;
      end else begin
        recalibrate = 1'b1;
      end
    end

    // lock rises once the count's synchronisers hold nothing older than
    // the windows that passed
    if (state_q == LOCKED && rising_q != 0) begin
      rising_d = rising_q - 1'b1;
      if (rising_d == 0)
        lock_d = 1'b1;
    end

    // every outage recalibrates, with the hold bit too, because vctrl may
    // have run to a rail
    if (outage) begin
      lock_d      = 1'b0;
      rising_d    = '0;
      recalibrate = 1'b1;
    end else if (recal_request && calibrating_or_closed) begin
      misses_d    = '0;
      recalibrate = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Calibration from the band search, or from a band override counted first
    // -------------------------------------------------------------------------
    if (recalibrate) begin
      lock_d         = 1'b0;
      rising_d       = '0;
      cal_en_d       = 1'b1;
      cp_en_d        = 1'b0;
      measuring_d    = 1'b0;
      kept_d         = '0;
      accepted_d     = 1'b0;
      trim_held_d    = trim_override;
      trim_fixed_d   = trim_value;
      if (band_override) begin
        state_d  = MIDDLE;
        band_d   = band_value;
        preset_d = PRESET_MIDDLE;
        timer_d  = TIMER_BITS'(SEARCH_SETTLE - 1);
      end else begin
        state_d  = SEARCH;
        bit_d    = 2'(SEARCH_STEPS - 1);
        band_d   = BAND_BITS'(1 << (SEARCH_STEPS - 1));
        preset_d = PRESET_MIDDLE;
        timer_d  = TIMER_BITS'(SEARCH_SETTLE - 1);
      end
      // vctrl may start from a rail after a closed loop or an outage
      if (closed || outage)
        timer_d = TIMER_BITS'(RECAL_SETTLE - 1);
    end

    // the stretch test rests while the ring's frequency is being moved
    if (recalibrate || band_d != band_q || preset_d != preset_sel || cal_en_d != cal_en)
      rest_d = 3'(STRETCH_REST);
  end

  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n) begin
      state_q      <= BIAS_START;
      timer_q      <= TIMER_BITS'(BIAS_START_CYCLES - 1);
      measuring_q  <= 1'b0;
      start_q      <= '0;
      bit_q        <= '0;
      kept_q       <= '0;
      accepted_q   <= 1'b0;
      band_q       <= '0;
      kept_count_q <= '0;
      tries_q      <= '0;
      low_q        <= '0;
      high_q       <= '0;
      start_gray_q <= '0;
      trim_ready_q <= 1'b0;
      trim_go_q    <= 1'b0;
      reach_fail_q <= 1'b0;
      running_q    <= '0;
      settle_q     <= '0;
      drift_q      <= '0;
      good_q       <= '0;
      windows_q    <= '0;
      lock_q       <= 1'b0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      cal_en       <= 1'b0;
      cp_en        <= 1'b0;
      preset_sel   <= PRESET_MIDDLE;
      search_fail  <= 1'b0;
      ring_fail    <= 1'b0;
      misses_q     <= '0;
      miss_band_q  <= '0;
      held_q       <= '0;
      rest_q       <= 3'(STRETCH_REST);
      rising_q     <= '0;
      trim_held_q  <= 1'b0;
      trim_fixed_q <= '0;
      far_low_q    <= 1'b0;
      trim_q       <= TRIM_BITS'(TRIM_MAX);
      band         <= '0;
      trim         <= TRIM_BITS'(TRIM_MAX);
      track_en     <= 1'b1;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      measuring_q  <= measuring_d;
      start_q      <= start_d;
      bit_q        <= bit_d;
      kept_q       <= kept_d;
      accepted_q   <= accepted_d;
      band_q       <= band_d;
      kept_count_q <= kept_count_d;
      tries_q      <= tries_d;
      low_q        <= low_d;
      high_q       <= high_d;
      start_gray_q <= start_gray_d;
      trim_ready_q <= trim_ready_d;
      trim_go_q    <= trim_go_d;
      reach_fail_q <= reach_fail_d;
      running_q    <= running_d;
      settle_q     <= settle_d;
      drift_q      <= drift_d;
      good_q       <= good_d;
      windows_q    <= windows_d;
      lock_q       <= lock_d;
      bias_en      <= 1'b1;
      vco_en       <= vco_en_d;
      cal_en       <= cal_en_d;
      cp_en        <= cp_en_d;
      preset_sel   <= preset_d;
      search_fail  <= search_fail_d;
      ring_fail    <= ring_fail_d;
      misses_q     <= misses_d;
      miss_band_q  <= miss_band_d;
      held_q       <= held_d;
      rest_q       <= rest_d;
      rising_q     <= rising_d;
      trim_held_q  <= trim_held_d;
      trim_fixed_q <= trim_fixed_d;
      far_low_q    <= far_low_d;
      trim_q       <= trim_next;
      band         <= band_d;
      trim         <= trim_next;
      track_en     <= track;
    end

  // an override reaches band and trim only through a calibration
  assign trim_update = trim_done && state_q == TRIM;
  assign trim_next   = !trim_update ? trim_q
                     : trim_held_q  ? trim_fixed_q
                     :                trim_result;

  assign lock = lock_q && !ref_lost;

endmodule

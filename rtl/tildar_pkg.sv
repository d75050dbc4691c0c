// =============================================================================
// tildar_pkg.sv: control logic widths, windows and trim rule
// =============================================================================

package tildar_pkg;

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------
  localparam int unsigned BAND_BITS    = 4;
  localparam int unsigned TRIM_BITS    = 6;
  localparam int unsigned TRIM_MIN     = 1;
  localparam int unsigned TRIM_MAX     = 63;

  // fb edges per logic cycle at lock: ref_in / 2 against ring / 4 at 8 x ref_in
  localparam int unsigned FB_PER_CYCLE = 4;

  // ---------------------------------------------------------------------------
  // Windows in logic cycles
  // ---------------------------------------------------------------------------
  localparam int unsigned BIAS_START_CYCLES  = 16;
  localparam int unsigned RING_START_CYCLES  = 16;
  localparam int unsigned SEARCH_STEPS       = BAND_BITS;
  localparam int unsigned SEARCH_SETTLE      = 8;
  localparam int unsigned SEARCH_COUNT       = 32;
  localparam int unsigned NEIGHBOUR_SETTLE   = 8;
  localparam int unsigned NEIGHBOUR_COUNT    = 32;
  localparam int unsigned GAIN_SETTLE        = 8;
  localparam int unsigned GAIN_COUNT         = 160;
  localparam int unsigned CLOSE_SETTLE       = 8;
  localparam int unsigned LOCK_WINDOW        = 32;
  localparam int unsigned LOCK_WINDOWS       = 2;
  localparam int unsigned LOCK_TOLERANCE     = 2;
  localparam int unsigned LOCK_DRIFT         = 8;
  localparam int unsigned ACQUIRE_WINDOWS    = 16;

  // ---------------------------------------------------------------------------
  // Ring start retries
  // ---------------------------------------------------------------------------
  localparam int unsigned RING_START_TRIES   = 3;
  localparam int unsigned RING_RETRY_CYCLES  = 16;

  // ---------------------------------------------------------------------------
  // fb16 domain
  // ---------------------------------------------------------------------------
  // Gray counters of fb16 edges. With the 2-bit stage code the count of fb
  // wraps at 4096, above any window that the range can give.
  localparam int unsigned COUNTER_BITS       = 10;

  // The heartbeat toggles every HEARTBEAT_CYCLES logic cycles, which a
  // ring faster than the reference samples without aliasing. Up to 15 fb16
  // cycles (562 MHz) pass between changes at a 312.5 MHz reference.
  localparam int unsigned HEARTBEAT_CYCLES   = 4;
  localparam int unsigned WATCHDOG_CYCLES    = 24;

  // A logic cycle whose fb count advance exceeds the previous advance by a
  // quarter of it plus STRETCH_SLACK, the previous being STRETCH_FLOOR or
  // more, was stretched by a missing reference. The test rests for
  // STRETCH_REST cycles after a band, preset or cal_en change.
  localparam int unsigned STRETCH_FLOOR      = 2;
  localparam int unsigned STRETCH_SLACK      = 2;
  localparam int unsigned STRETCH_REST       = 4;

  // Lock rises this many cycles after the lock test passes, the latency of
  // the count's synchronisers, so that a stretch still in them is seen first
  localparam int unsigned LOCK_DELAY         = 3;

  // First settle of a recalibration from a closed loop or an outage, with
  // vctrl anywhere up to a rail
  localparam int unsigned RECAL_SETTLE       = 32;

  // ---------------------------------------------------------------------------
  // Closing and repeated misses
  // ---------------------------------------------------------------------------
  // The loop closes from the preset on the far side of the target, half a
  // preset span or more from it, which is D/10 counts a lock window, so a
  // dead pump or PFD leaves a count error above LOCK_TOLERANCE in every
  // window. Below MIN_DIFFERENCE that error would come within the lock
  // test's reach.
  localparam int unsigned MIN_DIFFERENCE     = 28;

  // Acquisition time-outs or drift losses in one band before search_fail,
  // and lock windows that clear the count
  localparam int unsigned MISS_LIMIT         = 3;
  localparam int unsigned HOLD_WINDOWS       = 32;

  // ---------------------------------------------------------------------------
  // Reach of a band, in eighths of the preset step
  // ---------------------------------------------------------------------------
  // The tuning window ends lie 1.15 and 0.89 preset steps above and below the
  // middle preset at the typical corner, but 0.79 and 0.62 at ss and 1.52 and
  // 1.16 at ff, because the step follows the bias current and the window the
  // supply. A target near the end of a band's reach can be misjudged there.
  localparam int unsigned REACH_HIGH_EIGHTHS = 9;
  localparam int unsigned REACH_LOW_EIGHTHS  = 7;

  // ---------------------------------------------------------------------------
  // Trim constant
  // ---------------------------------------------------------------------------
  // The loop crosses over at fc = Icp*R*Kvco / (2*pi*N) with N = 4. For
  // fc = fref2/25 = fout/100 this needs Icp*R*(Kvco/fout) = 2*pi/25.
  //
  // The gain windows count fb at the low and high presets, so their
  // difference is D = 4*GAIN_COUNT*(Kvco/fout)*dV, where dV is the preset
  // step. The bias makes dV as its step current Is in the 24 kOhm string of
  // tildar_bias (R5 + R6). The pump's output unit is 3/32 of the bias
  // current at port icp (a 1/16 DAC leg mirrored 3:2 to the output), and that
  // current is 5/2 of Is (5 against 2 fins on pbias), so Icp = code*0.234*Is.
  // The tracking pairs are balanced when vctrl sits at the middle preset,
  // where the loop closes, so their factor there is 1.
  //
  // Putting these into the crossover condition with R = 5 kOhm gives
  //   code = (2*pi/25)*4*GAIN_COUNT*(24k/5k) / (0.234375*1) / D = 3294.2 / D
  // in which Is and the resistor scale cancel. The logic rounds the quotient
  // and clips it to TRIM_MIN..TRIM_MAX. The constant must be worked again
  // whenever a mirror ratio, the preset string, R or GAIN_COUNT changes.
  localparam int unsigned TRIM_CONSTANT = 3294;

  // ---------------------------------------------------------------------------
  // Trim rule
  // ---------------------------------------------------------------------------
  function automatic logic [TRIM_BITS-1:0] trim_code(input int unsigned difference);
    int unsigned quotient;
    if (difference == 0)
      return TRIM_MAX[TRIM_BITS-1:0];
    quotient = (TRIM_CONSTANT + difference / 2) / difference;
    if (quotient < TRIM_MIN)
      quotient = TRIM_MIN;
    if (quotient > TRIM_MAX)
      quotient = TRIM_MAX;
    return quotient[TRIM_BITS-1:0];
  endfunction

endpackage

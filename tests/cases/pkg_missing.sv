// =============================================================================
// pkg_missing.sv: package without the trim constant
// =============================================================================

package tildar_pkg;

  localparam int unsigned BAND_BITS        = 4;
  localparam int unsigned TRIM_BITS        = 6;
  localparam int unsigned TRIM_MIN         = 1;
  localparam int unsigned TRIM_MAX         = 63;
  localparam int unsigned FB_PER_CYCLE     = 4;
  localparam int unsigned SEARCH_STEPS     = BAND_BITS;
  localparam int unsigned SEARCH_SETTLE    = 8;
  localparam int unsigned SEARCH_COUNT     = 32;
  localparam int unsigned NEIGHBOUR_SETTLE = 8;
  localparam int unsigned NEIGHBOUR_COUNT  = 32;
  localparam int unsigned GAIN_SETTLE      = 8;
  localparam int unsigned GAIN_COUNT       = 128;

endpackage

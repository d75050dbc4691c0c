// =============================================================================
// tildar_ctrl_regs.sv: register port and its clock crossings
// =============================================================================

module tildar_ctrl_regs
  import tildar_pkg::*;
(
  // register port
  input  logic                 pclk,
  input  logic                 rst_n,
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [3:0]           paddr,
  input  logic [15:0]          pwdata,
  output logic [15:0]          prdata,

  // logic domain
  input  logic                 clk,
  input  logic                 rst_logic_n,
  output logic                 track,
  output logic                 hold,
  output logic                 band_override,
  output logic [BAND_BITS-1:0] band_value,
  output logic                 trim_override,
  output logic [TRIM_BITS-1:0] trim_value,
  output logic [15:0]          trim_constant,
  output logic                 recalibrate,

  // status
  input  logic                 lock,
  input  logic                 search_fail,
  input  logic                 ring_fail,
  input  logic                 ref_lost,
  input  logic [3:0]           state,
  input  logic [BAND_BITS-1:0] band,
  input  logic [TRIM_BITS-1:0] trim,
  input  logic [15:0]          gain_difference,
  input  logic [15:0]          lock_difference
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------
  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_OVERRIDE = 4'h1;
  localparam logic [3:0] ADDR_CONSTANT = 4'h2;
  localparam logic [3:0] ADDR_STATUS   = 4'h3;
  localparam logic [3:0] ADDR_RESULT   = 4'h4;
  localparam logic [3:0] ADDR_GAIN     = 4'h5;
  localparam logic [3:0] ADDR_DRIFT    = 4'h6;

  localparam logic [1:0]  CONTROL_RESET  = 2'b01;
  localparam logic [15:0] CONSTANT_RESET = 16'(TRIM_CONSTANT);

  localparam int unsigned SNAPSHOT_BITS = 4 + BAND_BITS + TRIM_BITS + 32;

  // =============================================================================
  // pclk domain
  // =============================================================================
  logic                     rst_p_n;
  logic                     write;
  logic [1:0]               control;
  logic [15:0]              override_word;
  logic [15:0]              constant_word;
  logic                     dirty;
  logic [11:0]              override_sent;
  logic                     recal_word;
  logic                     recal_sent;
  logic                     recal_taken;
  logic [15:0]              constant_sent;
  logic                     request;
  logic                     acknowledge_p;
  logic                     busy;
  logic [3:0]               flags_p;
  logic                     status_request_p;
  logic                     status_acknowledge;
  logic [SNAPSHOT_BITS-1:0] snapshot_p;
  logic [3:0]               state_p;
  logic [BAND_BITS+TRIM_BITS-1:0] result_p;
  logic [15:0]              gain_p;
  logic [15:0]              drift_p;
  logic                     request_l;
  logic                     acknowledge;
  logic                     status_request;
  logic                     status_acknowledge_l;
  logic [SNAPSHOT_BITS-1:0] snapshot;

  tildar_ctrl_sync u_reset_p (.clk(pclk), .rst_n, .d(1'b1), .q(rst_p_n));

  assign write = psel && penable && pwrite;
  assign busy  = dirty || request != acknowledge_p;

  // Every pclk flop is reset by rst_n itself and moves only once the
  // synchronised release has come, so a register port whose clock is stopped
  // still holds its reset values.

  // writes; a changed override or constant is sent as one word when the
  // previous transfer has been acknowledged
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      control       <= CONTROL_RESET;
      override_word <= '0;
      constant_word <= CONSTANT_RESET;
      dirty         <= 1'b0;
      override_sent <= '0;
      constant_sent <= CONSTANT_RESET;
      recal_word    <= 1'b0;
      recal_sent    <= 1'b0;
      request       <= 1'b0;
    end else if (rst_p_n) begin
      if (dirty && request == acknowledge_p) begin
        override_sent <= {override_word[15:14], override_word[9:0]};
        constant_sent <= constant_word;
        recal_sent    <= recal_word;
        request       <= !request;
        dirty         <= 1'b0;
      end

      // RECAL is a command: each write of 1 toggles the word sent to the
      // logic, which recalibrates once for each change it takes in
      if (write)
        case (paddr)
          ADDR_CONTROL: begin
            control <= pwdata[1:0];
            if (pwdata[2]) begin
              recal_word <= !recal_word;
              dirty      <= 1'b1;
            end
          end
          ADDR_OVERRIDE: begin
            override_word <= {pwdata[15:14], 4'b0, pwdata[9:0]};
            dirty         <= 1'b1;
          end
          ADDR_CONSTANT: begin
            constant_word <= pwdata;
            dirty         <= 1'b1;
          end
          default: ;
        endcase
    end

  tildar_ctrl_sync u_acknowledge (.clk(pclk), .rst_n, .d(acknowledge),
                                  .q(acknowledge_p));

  // status: flags through synchronisers, fields as a handshaken snapshot
  tildar_ctrl_sync #(.WIDTH(4)) u_flags (
    .clk(pclk), .rst_n,
    .d({ref_lost, ring_fail, search_fail, lock}), .q(flags_p));

  tildar_ctrl_sync u_status_request (.clk(pclk), .rst_n, .d(status_request),
                                     .q(status_request_p));

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      status_acknowledge <= 1'b0;
      snapshot_p         <= '0;
    end else if (rst_p_n && status_request_p != status_acknowledge) begin
      status_acknowledge <= status_request_p;
      snapshot_p         <= snapshot;
    end

  // reads
  assign {state_p, result_p, gain_p, drift_p} = snapshot_p;

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        ADDR_CONTROL:  prdata = {14'b0, control};
        ADDR_OVERRIDE: prdata = override_word;
        ADDR_CONSTANT: prdata = constant_word;
        ADDR_STATUS:   prdata = {4'b0, state_p, 3'b0, busy, flags_p};
        ADDR_RESULT:   prdata = {6'b0, result_p};
        ADDR_GAIN:     prdata = gain_p;
        ADDR_DRIFT:    prdata = drift_p;
        default:       prdata = '0;
      endcase
  end

  // =============================================================================
  // Logic domain
  // =============================================================================
  tildar_ctrl_sync #(.WIDTH(2), .RESET(CONTROL_RESET)) u_control (
    .clk, .rst_n(rst_logic_n), .d(control), .q({hold, track}));

  tildar_ctrl_sync u_request (.clk, .rst_n(rst_logic_n), .d(request), .q(request_l));

  // the sent words are held still until the acknowledge returns
  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n) begin
      acknowledge   <= 1'b0;
      band_override <= 1'b0;
      band_value    <= '0;
      trim_override <= 1'b0;
      trim_value    <= '0;
      trim_constant <= CONSTANT_RESET;
      recal_taken   <= 1'b0;
      recalibrate   <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (request_l != acknowledge) begin
        acknowledge   <= request_l;
        band_override <= override_sent[10];
        band_value    <= override_sent[BAND_BITS-1:0];
        trim_override <= override_sent[11];
        trim_value    <= override_sent[4 +: TRIM_BITS];
        trim_constant <= constant_sent;
        recal_taken   <= recal_sent;
        recalibrate   <= recal_sent != recal_taken;
      end
    end

  tildar_ctrl_sync u_status_acknowledge (.clk, .rst_n(rst_logic_n), .d(status_acknowledge),
                                         .q(status_acknowledge_l));

  always_ff @(posedge clk or negedge rst_logic_n)
    if (!rst_logic_n) begin
      status_request <= 1'b0;
      snapshot       <= '0;
    end else if (status_request == status_acknowledge_l) begin
      status_request <= !status_request;
      snapshot       <= {state, trim, band, gain_difference, lock_difference};
    end

endmodule

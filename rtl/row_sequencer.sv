// ============================================================================
// row_sequencer.sv   pixel row phase counter and switch controls
// ============================================================================

module row_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  output logic sel,
  output logic rst,
  output logic az,
  output logic fb,
  output logic tx,
  output logic pga_rst,
  output logic hr,
  output logic hs,
  output logic lr,
  output logic ls
);

  // --------------------------------------------------------------------------
  // Phase edges, in clocks of 100 ns from the start of the row
  // --------------------------------------------------------------------------

  // A switch that closes after another opens waits one clock, so every
  // closing edge below sits one count after the opening edge it follows.
  // az opens one clock after hs is taken, because its injection on inn moves
  // the open-loop column by A times as much, and the two level shifters'
  // edges are not ordered within a clock.

  localparam int unsigned ROW_LENGTH        = 400;
  localparam int unsigned COUNT_WIDTH       = $clog2(ROW_LENGTH);

  typedef logic [COUNT_WIDTH-1:0] count_t;

  localparam count_t      ROW_LAST          = count_t'(ROW_LENGTH - 1);

  localparam count_t      SEL_ON            = 0;
  localparam count_t      SEL_OFF           = 361;

  localparam count_t      FB_ON             = 0;
  localparam count_t      FB_OFF            = 50;
  localparam count_t      FB_UNITY_ON       = 212;

  localparam count_t      RST_OFF           = 40;
  localparam count_t      RST_PULSE_ON      = 271;
  localparam count_t      RST_PULSE_OFF     = 290;
  localparam count_t      RST_IDLE_ON       = 362;

  localparam count_t      AZ_OFF            = 211;

  localparam count_t      TX_ON             = 121;
  localparam count_t      TX_OFF            = 140;

  localparam count_t      PGA_RST_OFF       = 110;
  localparam count_t      PGA_RST_UNITY_ON  = 212;
  localparam count_t      PGA_RST_UNITY_OFF = 260;
  localparam count_t      PGA_RST_IDLE_ON   = 362;

  localparam count_t      HR_ON             = 112;
  localparam count_t      HR_OFF            = 120;
  localparam count_t      HS_ON             = 190;
  localparam count_t      HS_OFF            = 210;
  localparam count_t      LR_ON             = 262;
  localparam count_t      LR_OFF            = 270;
  localparam count_t      LS_ON             = 340;
  localparam count_t      LS_OFF            = 360;

  // --------------------------------------------------------------------------
  // Row counter
  // --------------------------------------------------------------------------

  logic   running;
  logic   running_next;
  count_t count;
  count_t count_next;

  always_comb begin
    running_next = running;
    count_next   = count;

    if (!running) begin
      if (start) begin
        running_next = 1'b1;
        count_next   = '0;
      end
    end else if (count == ROW_LAST) begin
      running_next = start;
      count_next   = '0;
    end else begin
      count_next   = count + 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Phase decode
  // --------------------------------------------------------------------------

  function automatic logic in_window(input count_t value, input count_t on,
                                     input count_t off);
    return (value >= on) && (value < off);
  endfunction

  logic sel_next;
  logic rst_next;
  logic az_next;
  logic fb_next;
  logic tx_next;
  logic pga_rst_next;
  logic hr_next;
  logic hs_next;
  logic lr_next;
  logic ls_next;

  always_comb begin
    if (running_next) begin
      sel_next     = in_window(count_next, SEL_ON, SEL_OFF);
      rst_next     = (count_next < RST_OFF)
                   || in_window(count_next, RST_PULSE_ON, RST_PULSE_OFF)
                   || (count_next >= RST_IDLE_ON);
      az_next      = (count_next < AZ_OFF);
      fb_next      = in_window(count_next, FB_ON, FB_OFF)
                   || (count_next >= FB_UNITY_ON);
      tx_next      = in_window(count_next, TX_ON, TX_OFF);
      pga_rst_next = (count_next < PGA_RST_OFF)
                   || in_window(count_next, PGA_RST_UNITY_ON, PGA_RST_UNITY_OFF)
                   || (count_next >= PGA_RST_IDLE_ON);
      hr_next      = in_window(count_next, HR_ON, HR_OFF);
      hs_next      = in_window(count_next, HS_ON, HS_OFF);
      lr_next      = in_window(count_next, LR_ON, LR_OFF);
      ls_next      = in_window(count_next, LS_ON, LS_OFF);
    end else begin
      // An unselected pixel keeps fb closed and az open. With inn on the
      // column its M2 never turns on from a low column, and caz stays off
      // the line.
      sel_next     = 1'b0;
      rst_next     = 1'b1;
      az_next      = 1'b0;
      fb_next      = 1'b1;
      tx_next      = 1'b0;
      pga_rst_next = 1'b1;
      hr_next      = 1'b0;
      hs_next      = 1'b0;
      lr_next      = 1'b0;
      ls_next      = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  // Every control leaves a flip-flop, so the switch gates never glitch on
  // decode hazards. Reset holds tx on with fd in reset, so the transfer
  // gate drains its source island, which a fresh photodiode leaves at the
  // pinning level, before the first row reads it. Reset must last one row.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      count   <= '0;
      sel     <= 1'b0;
      rst     <= 1'b1;
      az      <= 1'b0;
      fb      <= 1'b1;
      tx      <= 1'b1;
      pga_rst <= 1'b1;
      hr      <= 1'b0;
      hs      <= 1'b0;
      lr      <= 1'b0;
      ls      <= 1'b0;
    end else begin
      running <= running_next;
      count   <= count_next;
      sel     <= sel_next;
      rst     <= rst_next;
      az      <= az_next;
      fb      <= fb_next;
      tx      <= tx_next;
      pga_rst <= pga_rst_next;
      hr      <= hr_next;
      hs      <= hs_next;
      lr      <= lr_next;
      ls      <= ls_next;
    end
  end

endmodule

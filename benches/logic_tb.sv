// ============================================================================
// logic_tb.sv   self-checking row sequencer testbench
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

  // --------------------------------------------------------------------------
  // Channel model, typical corner
  // --------------------------------------------------------------------------

  // Figures of the model bench at the typical corner on the extracted core
  // (signoff sim signoff/channel.toml model --corner typical), rounded.
  localparam real CFD_HIGH_FF    = 2.336;
  localparam real CFD_UNITY_FF   = 2.057;
  localparam real FD_RESET_V     = 2.428;
  localparam real TRANSFER_SHARE = 0.579;
  localparam real DARK_STEP_MV   = 1.34;
  localparam real KICK_MV        = 98.4;
  localparam real GAIN_OPEN      = 25.14;
  localparam real COL_OPEN_V     = 2.466;
  localparam real UNITY_OFFSET_V = -0.0024;
  localparam real COL_LOW_V      = 1.268;
  localparam real COL_HIGH_V     = 3.229;
  localparam real TAU_HIGH_US    = 0.858;
  localparam real TAU_UNITY_US   = 0.0328;
  localparam real PGA_OFFSET_V   = 0.0168;
  localparam real PGA_HIGH_V     = 3.1;

  // --------------------------------------------------------------------------
  // Column PGA
  // --------------------------------------------------------------------------

  localparam real C1_FF          = 400.0;
  localparam real C2_FF          = 200.0;
  localparam real PGA_GAIN       = C1_FF / C2_FF;

  // --------------------------------------------------------------------------
  // Output limits
  // --------------------------------------------------------------------------

  localparam real ELECTRON_C     = 1.602177e-19;
  localparam real VOLT_HIGH      = ELECTRON_C / (CFD_HIGH_FF * 1e-15);
  localparam real DARK_E         = DARK_STEP_MV * 1e-3 / VOLT_HIGH;
  localparam real DARK_HIGH_V    = PGA_GAIN * GAIN_OPEN * DARK_STEP_MV * 1e-3;
  localparam real DARK_UNITY_V   = PGA_GAIN * DARK_STEP_MV * 1e-3 * CFD_HIGH_FF / CFD_UNITY_FF;

  // A full column swing left after the 7 us that the high signal settles is
  // the floor of both dark bounds. It covers the loop-opening and transfer
  // kick residues, and keeps the bounds open when the dark step is zero.
  localparam real SETTLED_V      = (COL_HIGH_V - COL_LOW_V) * $exp(-7.0 / TAU_HIGH_US);

  localparam real DARK_HIGH_MAX  = 2.0 * DARK_HIGH_V + PGA_GAIN * SETTLED_V;
  localparam real DARK_UNITY_MAX = 2.0 * DARK_UNITY_V + PGA_GAIN * SETTLED_V;
  localparam real HIGH_TOLERANCE = 0.05;

  // --------------------------------------------------------------------------
  // Row table
  // --------------------------------------------------------------------------

  localparam real CLOCK_US       = 0.1;
  localparam real ROW_US         = 40.0;
  localparam int  ROW_CLOCKS     = $rtoi(ROW_US / CLOCK_US + 0.5);

  localparam int  SWITCHES       = 6;
  localparam int  HOLDS          = 4;
  localparam int  CONTROLS       = SWITCHES + HOLDS;
  localparam int  PGA_RST_INDEX  = 5;

  //                                           sel rst az fb tx pga_rst
  localparam logic [0:SWITCHES-1] IDLE_SWITCHES = 6'b0___1__0__1__0___1;

  function automatic logic [0:SWITCHES-1] table_switches(input real time_us);
    //                                          sel rst az fb tx pga_rst
    if      (time_us <  4.0) return             6'b1___1__1__1__0___1;
    else if (time_us <  5.0) return             6'b1___0__1__1__0___1;
    else if (time_us < 11.0) return             6'b1___0__1__0__0___1;
    else if (time_us < 12.0) return             6'b1___0__1__0__0___0;
    else if (time_us < 14.0) return             6'b1___0__1__0__1___0;
    else if (time_us < 21.0) return             6'b1___0__1__0__0___0;
    else if (time_us < 26.0) return             6'b1___0__0__1__0___1;
    else if (time_us < 27.0) return             6'b1___0__0__1__0___0;
    else if (time_us < 29.0) return             6'b1___1__0__1__0___0;
    else if (time_us < 36.0) return             6'b1___0__0__1__0___0;
    else                     return             IDLE_SWITCHES;
  endfunction

  // hold phase start and sample instant
  task automatic hold_phase(input int hold, output real start_us, output real sample_us);
    case (hold)
      0:       begin start_us =  5.0; sample_us = 12.0; end
      1:       begin start_us = 14.0; sample_us = 21.0; end
      2:       begin start_us = 21.0; sample_us = 27.0; end
      default: begin start_us = 27.0; sample_us = 36.0; end
    endcase
  endtask

  string CONTROL_NAMES [0:CONTROLS-1] = '{"sel", "rst", "az", "fb", "tx", "pga_rst",
                                          "hr", "hs", "lr", "ls"};

  // --------------------------------------------------------------------------
  // Rows
  // --------------------------------------------------------------------------

  localparam int  ROWS           = 5;
  localparam int  TAIL_CLOCKS    = 12;
  localparam real TIMEOUT_NS     = (ROWS + 2) * ROW_US * 1000.0 + 20000.0;

  //                                  row    0      1      2      3      4
  real ROW_PACKET_E [0:ROWS-1] =       '{  0.0, 200.0, 200.0,   0.0, 200.0};
  int  ROW_GAP      [0:ROWS-1] =       '{    6,     0,    37,     0,     0};

  // --------------------------------------------------------------------------
  // Sequencer and channel model
  // --------------------------------------------------------------------------

  logic clk;
  logic rst_n;
  logic start;
  logic sel, rst, az, fb, tx, pga_rst, hr, hs, lr, ls;
  real  packet_e;
  real  fd_v, col_v, pga_v, hr_v, hs_v, lr_v, ls_v;

  row_sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .sel     (sel),
    .rst     (rst),
    .az      (az),
    .fb      (fb),
    .tx      (tx),
    .pga_rst (pga_rst),
    .hr      (hr),
    .hs      (hs),
    .lr      (lr),
    .ls      (ls)
  );

  channel_model #(
    .CFD_HIGH_FF    (CFD_HIGH_FF),
    .CFD_UNITY_FF   (CFD_UNITY_FF),
    .FD_RESET_V     (FD_RESET_V),
    .TRANSFER_SHARE (TRANSFER_SHARE),
    .DARK_E         (DARK_E),
    .KICK_MV        (KICK_MV),
    .GAIN_OPEN      (GAIN_OPEN),
    .COL_OPEN_V     (COL_OPEN_V),
    .UNITY_OFFSET_V (UNITY_OFFSET_V),
    .COL_LOW_V      (COL_LOW_V),
    .COL_HIGH_V     (COL_HIGH_V),
    .TAU_HIGH_US    (TAU_HIGH_US),
    .TAU_UNITY_US   (TAU_UNITY_US),
    .PGA_GAIN       (PGA_GAIN),
    .PGA_OFFSET_V   (PGA_OFFSET_V),
    .PGA_HIGH_V     (PGA_HIGH_V),
    .NOISE          (1'b0)
  ) channel (
    .sel      (sel),
    .rst      (rst),
    .az       (az),
    .fb       (fb),
    .tx       (tx),
    .pga_rst  (pga_rst),
    .hr       (hr),
    .hs       (hs),
    .lr       (lr),
    .ls       (ls),
    .packet_e (packet_e),
    .fd_v     (fd_v),
    .col_v    (col_v),
    .pga_v    (pga_v),
    .hr_v     (hr_v),
    .hs_v     (hs_v),
    .lr_v     (lr_v),
    .ls_v     (ls_v)
  );

  wire [0:CONTROLS-1] controls = {sel, rst, az, fb, tx, pga_rst, hr, hs, lr, ls};

  // --------------------------------------------------------------------------
  // Expected states at each row clock
  // --------------------------------------------------------------------------

  logic [0:SWITCHES-1] expected_switches [0:ROW_CLOCKS-1];
  logic [0:SWITCHES-1] free_switches     [0:ROW_CLOCKS-1];
  logic [0:SWITCHES-1] opens             [0:ROW_CLOCKS-1];
  logic [0:SWITCHES-1] closes            [0:ROW_CLOCKS-1];
  logic [0:HOLDS-1]    samples           [0:ROW_CLOCKS-1];
  int                  hold_start        [0:HOLDS-1];
  int                  hold_sample       [0:HOLDS-1];

  function automatic int clocks(input real time_us);
    return $rtoi(time_us / CLOCK_US + 0.5);
  endfunction

  // Each clock is read at its middle, so a table boundary never meets the
  // rounding of count times 0.1 us.
  function automatic logic [0:SWITCHES-1] table_at(input int clock);
    return (clock < 0) ? IDLE_SWITCHES : table_switches((clock + 0.5) * CLOCK_US);
  endfunction

  task automatic build_expectations();
    logic [0:SWITCHES-1] earlier;
    logic [0:SWITCHES-1] after;
    real                 start_us;
    real                 sample_us;

    for (int k = 0; k < ROW_CLOCKS; k++) begin
      expected_switches[k] = table_at(k);
      free_switches[k]     = '0;
      samples[k]           = '0;
      earlier              = table_at(k - 1);
      after                = table_at(k);
      opens[k]             = earlier & ~after;
      closes[k]            = ~earlier & after;
    end

    for (int h = 0; h < HOLDS; h++) begin
      hold_phase(h, start_us, sample_us);
      hold_start[h]               = clocks(start_us);
      hold_sample[h]              = clocks(sample_us);
      samples[hold_sample[h]][h]  = 1'b1;
    end

    // non-overlap allowance
    // An opening that shares its instant with a sample may wait one clock
    // so that the sample is taken first. A closing that shares its instant
    // with an opening or a sample stays open for that clock, and its next
    // clock is free only when the opening itself may have waited.
    for (int n = 0; n < ROW_CLOCKS; n++) begin
      for (int s = 0; s < SWITCHES; s++) begin
        if (opens[n][s] && samples[n] != '0)
          free_switches[n][s] = 1'b1;
        if (closes[n][s] && (opens[n] != '0 || samples[n] != '0)) begin
          expected_switches[n][s] = 1'b0;
          if (opens[n] != '0 && samples[n] != '0 && n + 1 < ROW_CLOCKS)
            free_switches[n + 1][s] = 1'b1;
        end
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Error log
  // --------------------------------------------------------------------------

  int errors = 0;

  function automatic string at_clock(input int row, input int clock);
    return $sformatf("row %0d, %4.1f us", row, clock * CLOCK_US);
  endfunction

  task automatic error(input string text);
    $display("error: %s", text);
    errors++;
  endtask

  // --------------------------------------------------------------------------
  // Row trace and checks
  // --------------------------------------------------------------------------

  logic [0:CONTROLS-1] trace [0:ROW_CLOCKS-1];
  logic [0:CONTROLS-1] before_row;
  logic [0:CONTROLS-1] previous;

  function automatic logic [0:CONTROLS-1] traced(input int clock);
    return (clock < 0) ? before_row : trace[clock];
  endfunction

  // first edge to the value near a table instant, or -1
  function automatic int edge_near(input int index, input logic value, input int instant);
    logic [0:CONTROLS-1] earlier;

    for (int k = ((instant > 3) ? instant - 3 : 0);
         k <= instant + 3 && k < ROW_CLOCKS; k++) begin
      earlier = traced(k - 1);
      if (trace[k][index] === value && earlier[index] !== value)
        return k;
    end
    return -1;
  endfunction

  task automatic check_clock(input int row, input int clock);
    logic [0:CONTROLS-1] now;
    logic [0:CONTROLS-1] earlier;

    now     = trace[clock];
    earlier = traced(clock - 1);

    for (int s = 0; s < SWITCHES; s++)
      if (!free_switches[clock][s] && now[s] !== expected_switches[clock][s])
        error($sformatf("%s: %s is %b, the table gives %b", at_clock(row, clock),
                        CONTROL_NAMES[s], now[s], expected_switches[clock][s]));

    for (int h = 0; h < HOLDS; h++) begin
      if (now[SWITCHES + h] === 1'b0)
        continue;
      if (now[SWITCHES + h] !== 1'b1)
        error($sformatf("%s: %s is %b", at_clock(row, clock),
                        CONTROL_NAMES[SWITCHES + h], now[SWITCHES + h]));
      else if (clock < hold_start[h] || clock >= hold_sample[h])
        error($sformatf("%s: %s tracks outside its phase, %4.1f to %4.1f us",
                        at_clock(row, clock), CONTROL_NAMES[SWITCHES + h],
                        hold_start[h] * CLOCK_US, hold_sample[h] * CLOCK_US));
      else if (now[PGA_RST_INDEX] !== 1'b0 || earlier[PGA_RST_INDEX] !== 1'b0)
        error($sformatf("%s: %s tracks before pga_rst has fallen",
                        at_clock(row, clock), CONTROL_NAMES[SWITCHES + h]));
    end
  endtask

  task automatic check_samples(input int row);
    int                  falls;
    int                  fall;
    logic [0:CONTROLS-1] earlier;

    for (int h = 0; h < HOLDS; h++) begin
      falls = 0;
      fall  = -1;
      for (int k = 0; k < ROW_CLOCKS; k++) begin
        earlier = traced(k - 1);
        if (trace[k][SWITCHES + h] === 1'b0 && earlier[SWITCHES + h] === 1'b1) begin
          falls++;
          if (fall < 0 || k == hold_sample[h])
            fall = k;
        end
      end
      if (falls == 0)
        error($sformatf("row %0d: %s is never held", row, CONTROL_NAMES[SWITCHES + h]));
      else if (falls > 1)
        error($sformatf("row %0d: %s is held %0d times", row, CONTROL_NAMES[SWITCHES + h],
                        falls));
      else if (fall != hold_sample[h])
        error($sformatf("row %0d: %s falls at %4.1f us, the table holds it at %4.1f us",
                        row, CONTROL_NAMES[SWITCHES + h], fall * CLOCK_US,
                        hold_sample[h] * CLOCK_US));
    end
  endtask

  task automatic check_non_overlap(input int row);
    int    edge_clock;
    int    latest;
    string latest_event;

    for (int n = 0; n < ROW_CLOCKS; n++) begin
      if (closes[n] == '0 || (opens[n] == '0 && samples[n] == '0))
        continue;

      // openings and samples at this instant
      latest       = -1;
      latest_event = "";
      for (int c = 0; c < CONTROLS; c++) begin
        if (c < SWITCHES ? !opens[n][c] : !samples[n][c - SWITCHES])
          continue;
        edge_clock = edge_near(c, 1'b0, n);
        if (edge_clock < 0)
          error($sformatf("%s: %s does not open near the table instant",
                          at_clock(row, n), CONTROL_NAMES[c]));
        else if (edge_clock > latest) begin
          latest       = edge_clock;
          latest_event = {CONTROL_NAMES[c], (c < SWITCHES) ? " opens" : " falls"};
        end
      end
      if (latest < 0)
        continue;

      // closings one clock later
      for (int s = 0; s < SWITCHES; s++) begin
        if (!closes[n][s])
          continue;
        edge_clock = edge_near(s, 1'b1, n);
        if (edge_clock < 0)
          error($sformatf("%s: %s does not close near the table instant",
                          at_clock(row, n), CONTROL_NAMES[s]));
        else if (edge_clock != latest + 1)
          error($sformatf({"row %0d: %s closes at %4.1f us and %s at %4.1f us, ",
                           "one clock of non-overlap puts %s at %4.1f us"},
                          row, CONTROL_NAMES[s], edge_clock * CLOCK_US, latest_event,
                          latest * CLOCK_US, CONTROL_NAMES[s], (latest + 1) * CLOCK_US));
      end
    end
  endtask

  task automatic check_outputs(input int row, input real packet);
    real high;
    real unity;
    real expected_high;

    high  = hs_v - hr_v;
    unity = lr_v - ls_v;

    if (packet == 0.0) begin
      if (high > DARK_HIGH_MAX || high < -DARK_HIGH_MAX)
        error($sformatf("row %0d: dark high output %0.2f mV, bound %0.2f mV",
                        row, high * 1e3, DARK_HIGH_MAX * 1e3));
      if (unity > DARK_UNITY_MAX || unity < -DARK_UNITY_MAX)
        error($sformatf("row %0d: dark unity output %0.2f mV, bound %0.2f mV",
                        row, unity * 1e3, DARK_UNITY_MAX * 1e3));
    end else begin
      expected_high = PGA_GAIN * GAIN_OPEN * TRANSFER_SHARE * packet * VOLT_HIGH
                    + DARK_HIGH_V;
      if (high > (1.0 + HIGH_TOLERANCE) * expected_high
          || high < (1.0 - HIGH_TOLERANCE) * expected_high)
        error($sformatf("row %0d: high output %0.2f mV for %0.0f e-, the model gives %0.2f mV",
                        row, high * 1e3, packet, expected_high * 1e3));
      if (!(unity > 0.0))
        error($sformatf("row %0d: unity output %0.3f mV for %0.0f e- is not positive",
                        row, unity * 1e3, packet));
    end
  endtask

  // --------------------------------------------------------------------------
  // Clock and row framing
  // --------------------------------------------------------------------------

  // Clock edges sit 5 ns off the model's 10 ns steps, so no control changes
  // on a model step.
  initial begin
    clk = 1'b0;
    #5;
    forever #50 clk = ~clk;
  end

  int row_clock = -1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      row_clock <= -1;
    else if (row_clock < 0 || row_clock == ROW_CLOCKS - 1)
      row_clock <= (start === 1'b1) ? 0 : -1;
    else
      row_clock <= row_clock + 1;
  end

  // --------------------------------------------------------------------------
  // Stimulus and checks
  // --------------------------------------------------------------------------

  bit  checking     = 1'b0;
  int  rows_started = 0;
  int  rows_checked = 0;
  int  idle_clocks  = 0;
  int  row          = 0;

  task automatic finish_bench();
    if (rows_checked != ROWS)
      error($sformatf("%0d of %0d rows checked", rows_checked, ROWS));
    $display("bench_errors = %0d", errors);
    $finish(0);
  endtask

  initial begin
    build_expectations();
    rst_n    = 1'b0;
    start    = 1'b0;
    packet_e = 0.0;
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b1;
    @(negedge clk);
    checking = 1'b1;
  end

  initial begin
    #(TIMEOUT_NS);
    error($sformatf("timeout at %0.1f us", $realtime / 1000.0));
    finish_bench();
  end

  always @(negedge clk) begin
    if (checking) begin

      // idle between rows
      if (row_clock < 0) begin
        idle_clocks++;
        if (controls[0:SWITCHES-1] !== IDLE_SWITCHES || controls[SWITCHES:CONTROLS-1] !== '0)
          error($sformatf("idle before row %0d, %0.1f us: controls %b, idle is %b0000",
                          rows_started, $realtime / 1000.0, controls, IDLE_SWITCHES));
      end

      // row clock
      else begin
        if (row_clock == 0) begin
          row         = rows_started;
          before_row  = previous;
          idle_clocks = 0;
          rows_started++;
          packet_e    = ROW_PACKET_E[row];
        end
        trace[row_clock] = controls;
        check_clock(row, row_clock);
        if (row_clock == ROW_CLOCKS - 1) begin
          check_samples(row);
          check_non_overlap(row);
          check_outputs(row, ROW_PACKET_E[row]);
          rows_checked++;
        end
      end

      previous = controls;

      // start for the next edge
      if (row_clock < 0)
        start = (rows_started < ROWS) && (idle_clocks >= ROW_GAP[rows_started]);
      else
        start = (rows_started < ROWS) && (ROW_GAP[rows_started] == 0);

      if (rows_checked == ROWS && row_clock < 0 && idle_clocks >= TAIL_CLOCKS)
        finish_bench();
    end
  end

endmodule

// ============================================================================
// reset_tb.sv   sequencer outputs known through reset and rows
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam real CLOCK_NS       = 100.0;
  localparam int  ROW_CLOCKS     = 400;
  localparam int  RESET_CLOCKS   = 8;
  localparam int  START_X_CLOCKS = 4;
  localparam int  IDLE_CLOCKS    = 20;
  localparam int  ROWS           = 2;
  localparam int  CUT_CLOCK      = 150;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  logic clk;
  logic rst_n;
  logic start;
  logic sel, rst, az, fb, tx, pga_rst, hr, hs, lr, ls;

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

  wire   [0:9] outputs = {sel, rst, az, fb, tx, pga_rst, hr, hs, lr, ls};
  string       OUTPUT_NAMES [0:9] = '{"sel", "rst", "az", "fb", "tx", "pga_rst",
                                      "hr", "hs", "lr", "ls"};

  // --------------------------------------------------------------------------
  // Checks on both clock edges
  // --------------------------------------------------------------------------

  int unknowns   = 0;
  int sel_falls  = 0;
  bit reset_seen = 1'b0;
  bit counting   = 1'b0;

  logic sel_last = 1'b0;

  task automatic check_outputs(input string clock_edge);
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        $display("unknown: %0.2f us, %s clock edge, rst_n %b, start %b: %s is %b",
                 $realtime / 1000.0, clock_edge, rst_n, start, OUTPUT_NAMES[i],
                 outputs[i]);
        unknowns++;
      end
  endtask

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2) clk = ~clk;
  end

  always @(negedge rst_n)
    reset_seen = 1'b1;

  // Read 1 ns after the rising edge, once the flip-flops have updated.
  always @(posedge clk)
    if (reset_seen) begin
      #1;
      check_outputs("rising");
    end

  always @(negedge clk)
    if (reset_seen) begin
      check_outputs("falling");
      if (counting && sel_last === 1'b1 && sel === 1'b0)
        sel_falls++;
      sel_last = sel;
    end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  initial begin

    // power-up, start unknown under reset
    rst_n = 1'bx;
    start = 1'bx;
    #30 rst_n = 1'b0;
    repeat (START_X_CLOCKS) @(negedge clk);

    // start high under reset
    start = 1'b1;
    repeat (RESET_CLOCKS - START_X_CLOCKS - 2) @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);

    // release between clock edges
    #20 rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // two rows back to back, then idle
    counting = 1'b1;
    start    = 1'b1;
    repeat (ROWS * ROW_CLOCKS - 10) @(negedge clk);
    start = 1'b0;
    repeat (10 + IDLE_CLOCKS) @(negedge clk);
    counting = 1'b0;

    // reset in the middle of a row, off the clock edges
    start = 1'b1;
    repeat (CUT_CLOCK) @(negedge clk);
    #30 rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (IDLE_CLOCKS) @(negedge clk);

    // A run that showed no X but did not cover two rows proves nothing,
    // so it ends without its figure.
    if (unknowns == 0 && sel_falls < ROWS)
      $fatal(1, "%0d rows ran of the %0d needed", sel_falls, ROWS);
    $display("unknown_outputs = %0d", unknowns);
    $finish(0);
  end

endmodule

// ============================================================================
// model_tb.sv   channel model rows under the row sequencer
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  // --------------------------------------------------------------------------
  // Model parameters, set from the command line by the model bench
  // --------------------------------------------------------------------------

  parameter real CFD_HIGH_FF    = 2.4;
  parameter real CFD_UNITY_FF   = 1.9;
  parameter real FD_RESET_V     = 2.47;
  parameter real TRANSFER_SHARE = 1.0;
  parameter real DARK_E         = 0.0;
  parameter real KICK_MV        = 0.0;
  parameter real GAIN_OPEN      = 25.0;
  parameter real COL_OPEN_V     = 2.3;
  parameter real UNITY_OFFSET_V = -0.3;
  parameter real COL_LOW_V      = 0.5;
  parameter real COL_HIGH_V     = 2.9;
  parameter real TAU_HIGH_US    = 1.0;
  parameter real TAU_UNITY_US   = 0.05;
  parameter real PGA_GAIN       = 2.0;
  parameter real VCM_V          = 1.7;
  parameter real PGA_OFFSET_V   = 0.0;
  parameter real PGA_DRIFT_V_US = 0.0;
  parameter real PGA_LOW_V      = 0.3;
  parameter real PGA_HIGH_V     = 3.1;
  parameter real NOISE_HIGH_E   = 2.0;
  parameter real TEMPERATURE_C  = 27.0;
  parameter bit  NOISE          = 1'b0;
  parameter int  SEED           = 1;

  // --------------------------------------------------------------------------
  // Clock, sequencer and model
  // --------------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  logic sel, rst, az, fb, tx, pga_rst, hr, hs, lr, ls;
  real  packet_e;
  real  fd_v, col_v, pga_v, hr_v, hs_v, lr_v, ls_v;

  always #50 clk = ~clk;

  row_sequencer sequencer (
    .clk, .rst_n, .start,
    .sel, .rst, .az, .fb, .tx, .pga_rst, .hr, .hs, .lr, .ls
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
    .VCM_V          (VCM_V),
    .PGA_OFFSET_V   (PGA_OFFSET_V),
    .PGA_DRIFT_V_US (PGA_DRIFT_V_US),
    .PGA_LOW_V      (PGA_LOW_V),
    .PGA_HIGH_V     (PGA_HIGH_V),
    .NOISE_HIGH_E   (NOISE_HIGH_E),
    .TEMPERATURE_C  (TEMPERATURE_C),
    .NOISE          (NOISE),
    .SEED           (SEED)
  ) model (
    .sel, .rst, .az, .fb, .tx, .pga_rst, .hr, .hs, .lr, .ls,
    .packet_e,
    .fd_v, .col_v, .pga_v, .hr_v, .hs_v, .lr_v, .ls_v
  );

  // --------------------------------------------------------------------------
  // Rows
  // --------------------------------------------------------------------------

  // Each line of the packet file is one row's charge in electrons. A row
  // is printed once its last sample is held.
  real    packets [0:4095];
  integer rows;
  integer row;
  integer file;
  string  path;

  initial begin
    packet_e = 0.0;
    rows     = 0;
    if (!$value$plusargs("packets=%s", path)) begin
      $display("error: no +packets=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read %s", path);
      $finish;
    end
    while (rows < 4096 && $fscanf(file, "%f", packets[rows]) == 1) rows = rows + 1;
    $fclose(file);
    if (rows == 0) begin
      $display("error: no packets in %s", path);
      $finish;
    end

    repeat (5) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    start = 1'b1;

    for (row = 0; row < rows; row = row + 1) begin
      @(posedge sel);
      packet_e = packets[row];
      @(negedge ls);
      #1;
      $display("row %0d %.9f %.9f %.9f %.9f", row, hr_v, hs_v, lr_v, ls_v);
      if (row == rows - 1) start = 1'b0;
    end

    $display("rows = %0d", rows);
    $finish;
  end

endmodule

// ============================================================================
// channel_model.sv   real-number model of the readout core
// ============================================================================

`timescale 1ns / 1ps

module channel_model #(
  // floating diffusion
  parameter real CFD_HIGH_FF     = 2.4,     // open loop, charge over fd step
  parameter real CFD_UNITY_FF    = 1.9,     // unity gain, charge over fd step
  parameter real FD_RESET_V      = 2.47,    // fd after the reset is released
  parameter real TRANSFER_SHARE  = 1.0,     // electrons moved per packet electron
  parameter real DARK_E          = 0.0,     // electrons moved by a dark transfer
  parameter real KICK_MV         = 0.0,     // fd rise while the transfer gate is on

  // pixel OTA and column
  parameter real GAIN_OPEN       = 25.0,    // secant over the column's span
  parameter real COL_OPEN_V      = 2.3,     // column once the loop opens
  parameter real UNITY_OFFSET_V  = -0.3,    // column less fd in unity gain
  parameter real COL_LOW_V       = 0.5,
  parameter real COL_HIGH_V      = 2.9,
  parameter real TAU_HIGH_US     = 1.0,
  parameter real TAU_UNITY_US    = 0.05,

  // column PGA
  parameter real PGA_GAIN        = 2.0,     // closed loop, from a run of the PGA alone
  parameter real VCM_V           = 1.7,
  parameter real PGA_OFFSET_V    = 0.0,
  parameter real PGA_DRIFT_V_US  = 0.0,     // output drift while released
  parameter real PGA_LOW_V       = 0.3,
  parameter real PGA_HIGH_V      = 3.1,

  // noise
  parameter real NOISE_HIGH_E    = 2.0,     // high range, rms at fd
  parameter real TEMPERATURE_C   = 27.0,    // reset kT/C
  parameter bit  NOISE           = 1'b1,
  parameter int  SEED            = 1,

  parameter real STEP_NS         = 10.0
) (
  input  logic sel,
  input  logic rst,
  input  logic az,          // inn is held on caz, or on its own node for a clock
  input  logic fb,
  input  logic tx,
  input  logic pga_rst,
  input  logic hr,
  input  logic hs,
  input  logic lr,
  input  logic ls,
  input  real  packet_e,

  output real  fd_v,
  output real  col_v,
  output real  pga_v,
  output real  hr_v,
  output real  hs_v,
  output real  lr_v,
  output real  ls_v
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam real Q_E        = 1.602177e-19;
  localparam real K_B        = 1.380649e-23;
  localparam real VOLT_HIGH  = Q_E / (CFD_HIGH_FF * 1e-15);    // V per electron
  localparam real VOLT_UNITY = Q_E / (CFD_UNITY_FF * 1e-15);
  localparam real KTC_E      = $sqrt(K_B * (TEMPERATURE_C + 273.15)
                                     * CFD_UNITY_FF * 1e-15) / Q_E;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  real    fd_charge_e;        // charge on fd since its reset was released
  real    open_charge_e;      // fd charge when the loop opened
  real    open_noise_e;       // high-range noise drawn at the transfer
  real    open_fd_v;          // fd when the loop opened
  real    col_target;
  real    col_reference;      // column sampled on C1
  real    pga_drift;
  integer seed;

  logic   rst_last;
  logic   tx_last;
  logic   fb_last;

  function automatic real clamp(input real value, input real low, input real high);
    return (value < low) ? low : ((value > high) ? high : value);
  endfunction

  function real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
  endfunction

  function automatic real settle(input real value, input real target, input real tau_us);
    return target + (value - target) * $exp(-STEP_NS * 1e-3 / tau_us);
  endfunction

  initial begin
    seed          = SEED;
    fd_charge_e   = 0.0;
    open_charge_e = 0.0;
    open_noise_e  = 0.0;
    open_fd_v     = FD_RESET_V;
    fd_v          = FD_RESET_V;
    col_v         = FD_RESET_V + UNITY_OFFSET_V;
    col_reference = col_v;
    pga_v         = VCM_V + PGA_OFFSET_V;
    pga_drift     = 0.0;
    hr_v          = pga_v;
    hs_v          = pga_v;
    lr_v          = pga_v;
    ls_v          = pga_v;
    rst_last      = 1'b1;
    tx_last       = 1'b0;
    fb_last       = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Time step
  // --------------------------------------------------------------------------

  always #(STEP_NS) begin

    // floating diffusion
    if (rst) begin
      fd_charge_e = 0.0;
    end else if (rst_last) begin
      fd_charge_e = NOISE ? KTC_E * gauss() : 0.0;
    end

    if (tx && !tx_last) begin
      fd_charge_e = fd_charge_e + TRANSFER_SHARE * packet_e + DARK_E;
    end
    if (!tx && tx_last) begin
      open_noise_e = NOISE ? NOISE_HIGH_E * gauss() : 0.0;
    end

    if (!fb && fb_last) begin
      open_charge_e = fd_charge_e;
      open_fd_v     = FD_RESET_V - VOLT_UNITY * fd_charge_e;
      open_noise_e  = 0.0;
    end

    // column, open loop or unity gain
    if (fb) begin
      fd_v       = FD_RESET_V - VOLT_UNITY * fd_charge_e;
      col_target = fd_v + UNITY_OFFSET_V;
    end else begin
      fd_v       = open_fd_v
                 - VOLT_HIGH * (fd_charge_e - open_charge_e + open_noise_e)
                 + (tx ? KICK_MV * 1e-3 : 0.0);
      col_target = COL_OPEN_V + GAIN_OPEN * (fd_v - open_fd_v);
    end
    col_target = clamp(col_target, COL_LOW_V, COL_HIGH_V);

    // An unselected pixel leaves the column where it was.
    if (sel) col_v = settle(col_v, col_target, fb ? TAU_UNITY_US : TAU_HIGH_US);

    // switched-capacitor PGA
    if (pga_rst) begin
      col_reference = col_v;
      pga_drift     = 0.0;
      pga_v         = VCM_V + PGA_OFFSET_V;
    end else begin
      pga_drift = pga_drift + PGA_DRIFT_V_US * STEP_NS * 1e-3;
      pga_v = clamp(VCM_V + PGA_OFFSET_V + pga_drift - PGA_GAIN * (col_v - col_reference),
                    PGA_LOW_V, PGA_HIGH_V);
    end

    // hold bank
    if (hr) hr_v = pga_v;
    if (hs) hs_v = pga_v;
    if (lr) lr_v = pga_v;
    if (ls) ls_v = pga_v;

    rst_last = rst;
    tx_last  = tx;
    fb_last  = fb;
  end

endmodule

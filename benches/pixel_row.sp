* ============================================================================
* pixel_row.sp   held high-range state for the extracted pixel's figures
* ============================================================================

* The core rig drives the switches from the testbench, which takes seconds
* where the channel's drivers take minutes. The open-loop gain and C_FD that
* the extracted pixel's bench reads at the held level move by about 1 % with
* the reset's edges (gain 24.3 here against 24.6 through the channel's
* drivers at slow_cold), and its coupling row multiplies an extracted
* capacitance of zero.

.include $ROOT/benches/held_row.inc
.include $ROOT/benches/core_rig.inc
.end

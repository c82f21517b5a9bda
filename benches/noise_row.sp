* ============================================================================
* noise_row.sp   transient references for the noise bench
* ============================================================================

* The switches are driven as the channel drives them, through its kit
* buffers and level shifters (benches/driver_rig.inc), so fd leaves each
* reset at the level that the channel's switch edges give it.

.include $ROOT/benches/held_row.inc
.include $ROOT/benches/driver_rig.inc
.end

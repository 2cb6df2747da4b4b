trim: calibration with the logic co-simulated

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/trim_run.inc
.end

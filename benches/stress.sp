stress: +6 dBm drive, collector-base peak of Q2

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* the pilot of the fine windows at 13 f0
.param pilot_k = 13
.include $ROOT/benches/stress_drive.inc
.end

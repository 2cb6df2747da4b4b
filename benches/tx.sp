tx: drive sweep with settled steps

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* no extra hold on the last plateau
.param hold_last = 0
.include $ROOT/benches/tx_drive.inc
.end

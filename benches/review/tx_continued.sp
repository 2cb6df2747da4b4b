tx_continued: the drive sweep with its last plateau held until 3 us of drive

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* 450 + 400 + 400 ns of plateaus in the bench, so 1.75 us more brings the drive to 3 us
.param hold_last = 1.75u
.include $ROOT/benches/tx_drive.inc
.end

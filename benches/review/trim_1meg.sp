trim_1meg: calibration with IREF from a 1 Mohm Norton source

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* a poorer reference source than the bench's 50 Mohm
.param iref_ohm = 1meg
.include $ROOT/benches/trim_run.inc
.end

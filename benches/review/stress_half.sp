stress_half: the overdrive at half the step

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* Cut the truncation-error tolerance eightfold before the transient, from the bench's 1. With gear's
* second order the error goes as the cube of the step, so the step halves wherever the error sets it.
* The pilot of the fine windows runs at twice the bench's frequency, which halves the step there.
.control
option trtol=0.125
.endc

.param pilot_k = 26
.include $ROOT/benches/stress_drive.inc
.end

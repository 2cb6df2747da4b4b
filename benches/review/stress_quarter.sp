stress_quarter: the overdrive at a quarter of the step

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* Cut the truncation-error tolerance 64-fold before the transient, from the bench's 1. With gear's
* second order the error goes as the cube of the step, so the step falls to a quarter wherever the error
* sets it. The pilot of the fine windows runs at four times the bench's frequency, which quarters the step
* there.
.control
option trtol=0.015625
.endc

.param pilot_k = 52
.include $ROOT/benches/stress_drive.inc
.end

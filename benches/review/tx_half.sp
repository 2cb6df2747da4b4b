tx_half: the drive sweep at half the step

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* Cut the truncation-error tolerance eightfold before the transient, from the default 7. With gear's
* second order the error goes as the cube of the step, so the step halves wherever the error sets it.
* The pilot of the fine windows runs at twice the bench's frequency, which halves the step there.
.control
option trtol=0.875
.endc

.param hold_last = 0
.param pilot_k = 26

* keep what the bench keeps
.save v(amp) v(src) v(rfin) v(rfout) v(comp) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)
+ v(xdut.bline) v(xdut.xsplit.vb2) v(xdut.xsplit.xcore.xfinger01_mid) v(xdut.xsplit.col)
.include $ROOT/benches/tx_drive.inc
.end

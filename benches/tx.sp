tx: drive sweep with settled steps

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* no extra hold on the last plateau, and the pilot of the fine windows at 13 f0
.param hold_last = 0
.param pilot_k = 13

* keep only what the search and the record read
.save v(amp) v(src) v(rfin) v(rfout) v(comp) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)
+ v(xdut.bline) v(xdut.xsplit.vb2) v(xdut.xsplit.xcore.xfinger01_mid) v(xdut.xsplit.col)
.include $ROOT/benches/tx_drive.inc
.end

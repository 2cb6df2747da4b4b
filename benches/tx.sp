tx: drive sweep with settled steps

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* no extra hold on the last plateau, and the pilot of the fine windows at 5.5 f0, which trtol=1 resolves
* with about 130 steps a period
.param hold_last = 0
.param pilot_k = 5.5

* keep only what the search and the record read
.save v(amp) v(src) v(rfin) v(rfout) v(comp) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)
+ v(xdut.bline) v(xdut.xsplit.vb2) v(xdut.xsplit.xcore.xfinger01_mid) v(xdut.xsplit.col)
.include $ROOT/benches/tx_drive.inc
.end

tx_continued: the drive sweep with its last plateau held until 3 us of drive

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* 450 + 550 + 550 ns of plateaus in the bench, so 1.45 us more brings the drive to 3 us
.param hold_last = 1.45u
.param pilot_k = 13

* Keep only what the search and the record read: all nodes of 3 us of drive filled 9 GB.
.save v(amp) v(src) v(rfin) v(rfout) v(comp) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)
+ v(xdut.bline) v(xdut.xsplit.vb2) v(xdut.xsplit.xcore.xfinger01_mid) v(xdut.xsplit.col)
.include $ROOT/benches/tx_drive.inc
.end

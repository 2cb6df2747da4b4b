model quiet: whole macro, calibrated by its own logic, with no drive

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

.param cal_start = 0.2u
.include $ROOT/benches/logic_pins.inc

* no drive, the run time, empty gates and the pilot, from model.py
.include $RUN/quiet_drive.inc
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF CLK CAL_EN RST_N CAL_DONE mekra_trap

.include $ROOT/benches/fine_windows.inc

* keep only what the record reads
.save v(amp) v(src) v(rfin) v(rfout) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl) v(cal_done)
+ v(xdut.xanalog.bline) v(xdut.xanalog.xsplit.vb2) v(xdut.xanalog.xsplit.xcore.xfinger01_mid)

.csparam run_time_cs = {run_time}
.control
set num_threads=1
tran 1n $&run_time_cs uic

* hand the record to the model bench
let icc = -i(vcc)
let idd = -i(vdd)
let iddl = -i(vddl)
let iiref = 50e-6 - v(IREF)/50e6
let vcc = v(VCC)
let vdd = v(VDD)
let vddl = v(VDDL)
let viref = v(IREF)
let rfin = v(RFIN)
let rfout = v(RFOUT)
let src = v(src)
let amp = v(amp)
let bline = v(xdut.xanalog.bline)
let vb2 = v(xdut.xanalog.xsplit.vb2)
let q1c = v(xdut.xanalog.xsplit.xcore.xfinger01_mid)
let cal_done = v(CAL_DONE)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata check.dat amp src rfin rfout bline vb2 q1c icc idd iddl iiref vcc vdd vddl viref cal_done
.endc
.end

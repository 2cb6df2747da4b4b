model check: whole macro at the model's peak-PAE drive

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* drive plateau, its measurement windows, the run time, the pilot and the tolerance, from model.py
.include $RUN/check_drive.inc
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

* The code is searched through the macro's own comparator in the control section, as tx does. The
* co-simulated logic would hold the whole run at trtol = 1, about 150 steps a period at +4 dBm.
xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp park mekra_trap_analog

.include $ROOT/benches/fine_windows.inc

* keep only what the search and the record read
.save v(amp) v(src) v(rfin) v(rfout) v(comp) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)
+ v(xdut.bline) v(xdut.xsplit.vb2) v(xdut.xsplit.xcore.xfinger01_mid)

.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the drive plateau and hand the record to the model bench
.control
resume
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
let bline = v(xdut.bline)
let vb2 = v(xdut.xsplit.vb2)
let q1c = v(xdut.xsplit.xcore.xfinger01_mid)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata check.dat amp src rfin rfout bline vb2 q1c icc idd iddl iiref vcc vdd vddl viref
.endc
.end

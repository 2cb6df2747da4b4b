tx: drive sweep with settled steps

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* drive plateaus from 9 us, 200 ns each, at -4, 0 and +2 dBm available from 50 ohm
.param step = 200n
.param a1 = {sqrt(0.4*10**(-0.4))}
.param a2 = {sqrt(0.4)}
.param a3 = {sqrt(0.4*10**(0.2))}
vamp amp 0 pwl(0 0 9u 0 {9u+1n} {a1} {9u+step} {a1} {9u+step+1n} {a2} {9u+2*step} {a2}
+ {9u+2*step+1n} {a3} {9u+3*step} {a3})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp mekra_trap_analog

.param run_time = 9.6u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the drive sweep
.control
resume
let bline = v(xdut.bline)
let vb2 = v(xdut.xsplit.vb2)
let q1c = v(xdut.xsplit.xcore.xfinger01.mid)
let col = v(xdut.xsplit.col)
set record_extra = " "
.endc

.include $ROOT/benches/record.inc
.end

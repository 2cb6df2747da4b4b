stress: +6 dBm drive, collector-base peak of Q2

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* +6 dBm available from 9 us, held 200 ns
vamp amp 0 pwl(0 0 9u 0 {9u+1n} {sqrt(0.4*10**0.6)} 10u {sqrt(0.4*10**0.6)})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp mekra_trap_analog

.param run_time = 9.2u

* Tighten the tolerance, because the stage saturates hard at this drive and the default stops on a short step.
.options reltol=1e-4
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the overdrive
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

stress: +6 dBm drive, collector-base peak of Q2

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* +6 dBm available from 9 us, held for three loop time constants of the slowest corner (3 x 60 ns)
* and a window after the bias has settled
vamp amp 0 pwl(0 0 9u 0 {9u+1n} {sqrt(0.4*10**0.6)} 10u {sqrt(0.4*10**0.6)})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

* The split top level brings the op-amp output out, so a 0 V source reads the current that it
* sources into the bias line.
vsense opout bline 0
xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp opout bline mekra_trap_split

* keep every node, and the base current of each Q1 and Q2 finger
.save all @q.xdut.xcore.xfinger01.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger02.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger03.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger04.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger05.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger06.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger07.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger08.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger09.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger10.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger11.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger12.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger13.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger14.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger15.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger16.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger17.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger18.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger19.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger20.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger21.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger22.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger23.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger24.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger25.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger26.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger27.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger28.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger29.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger30.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger31.xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger32.xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger01.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger02.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger03.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger04.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger05.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger06.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger07.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger08.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger09.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger10.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger11.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger12.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger13.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger14.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger15.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger16.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger17.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger18.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger19.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger20.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger21.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger22.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger23.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger24.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger25.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger26.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger27.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger28.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger29.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger30.xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger31.xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger32.xq2.qnpn13g2[ib]

.param run_time = 9.451u

* Tighten the tolerance, because the stage saturates hard at this drive and the default stops on a short step.
.options reltol=1e-4
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the overdrive
.control
resume
let bline = v(bline)
let vb2 = v(xdut.vb2)
let q1c = v(xdut.xcore.xfinger01.mid)
let col = v(xdut.col)
let ib_opamp = i(vsense)
let ib_q1 = @q.xdut.xcore.xfinger01.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger02.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger03.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger04.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger05.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger06.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger07.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger08.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger09.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger10.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger11.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger12.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger13.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger14.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger15.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger16.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger17.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger18.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger19.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger20.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger21.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger22.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger23.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger24.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger25.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger26.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger27.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger28.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger29.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger30.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger31.xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger32.xq1.qnpn13g2[ib]
let ib_q2 = @q.xdut.xcore.xfinger01.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger02.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger03.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger04.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger05.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger06.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger07.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger08.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger09.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger10.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger11.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger12.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger13.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger14.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger15.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger16.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger17.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger18.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger19.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger20.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger21.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger22.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger23.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger24.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger25.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger26.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger27.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger28.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger29.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger30.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger31.xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger32.xq2.qnpn13g2[ib]
set record_extra = ( ib_opamp ib_q1 ib_q2 )
.endc

.include $ROOT/benches/record.inc
.end

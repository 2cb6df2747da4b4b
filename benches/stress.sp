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
.save all @q.xdut.xcore.xfinger01_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger02_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger03_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger04_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger05_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger06_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger07_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger08_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger09_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger10_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger11_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger12_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger13_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger14_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger15_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger16_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger17_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger18_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger19_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger20_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger21_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger22_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger23_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger24_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger25_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger26_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger27_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger28_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger29_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger30_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger31_xq1.qnpn13g2[ib] @q.xdut.xcore.xfinger32_xq1.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger01_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger02_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger03_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger04_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger05_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger06_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger07_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger08_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger09_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger10_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger11_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger12_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger13_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger14_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger15_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger16_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger17_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger18_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger19_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger20_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger21_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger22_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger23_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger24_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger25_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger26_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger27_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger28_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger29_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger30_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xfinger31_xq2.qnpn13g2[ib] @q.xdut.xcore.xfinger32_xq2.qnpn13g2[ib]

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
let q1c = v(xdut.xcore.xfinger01_mid)
let col = v(xdut.col)
let ib_opamp = i(vsense)
let ib_q1 = @q.xdut.xcore.xfinger01_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger02_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger03_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger04_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger05_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger06_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger07_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger08_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger09_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger10_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger11_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger12_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger13_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger14_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger15_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger16_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger17_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger18_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger19_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger20_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger21_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger22_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger23_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger24_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger25_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger26_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger27_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger28_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger29_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger30_xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger31_xq1.qnpn13g2[ib] + @q.xdut.xcore.xfinger32_xq1.qnpn13g2[ib]
let ib_q2 = @q.xdut.xcore.xfinger01_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger02_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger03_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger04_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger05_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger06_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger07_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger08_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger09_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger10_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger11_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger12_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger13_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger14_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger15_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger16_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger17_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger18_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger19_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger20_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger21_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger22_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger23_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger24_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger25_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger26_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger27_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger28_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger29_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger30_xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.xfinger31_xq2.qnpn13g2[ib] + @q.xdut.xcore.xfinger32_xq2.qnpn13g2[ib]
set record_extra = ( ib_opamp ib_q1 ib_q2 )
.endc

.include $ROOT/benches/record.inc
.end

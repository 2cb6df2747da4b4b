* Stress drive and record

* +6 dBm available from 9 us, held for 450 ns
* The envelope settles within 109 ns at fast_hot (2.2 V, 85 C), and a tx plateau of 450 ns holds the
* slowest corner's 215 ns.
vamp amp 0 pwl(0 0 9u 0 {9u+1n} {sqrt(0.4*10**0.6)} 10u {sqrt(0.4*10**0.6)})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

* The split top level brings the op-amp output out, so a 0 V source reads the current that it
* sources into the bias line.
vsense opout bline 0
xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp opout bline park mekra_trap_split

.param run_time = 9.451u

* Fine steps in the two windows that transmit.py reads (fine_windows.inc), and trtol=1 between: at the
* default tolerance the Q2 bias transistor's self-heating went to NaN at the onset of the drive at tt and
* the run stopped with too small a step. The deck sets pilot_k.
.options trtol=1
.include $ROOT/benches/fine_windows.inc
bfwgate fwgate 0 v = fwbox(run_time - settle_gap - fw_span, run_time - settle_gap) + fwbox(run_time - fw_span, run_time)
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the overdrive
.control
resume
.endc

.include $ROOT/benches/stress_probes.inc
.include $ROOT/benches/record.inc

* Transmit drive sweep

* Drive plateaus from 9 us at -5, 0 and +2 dBm available from 50 ohm, 450 ns each. A plateau holds the
* envelope's settling (186 to 215 ns at slow_hot, 77 to 92 ns at fast_hot), 50 ns of it held, the run-up
* and the early window, and three loop time constants of the slowest corner (3 x 50 ns) to the last
* window. The deck sets hold_last, the extra time of the last plateau (zero in the bench).
.param p_first = 450n
.param p_next = 450n
.param a1 = {sqrt(0.4*10**(-0.5))}
.param a2 = {sqrt(0.4)}
.param a3 = {sqrt(0.4*10**(0.2))}
.param t1 = {9u + p_first}
.param t2 = {t1 + p_next}
.param t3 = {t2 + p_next + hold_last}
vamp amp 0 pwl(0 0 9u 0 {9u+1n} {a1} {t1} {a1} {t1+1n} {a2} {t2} {a2} {t2+1n} {a3} {t3} {a3})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp park mekra_trap_analog

* Fine steps where transmit.py reads, trtol=1 between: see fine_windows.inc. The envelope of the bank
* current is read between the windows, and at the default tolerance its 10-period means jitter by 0.05 %,
* the whole of the settling tolerance (slow_hot, +2 dBm), against 0.02 % at trtol=1.
* At the default tolerance throughout (about 20 steps a period) Pout reads 0.35 dB and H2 nearly 20 dB off, and
* at trtol=1 throughout (43 to 90 steps a period) H2 and H3 at tt still read 10 to 23 dB above a run at
* half that step.
.options trtol=1
.include $ROOT/benches/fine_windows.inc
* The windows of the three plateaus, the last at the bench's own stop t3o; a deck that holds the last
* plateau on (hold_last) gets a second pair of windows at its end.
.param t3o = {t2 + p_next}
bfwgate fwgate 0 v = fwbox(t1 - settle_gap - fw_span, t1 - settle_gap) + fwbox(t1 - fw_span, t1)
+ + fwbox(t2 - settle_gap - fw_span, t2 - settle_gap) + fwbox(t2 - fw_span, t2)
+ + fwbox(t3o - settle_gap - fw_span, t3o - settle_gap) + fwbox(t3o - fw_span, t3o)
+ + fwbox(t3 - settle_gap - fw_span, t3 - settle_gap) + fwbox(t3 - fw_span, t3)

.param run_time = {t3}
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run the drive sweep
.control
resume
let bline = v(xdut.bline)
let vb2 = v(xdut.xsplit.vb2)
let q1c = v(xdut.xsplit.xcore.xfinger01_mid)
let col = v(xdut.xsplit.col)
set record_extra = " "
.endc

.include $ROOT/benches/record.inc

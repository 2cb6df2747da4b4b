* Transmit drive sweep

* Drive plateaus from 9 us at -5, 0 and +2 dBm available from 50 ohm, each held until settled
.param a1 = {sqrt(0.4*10**(-0.5))}
.param a2 = {sqrt(0.4)}
.param a3 = {sqrt(0.4*10**(0.2))}
vamp amp 0 dc 0
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp mekra_trap_analog

* The default truncation-error tolerance leaves about 20 steps a period, which misreads Pout by
* 0.35 dB and H2 by nearly 20 dB, and lets the averaged supply current wander by 0.1 %.
.options trtol=1

* Leave room for three of the longest holds. The step limit is still the 1 ns of the tran line.
.param run_time = {9u + 3.3u + hold_last}
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* pause where the drive begins
.csparam drive_a1_cs = {a1}
.csparam drive_a2_cs = {a2}
.csparam drive_a3_cs = {a3}
.csparam drive_hold_cs = {hold_last}
.control
stop when time = 9u
resume
let drive_levels = vector(3)
let drive_levels[0] = drive_a1_cs
let drive_levels[1] = drive_a2_cs
let drive_levels[2] = drive_a3_cs
let drive_start = 9e-6
let drive_hold_last = drive_hold_cs
set drive_bline = xdut.bline
set drive_vb2 = xdut.xsplit.vb2
.endc
.include $ROOT/benches/drive_hold.inc

* hand the bias nodes to the record
.control
let bline = v(xdut.bline)
let vb2 = v(xdut.xsplit.vb2)
let q1c = v(xdut.xsplit.xcore.xfinger01_mid)
let col = v(xdut.xsplit.col)
set record_extra = " "
.endc

.include $ROOT/benches/record.inc

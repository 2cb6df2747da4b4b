powerup: supply ramp, calibration with the logic co-simulated, then transmit

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

.param cal_start = 0.2u
.include $ROOT/benches/logic_pins.inc

* 0 dBm available from 11 us, once the calibration is done, held for 450 ns as a tx plateau is
vamp amp 0 pwl(0 0 11u 0 {11u+1n} {sqrt(0.4)} 11.45u {sqrt(0.4)})
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

* The default truncation-error tolerance leaves about 20 steps a period, which misreads Pout by 0.35 dB.
.options trtol=1

xdut RFIN RFOUT VCC VDD VDDL 0 IREF CLK CAL_EN RST_N CAL_DONE mekra_trap

* keep only what the record reads
.save v(amp) v(src) v(rfin) v(rfout) v(vcc) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl) v(cal_done)
+ v(xdut.xanalog.bline) v(xdut.xanalog.xsplit.vb2) v(xdut.xanalog.xsplit.xcore.xfinger01_mid)
+ v(xdut.xanalog.xsplit.col) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)
+ v(xdut.code5)

* No global step limit, so the step is small only once the drive is on.
.control
set num_threads=1
tran 1n 11.451u uic
let bline = v(xdut.xanalog.bline)
let vb2 = v(xdut.xanalog.xsplit.vb2)
let q1c = v(xdut.xanalog.xsplit.xcore.xfinger01_mid)
let col = v(xdut.xanalog.xsplit.col)
let cal_done = v(CAL_DONE)
let code0 = v(xdut.code0)
let code1 = v(xdut.code1)
let code2 = v(xdut.code2)
let code3 = v(xdut.code3)
let code4 = v(xdut.code4)
let code5 = v(xdut.code5)
set record_extra = ( cal_done code0 code1 code2 code3 code4 code5 )
.endc

.include $ROOT/benches/record.inc
.end

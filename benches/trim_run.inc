* Calibration run with the logic co-simulated, after the supplies

.param cal_start = 0.2u
.include $ROOT/benches/logic_pins.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF CLK CAL_EN RST_N CAL_DONE mekra_trap

* keep only what the record reads
.save i(vcc) v(clk) v(cal_en) v(cal_done) v(xdut.xanalog.xsplit.sense) v(xdut.xanalog.xsplit.ref) v(vdd) v(vddl)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)

.control
set num_threads=1
tran 1n 11.5u uic
let steps_per_us = length(time)/11.5
echo "steps_per_us = $&steps_per_us"
let icc = -i(vcc)
let clk = v(CLK)
let cal_en = v(CAL_EN)
let cal_done = v(CAL_DONE)
let sense = v(xdut.xanalog.xsplit.sense)
let ref = v(xdut.xanalog.xsplit.ref)
let vdd = v(VDD)
let vddl = v(VDDL)
let code0 = v(xdut.code0)
let code1 = v(xdut.code1)
let code2 = v(xdut.code2)
let code3 = v(xdut.code3)
let code4 = v(xdut.code4)
let code5 = v(xdut.code5)
set wr_singlescale
set wr_vecnames
wrdata trim.dat icc clk cal_en cal_done sense ref vdd vddl code0 code1 code2 code3 code4 code5
shell sh $ROOT/benches/cpu_time.sh
.endc

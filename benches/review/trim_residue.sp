trim_residue: calibration whose last trial sits 0.02 LSB from the comparator threshold

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

.param cal_start = 0.2u
.include $ROOT/benches/logic_pins.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF CLK CAL_EN RST_N CAL_DONE mekra_trap

* A resistor from the reference node to ground adds R_ref*V(ref)/r_shunt to the drop on R_ref. At tt
* without mismatch the last trial (code 35) reads -0.471 mV against an LSB of 2.87 mV; 24.8 Mohm adds
* 0.414 mV, leaving about -0.057 mV, or 0.02 LSB.
.param r_shunt = 24.8meg
rshunt xdut.xanalog.xsplit.ref 0 {r_shunt}

.control
set num_threads=1
tran 1n 11.5u uic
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
let comp = v(xdut.comp)
set wr_singlescale
set wr_vecnames
wrdata trim.dat icc clk cal_en cal_done sense ref vdd vddl code0 code1 code2 code3 code4 code5 comp
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

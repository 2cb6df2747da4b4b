dac_step: bias loop response to a 1-LSB DAC step

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp park mekra_trap_analog

* stops for the two steps, registered before the start-up transient
.control
stop when time = 10u
stop when time = 12u
.endc

.param run_time = 14u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* Toggle the code's LSB at 10 us and back at 12 us, with 1 us of settled bias before each.
.control
resume
let lsb_now = code_value - 2*floor(code_value/2)
let lsb_other = vlogic_cs*(1 - lsb_now)
alter vcode0 dc = $&lsb_other
resume
let lsb_back = vlogic_cs*lsb_now
alter vcode0 dc = $&lsb_back
resume
let bline = v(xdut.bline)
let icc = -i(vcc)
set wr_singlescale
set wr_vecnames
wrdata dac_step.dat bline icc
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

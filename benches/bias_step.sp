bias_step: bias line step response, no carrier

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies_dc.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp bline bline park mekra_trap_split

* Draw the largest DC base current that stress reads at slow_hot, once the loop has settled on its code.
iload bline 0 dc 0 pwl(0 0 10u 0 10.001u 140u)

* keep only what the search and the step read
.save v(comp) i(vcc) v(bline) @iload[current]

.param run_time = 12.5u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* run through the step and write it out
.control
resume
let steps_per_us = length(time)/(run_time_cs*1e6)
echo "steps_per_us = $&steps_per_us"
let icc = -i(vcc)
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata step.dat icc bline iload
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

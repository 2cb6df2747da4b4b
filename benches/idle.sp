idle: quiescent supply power

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp park mekra_trap_analog

* keep only what the search and the measures read
.save v(comp) v(vdd) v(vddl) v(iref) i(vcc) i(vdd) i(vddl)

.param run_time = 10u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

* settle with the final code and average every supply over the last microsecond
.control
resume
let steps_per_us = length(time)/(run_time_cs*1e6)
echo "steps_per_us = $&steps_per_us"
meas tran icc avg i(vcc) from=9u to=10u
meas tran idd avg i(vdd) from=9u to=10u
meas tran iddl avg i(vddl) from=9u to=10u
meas tran viref avg v(IREF) from=9u to=10u
let vsupply = v(VDD)[length(v(VDD)) - 1]
let vlogic_now = v(VDDL)[length(v(VDDL)) - 1]
let pq = (-(icc + idd)*vsupply - iddl*vlogic_now + viref*50e-6)*1e3
let iq_ma = -icc*1e3
let idd_ma = -idd*1e3
let iddl_ua = -iddl*1e6
echo "pq_mw = $&pq"
echo "iq_ma = $&iq_ma"
echo "idd_ma = $&idd_ma"
echo "iddl_ua = $&iddl_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

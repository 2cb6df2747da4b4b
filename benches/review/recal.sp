recal: calibration, then CAL_EN dropped after CAL_DONE and raised again

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies.inc

* clock and reset as in the trim bench
vclk clk_src 0 pulse(0 {vlogic} 0.5u 1n 1n 0.499u 1u)
rclk clk_src CLK 50
vreset reset_src 0 pwl(0 0 1.1u 0 {1.1u+1n} {vlogic})
rreset reset_src RST_N 50
cdone CAL_DONE 0 10f

* Raise the enable in the ramp, drop it once CAL_DONE is up and raise it again. The low spans two clock
* edges, so the synchroniser sees it and the second rise starts a new search.
venable enable_src 0 pwl(0 0 0.2u 0 0.201u {vlogic} 11u {vlogic} 11.001u 0 13.2u 0 13.201u {vlogic})
renable enable_src CAL_EN 50

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF CLK CAL_EN RST_N CAL_DONE mekra_trap

* keep only what the measures read
.save i(vcc) v(cal_done) v(xdut.comp) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
+ v(xdut.code4) v(xdut.code5)

.csparam vlogic_cs = {vlogic}
.control
set num_threads=1
tran 1n 24u uic

* read the code after each search
meas tran first0 find v(xdut.code0) at=12.9u
meas tran first1 find v(xdut.code1) at=12.9u
meas tran first2 find v(xdut.code2) at=12.9u
meas tran first3 find v(xdut.code3) at=12.9u
meas tran first4 find v(xdut.code4) at=12.9u
meas tran first5 find v(xdut.code5) at=12.9u
meas tran second0 find v(xdut.code0) at=23.9u
meas tran second1 find v(xdut.code1) at=23.9u
meas tran second2 find v(xdut.code2) at=23.9u
meas tran second3 find v(xdut.code3) at=23.9u
meas tran second4 find v(xdut.code4) at=23.9u
meas tran second5 find v(xdut.code5) at=23.9u
let half = vlogic_cs/2
let code_first = (first0 gt half) + 2*(first1 gt half) + 4*(first2 gt half)
let code_first = code_first + 8*(first3 gt half) + 16*(first4 gt half) + 32*(first5 gt half)
let code_second = (second0 gt half) + 2*(second1 gt half) + 4*(second2 gt half)
let code_second = code_second + 8*(second3 gt half) + 16*(second4 gt half) + 32*(second5 gt half)
let same_code = abs(code_first - code_second) lt 0.5

* CAL_DONE high after each search and low during the second, with the comparator parked in between
meas tran done_first find v(cal_done) at=12.9u
meas tran done_during find v(cal_done) at=17u
meas tran done_second find v(cal_done) at=23.9u
meas tran comp_between find v(xdut.comp) at=12.9u
let searched_twice = (done_first gt half) * (done_during lt half) * (done_second gt half)
let comp_parked = comp_between lt half

* trimmed current after each search
meas tran icc_first avg i(vcc) from=11u to=12.9u
meas tran icc_second avg i(vcc) from=23u to=24u
let iq_first_ma = -icc_first*1e3
let iq_second_ma = -icc_second*1e3

echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "same_code = $&same_code"
echo "searched_twice = $&searched_twice"
echo "comp_parked = $&comp_parked"
echo "iq_first_ma = $&iq_first_ma"
echo "iq_second_ma = $&iq_second_ma"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

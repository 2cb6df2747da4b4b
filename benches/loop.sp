loop: Q1 bias loop gain by double injection

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies_dc.inc

* terminated RF ports
rsource RFIN 0 50
rload RFOUT 0 50

* Break the loop at the op-amp output with a series voltage and a shunt current injection.
* A plain voltage break reads wrong at this high-impedance node.
vinject opout bline dc 0 ac 1
iinject 0 bline dc 0 ac 0
xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp opout bline mekra_trap_split

.param run_time = 9u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

.control
resume
delete all

* Take the operating point by a 10 us transient from zero, because Newton and gmin stepping fail on this macro.
optran 0 0 0 10n 10u 0
op

* refuse an operating point with the bank off
let iq_ma = -i(vcc)*1e3
echo "iq_ma = $&iq_ma"
if iq_ma < 1
  echo "loop: the bank draws under 1 mA at the operating point"
  quit 1
end

* inject voltage, then current
* The two sweeps land in the plots ac1 and ac2, after the start-up transient and the operating point.
ac dec 20 1k 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1k 1g
let tv = -ac1.v(opout)/ac1.v(bline)
let ti = -ac2.i(vinject)/(1 + ac2.i(vinject))

* combine the two injections
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180*cph(gain)/pi
meas ac ugf_hz when gain_db = 0
meas ac phase_at_ugf find gain_deg when gain_db = 0
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz/1e6
let dc_gain_db = gain_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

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
xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp opout bline park mekra_trap_split

* Keep only the comparator output through the start-up, which the search reads. The delete before
* the operating point clears this list, so the small-signal runs keep every vector.
.save v(comp)

.param run_time = 9u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/code_search.inc

.control
resume
let steps_per_us = length(time)/(run_time_cs*1e6)
echo "steps_per_us = $&steps_per_us"
delete all

* Take the operating point by Newton from the end of the start-up transient. From zero, Newton and gmin
* stepping fail on this macro, and a transient operating point (optran) failed at some corners and step sizes.
op

* refuse an operating point with the bank off
let iq_ma = -i(vcc)*1e3
echo "iq_ma = $&iq_ma"
if iq_ma < 1
  echo "loop: the bank draws under 1 mA at the operating point"
  quit 1
end

* operating point of the loop: the bias line, the replica's V_CE, the op-amp's headroom and the DAC's
let bline_v = v(bline)
let rep_vce_v = v(xdut.rep_c)
let pair_vds = @n.xdut.xopamp.xm1.nsg13_hv_nmos[vds]
let pair_vdsat = @n.xdut.xopamp.xm1.nsg13_hv_nmos[vdss]
let pair_margin_v = pair_vds - pair_vdsat
let tail_margin_v = @n.xdut.xopamp.xmt1.nsg13_hv_nmos[vds] - @n.xdut.xopamp.xmt1.nsg13_hv_nmos[vdss]
let dac_margin_v = abs(@n.xdut.xdac.xmf0.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdac.xmf0.nsg13_hv_pmos[vdss])
echo "bline_v = $&bline_v"
echo "dac_margin_v = $&dac_margin_v"
echo "rep_vce_v = $&rep_vce_v"
echo "pair_margin_v = $&pair_margin_v"
echo "tail_margin_v = $&tail_margin_v"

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

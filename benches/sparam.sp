sparam: S-parameters and Rollett mu at the quiescent point

.include $ROOT/circuits/mekra_trap.spice
.include $ROOT/benches/supplies_dc.inc

* 50 ohm ports at RFIN and RFOUT
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

xdut RFIN RFOUT VCC VDD VDDL 0 IREF code0 code1 code2 code3 code4 code5 comp park mekra_trap_analog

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
* With fast bipolars and wcs passives at 2.2 V and 85 C, Newton met a NaN in a Q2 finger's self-heating node
* at the default gmin and converged at 1e-10 S, which is 0.1 nA a volt on each junction. The same crossing at
* 1.8 V still fails at that gmin (doc/design_review.rst, Crossings).
option gmin=1e-10
op

* refuse an operating point with the bank off
let iq_ma = -i(vcc)*1e3
echo "iq_ma = $&iq_ma"
if iq_ma < 1
  echo "sparam: the bank draws under 1 mA at the operating point"
  quit 1
end

* sweep 0.1 to 30 GHz and compute mu
sp dec 50 100meg 30g
let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*s21))
let mu_min = vecmin(mu)
let index = 0
let at_min = 0
while index < length(mu)
  if mu[index] = mu_min
    let at_min = index
  end
  let index = index + 1
end
let mu_min_ghz = real(frequency[at_min])/1e9
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"

* keep mu against frequency for the datasheet
let mu_real = real(mu)
set wr_singlescale
set wr_vecnames
wrdata mu.dat mu_real

* spot values at f0
sp lin 1 2.44g 2.44g
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s12_db = db(s_1_2)
let s22_db = db(s_2_2)
let delta_f0 = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj_f0 = real(s_1_1) - j(imag(s_1_1))
let mu_f0 = real((1 - mag(s_1_1)^2)/(mag(s_2_2 - delta_f0*s11_conj_f0) + mag(s_1_2*s_2_1)))
echo "s11_db = $&s11_db"
echo "s21_db = $&s21_db"
echo "s12_db = $&s12_db"
echo "s22_db = $&s22_db"
echo "mu_f0 = $&mu_f0"
.endc

.include $ROOT/benches/bank_share.inc

.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

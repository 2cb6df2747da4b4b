* RF path with its bias feed, for the model's tables

* Everything between RFIN and RFOUT and every block that biases it, as in the macro's top level. The
* comparator and the level shifters are left out: the deck sets the DAC switches itself, and the bias
* block's comparator leg sees the comparator parked, as in the macro once CAL_DONE is high.

* supplies ramped from zero, as in every bench
vcc VCC 0 dc {vdd} pwl(0 0 1u {vdd})
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
iref 0 IREF dc 50u pwl(0 0 1u 50u)
rnorton IREF 0 50meg

* drive from 50 ohm into a 50 ohm load
bsource src 0 v = v(amp)*sin(2*pi*2.44e9*time)
rsource src RFIN 50
rload RFOUT 0 50

* RF path
xinput RFIN rfb 0 input_network
xcore col rfb bline vb2 rep_c sense 0 core
xoutput col RFOUT VCC 0 output_network

* bias feed
xbias IREF ibias_comp ref vref ibias_amp idac VDD VDD 0 bias
xopamp rep_c vref bline ibias_amp VDD 0 opamp
xloopcaps rep_c bline 0 loop_caps
xdac b0 b1 b2 b3 b4 b5 b0_n b1_n b2_n b3_n b4_n b5_n rep_c idac VDD 0 dac
xq2bias vb2 VDD 0 q2bias
xsenseref sense ref VDD 0 sense_ref

* the parked comparator's bias diode and its grounding switch, as in the comparator
xcompdiode ibias_comp ibias_comp 0 0 sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomppark ibias_comp VDD 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC switch gates, each through the output resistance of a level shifter's inverter
vbit0 b0_src 0 0
vbit1 b1_src 0 0
vbit2 b2_src 0 0
vbit3 b3_src 0 0
vbit4 b4_src 0 0
vbit5 b5_src 0 0
vbitn0 b0n_src 0 0
vbitn1 b1n_src 0 0
vbitn2 b2n_src 0 0
vbitn3 b3n_src 0 0
vbitn4 b4n_src 0 0
vbitn5 b5n_src 0 0
rbit0 b0_src b0 5k
rbit1 b1_src b1 5k
rbit2 b2_src b2 5k
rbit3 b3_src b3 5k
rbit4 b4_src b4 5k
rbit5 b5_src b5 5k
rbitn0 b0n_src b0_n 5k
rbitn1 b1n_src b1_n 5k
rbitn2 b2n_src b2_n 5k
rbitn3 b3n_src b3_n 5k
rbitn4 b4n_src b4_n 5k
rbitn5 b5n_src b5_n 5k

.save v(amp) v(src) v(RFIN) v(RFOUT) v(VCC) v(VDD) v(IREF) i(vcc) i(vdd) v(bline) v(vb2)
+ v(xcore.xfinger01_mid)

.csparam vdd_cs = {vdd}
.csparam run_time_cs = {run_time}
.csparam iq_target_cs = {iq_target}

* Start from zero with the rails ramping, then stop at each trial of the code search.
.control
set num_threads=1
stop when time = 2.5u
stop when time = 3u
stop when time = 3.5u
stop when time = 4u
stop when time = 4.5u
stop when time = 5u
stop when time = 5.5u
tran 1n $&run_time_cs uic

* Search the code as the SAR does, but against the bank current itself: keep each trial bit while the
* current lies below the target. Each trial holds 0.5 us, over three times the bias settling time.
let code_value = 0
let code_bit = 5
while code_bit >= 0
  let code_trial = code_value + 2^code_bit
  let code_index = 0
  while code_index <= 5
    let code_on = floor(code_trial/2^code_index) - 2*floor(code_trial/2^(code_index+1))
    let code_level = vdd_cs*code_on
    let code_level_n = vdd_cs*(1 - code_on)
    alter vbit$&code_index dc = $&code_level
    alter vbitn$&code_index dc = $&code_level_n
    let code_index = code_index + 1
  end
  resume
  let code_icc = -i(vcc)[length(time) - 1]
  if code_icc < iq_target_cs
    let code_value = code_trial
  end
  let code_bit = code_bit - 1
end

* apply the final code
let code_index = 0
while code_index <= 5
  let code_on = floor(code_value/2^code_index) - 2*floor(code_value/2^(code_index+1))
  let code_level = vdd_cs*code_on
  let code_level_n = vdd_cs*(1 - code_on)
  alter vbit$&code_index dc = $&code_level
  alter vbitn$&code_index dc = $&code_level_n
  let code_index = code_index + 1
end
echo "code = $&code_value"

* run the drive staircase
resume

* hand the record to the model bench
let icc = -i(vcc)
let idd = -i(vdd)
let iiref = 50e-6 - v(IREF)/50e6
let vcc = v(VCC)
let vdd = v(VDD)
let viref = v(IREF)
let rfin = v(RFIN)
let rfout = v(RFOUT)
let src = v(src)
let amp = v(amp)
let bline = v(bline)
let vb2 = v(vb2)
let q1c = v(xcore.xfinger01_mid)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata table.dat amp src rfin rfout bline vb2 q1c icc idd iiref vcc vdd viref
.endc

* Transmit record

* Hand the supplies, the drive and the bias nodes to the measurement script.
* A deck may name more vectors in the variable record_extra.
.control
let icc = -i(vcc)
let idd = -i(vdd)
let iddl = -i(vddl)
let iiref = 50e-6 - v(IREF)/50e6
let vcc = v(VCC)
let vdd = v(VDD)
let vddl = v(VDDL)
let viref = v(IREF)
let rfin = v(RFIN)
let rfout = v(RFOUT)
let src = v(src)
let amp = v(amp)
set wr_singlescale
* 13 digits, since the fine windows' pilot and the gate edges leave steps under 0.1 ps at 10 us
set numdgt=12
set wr_vecnames
wrdata transmit.dat amp src rfin rfout bline vb2 q1c col icc idd iddl iiref vcc vdd vddl viref $record_extra
shell sh $ROOT/benches/cpu_time.sh
.endc

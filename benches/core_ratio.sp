core_ratio: sense current over bank current at the quiescent point

.include $ROOT/circuits/input_network.spice
.include $ROOT/circuits/output_network.spice
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/q2bias.spice
.include $ROOT/circuits/sense_ref.spice

vcc VCC 0 {vdd}
vdd VDD 0 {vdd}

* Sweep the bias line through a 100 ohm source resistance
vbias DRIVE 0 0.9
rdrive DRIVE BLINE 100

* Hold the replica collector where the loop holds it
vrep REPHOLD 0 {0.72*vdd}
rrep REPHOLD REP_C 1k

* Terminate the RF ports, so the core sees its real input and output networks
rsource RFIN 0 50
rload RFOUT 0 50
xinput RFIN RFB 0 input_network
xoutput COL RFOUT VCC 0 output_network

* Take the cascode bias and the sense load from their own blocks
xq2bias VB2 VDD 0 q2bias
xsenseref SENSEMETER REF VDD 0 sense_ref
vsense SENSEMETER SENSE 0

xcore COL RFB BLINE VB2 REP_C SENSE 0 core

.control
set num_threads=1
save i(vcc) i(vsense) v(DRIVE)
dc vbias 0.5 1.1 1m
let ibank = -i(vcc)
let isense = i(vsense)
meas dc isense_at find isense when ibank=5.5m
meas dc vdrive_at find v(DRIVE) when ibank=5.5m

* refuse a sweep that does not cross the quiescent current
if ibank[0] > 5.5m
  echo "core_ratio: the bank draws over 5.5 mA at the start of the sweep"
  quit 1
end
if ibank[length(ibank) - 1] < 5.5m
  echo "core_ratio: the bank stays under 5.5 mA over the whole sweep"
  quit 1
end

let ratio = isense_at/5.5m
let isense_ma = isense_at*1e3
echo "sense_ratio = $&ratio"
echo "isense_ma = $&isense_ma"
echo "vdrive_v = $&vdrive_at"
.endc
.end

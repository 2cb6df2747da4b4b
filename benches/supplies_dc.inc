* Bench supplies for small-signal benches

* Hold the rails steady, because the operating point by transient reads a ramp at its start.
vcc VCC 0 {vdd}
vdd VDD 0 {vdd}
vddl VDDL 0 {vlogic}

* leak every node to ground
* The extracted core holds small poly islands of the resistor cells that are tied down only by 1e15 ohm, and
* their conductance falls under the pivot tolerance. Newton then meets a singular matrix and the operating point
* falls back to a transient one that did not end at ss, 1.8 V and 85 C. 1 Tohm is 1 pA a volt on every node.
.options rshunt=1e12

* reference current from a Norton source
.param iref_ohm = 50meg
iref 0 IREF 50u
rnorton IREF 0 {iref_ohm}

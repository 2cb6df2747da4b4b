* Bench supplies for small-signal benches

* Hold the rails steady, because the operating point by transient reads a ramp at its start.
vcc VCC 0 {vdd}
vdd VDD 0 {vdd}
vddl VDDL 0 {vlogic}

* reference current from a Norton source
.param iref_ohm = 50meg
iref 0 IREF 50u
rnorton IREF 0 {iref_ohm}

* Bench supplies and reference

* ramp the rails from zero, so every bench starts as the chip powers up
vcc VCC 0 dc {vdd} pwl(0 0 1u {vdd})
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vddl VDDL 0 dc {vlogic} pwl(0 0 1u {vlogic})

* reference current from a Norton source
.param iref_ohm = 50meg
iref 0 IREF dc 50u pwl(0 0 1u 50u)
rnorton IREF 0 {iref_ohm}

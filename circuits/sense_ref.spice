* Sense load and reference resistor

.subckt sense_ref sense ref vdd vss

* sense load
xrsense vdd sense vss rsil w=2u l=62u b=0      ; 219 ohm drops 0.30 V at 1.375 mA

* reference resistor
xrref vdd ref vss rsil w=2u l=1744u b=0        ; 6.05 kohm puts the threshold 0.5 % above 5.5 mA, so the SAR ends centred

* estimated wire loads
cwire_sense sense vss 0.05p                    ; 100 um of sense line to the comparator at 0.5 fF/um
cwire_ref ref vss 0.05p                        ; 100 um of reference line at 0.5 fF/um

.ends sense_ref

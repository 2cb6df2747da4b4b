* Bias line amplifier

.subckt opamp inp inn out ibias vdd vss

* mirror the bias current
xmb ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA diode, low density keeps the tails saturated at 1.8 V
xmbp pbias ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA into the PMOS diode
xmpb pbias pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u ; PMOS reference diode, 1:15 to the fold source
xmbc pcas ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA for the cascode gate
xmpc pcas pcas vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 0.45 V of overdrive at 10 uA puts the cascode gate low enough that the fold source keeps 0.3 V of V_DS at slow, 85 C and 1.8 V

* steer the split tail
xmt1 s1 ibias vss vss sg13_hv_nmos w=64u l=2u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u ; 80 uA tail half, so that a full 0.15 mA step of the load steers only 15 uA of it
xmt2 s2 ibias vss vss sg13_hv_nmos w=64u l=2u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u ; 80 uA tail half
xm1 fold inp s1 vss sg13_hv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; wide so the tail keeps headroom at 0.72*VDD
xm2 vdd inn s2 vss sg13_hv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; matched to xm1
xrs s1 s2 vss rppd w=1u l=18u b=0 ; 4.7 kohm of the pair's 7.5 kohm, so the crossover follows the resistor more than the pair's 1/gm

* fold the input current
xmp fold pbias vdd vdd sg13_hv_pmos w=360u l=1u ng=45 as=122.4p ad=122.4p ps=750.6u pd=750.6u ; 150 uA, above the 105 uA that xm1 carries at twice the largest base current
xmcas gate pcas fold vdd sg13_hv_pmos w=160u l=0.5u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; folding cascode, wide for 0.17 V of V_DSsat: with the fold source it must fit under the output diode's V_SG, 0.59 V at fast and 85 C
xmn gate ibias vss vss sg13_hv_nmos w=68.8u l=2u ng=8 as=23.4p ad=23.4p ps=143.0u pd=143.0u ; 86 uA, so that the pair rests 4 uA off balance and the replica collector about 40 mV under vref, which the DAC's margin keeps when a load lifts it

* drive the bias line through a 1:10 mirror
* The output current is ten times the diode's, whatever its level, so the loop gain does not rise with the
* rectified base current as a voltage-driven gate would. The diode holds the gate pole above 30 MHz.
xmr gate gate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; 12 uA quiescent, 1:10 to the output device
xmo out gate vdd vdd sg13_hv_pmos w=200u l=0.5u ng=20 as=68p ad=68p ps=413.6u pd=413.6u ; 0.12 mA quiescent, and 0.64 mA of load at the pair's limit (slow, 85 C) against the 0.135 mA of base current that stress draws
xms out ibias vss vss sg13_hv_nmos w=80u l=2u ng=10 as=27.2p ad=27.2p ps=166.8u pd=166.8u ; 100 uA standing pull-down keeps the diode, and so the gate pole, up when the base current is small

.ends opamp

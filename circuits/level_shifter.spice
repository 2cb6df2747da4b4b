* Logic to supply level shifter

.subckt level_shifter in out out_n vddl vdd vss

* pull out_n down against a weak load
* The load's gate sits on vss, so the stage has one DC solution. A cross-coupled latch has two, and the
* whole macro then found no operating point. With the input high the stage draws 1.3 to 3.9 uA from
* vdd over the corners. The input drives the pull-down directly, so vddl is not used inside.
xmpull out_n in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers the load by far at vlogic = 1.08 V, out_n low within 20 mV
xmload out_n vss vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and narrow for the static current, still lifts a bit-5 switch gate within 35 ns

* restore the true output on vdd
xminvn out out_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a DAC switch gate
xminvp out out_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

.ends level_shifter

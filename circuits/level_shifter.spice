* Logic to supply level shifter

.subckt level_shifter in out out_n vddl vdd vss

* invert the input on the logic rail
xminvn in_n in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one pull-down gate
xminvp in_n in vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

* steer a mirror instead of a latch
* A cross-coupled latch has two DC solutions, so operating points of the whole macro failed to converge. The mirror has one.
xmpull1 mirror in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns the mirror on when in is high
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long diode holds the static current near 10 uA
xmcopy swing mirror vdd vdd sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the diode, so it wins against nothing and pulls swing up fast
xmpull2 swing in_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls swing low when in is low

* buffer both outputs
xmbuf1n out_n swing vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a DAC switch gate
xmbuf1p out_n swing vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
xmbuf2n out out_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the first buffer
xmbuf2p out out_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

.ends level_shifter

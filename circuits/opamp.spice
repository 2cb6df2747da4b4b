* Bias line amplifier

.subckt opamp inp inn out ibias vdd vss

* mirror the bias current
xmb ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA diode, low density keeps the tails saturated at 1.8 V
xmbp pbias ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA into the PMOS diode
xmpb pbias pbias vdd vdd sg13_hv_pmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u ; PMOS reference diode, 1:7 to the fold source
xmbc pcas ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 10 uA for the cascode gate
xmpc pcas pcas vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 0.45 V of overdrive at 10 uA puts the cascode gate low enough that the fold source keeps 0.3 V of V_DS at slow, 85 C and 1.8 V

* steer the split tail
xmt1 s1 ibias vss vss sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=8.16p ps=49u pd=49u ; 30 uA tail half
xmt2 s2 ibias vss vss sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=8.16p ps=49u pd=49u ; 30 uA tail half
xm1 fold inp s1 vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=83u pd=83u ; wide so the tail keeps headroom at 0.72*VDD
xm2 vdd inn s2 vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=83u pd=83u ; matched to xm1
xrs s1 s2 vss rppd w=1u l=19u b=0 ; 5 kohm degeneration sets the quiescent transconductance

* fold the input current
xmp fold pbias vdd vdd sg13_hv_pmos w=168u l=1u ng=12 as=57.1p ad=57.1p ps=344.2u pd=344.2u ; 70 uA, above the full tail; wide for 0.18 V of V_DSsat
xmcas gate pcas fold vdd sg13_hv_pmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u ; folding cascode, wide for 0.17 V of V_DSsat: with the fold source it must fit under the output device's V_SG
xmn gate ibias vss vss sg13_hv_nmos w=36u l=2u ng=2 as=12.2p ad=12.2p ps=73u pd=73u ; 45 uA, 5 uA over the balanced fold

* expand the output drive
xmr drive drive vdd vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34p ad=34p ps=210u pd=210u ; 1:2 reference diode of the output device
xrd drive gate vss rppd w=1u l=65u b=0 ; 17 kohm adds gate swing as the drive current rises

* drive the bias line
xmo out gate vdd vdd sg13_hv_pmos w=200u l=0.5u ng=20 as=68p ad=68p ps=420u pd=420u ; sources 3 mA of rectified base current
xms out ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; 5 uA pull-down

* add the slow helper
xrh gate hgate vss rppd w=0.5u l=385u b=0 ; 200 kohm keeps the helper out of the loop crossover. rppd, because rhigh here stalled the operating point
xch1 hgate vdd cap_cmim w=58u l=58u ; 5 pF
xch2 hgate vdd cap_cmim w=58u l=58u ; 5 pF, with the helper gate the pole is near 70 kHz
xmh out hgate vdd vdd sg13_hv_pmos w=400u l=0.5u ng=40 as=136p ad=136p ps=840u pd=840u ; triples the DC source current at the same gate swing

.ends opamp

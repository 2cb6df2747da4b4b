* Trim comparator

.subckt comparator inp inn out ibias park park_n vddl vdd vss

* bias mirror
xmbias ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low Vdsat, the tails keep 0.45 V at 1.8 V and -40 C
xmtaila taila ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA, 1:1 with the diode
xmtailb tailb ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA
xmtailc tailc ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA
xmsink second ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA

* first preamplifier
* Both inputs sit only 0.2 to 0.35 V below vdd, which leaves no room for a PMOS pair and its tail, so the pair is NMOS.
* Resistor loads hold the gain near 6 and the pole near 8 MHz, so a large overdrive in one trial is forgotten by the next.
xmai an inp taila vss sg13_hv_nmos w=60u l=5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; 300 um2 gives 0.57 mV sigma
xman ap inn taila vss sg13_hv_nmos w=60u l=5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; same as its partner
xrap vdd ap vss rppd w=0.5u l=154u b=0 ; 80 kohm drops 0.4 V at 5 uA
xran vdd an vss rppd w=0.5u l=154u b=0 ; same as its partner

* second preamplifier
xmbp bn ap tailb vss sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 1.2 mV sigma, 0.2 mV at the input
xmbn bp an tailb vss sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; same as its partner
xrbp vdd bp vss rppd w=0.5u l=154u b=0 ; 80 kohm
xrbn vdd bn vss rppd w=0.5u l=154u b=0 ; same as its partner

* gain stage to a single end
xmcn mirror bn tailc vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA per side
xmcp first bp tailc vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as its partner
xmload1 mirror mirror vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low Vgs keeps the pair saturated at 1.8 V
xmload2 first mirror vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as the diode

* rail-to-rail stage
xmgain second first vdd vdd sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; twice a load device for 10 uA

* output inverters on the logic rail
xminv1n third second vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate takes the full vdd swing
xminv1p third second vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for a mid-rail threshold
xminv2n out third vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the logic input
xminv2p out third vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS

* park while the macro transmits
* Grounding the diode turns off every tail and the sink. Every node that would then carry only leakage
* is held at a rail instead, so the parked state settles within nanoseconds and an operating point taken
* from a transient finds it: the tails, the mirror and the gain stage's input at vdd (both pairs and the
* gain stage's PMOS off) and its output at ground, so both inverters rest and out stays low.
xmparkd ibias park vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; under 25 mV against the whole 10 uA feed, a few fF on the diode
xmparka taila park_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the tails up against leakage alone
xmparkb tailb park_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparkc tailc park_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparkm mirror park_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparkf first park_n vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparko second park vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator

* Reference mirrors

.subckt bias iref ibias_comp isink_ref vref ibias_amp isink_dac park vdd vss

* take the reference
xmd iref iref vss vss sg13_hv_nmos w=100u l=5u ng=5 as=34p ad=34p ps=210u pd=210u ; five 10 uA units, 500 um2 for the trim reference

* sink the trim reference
xmr rcas iref vss vss sg13_hv_nmos w=100u l=5u ng=5 as=34p ad=34p ps=210u pd=210u ; 1:1 copy of the diode, 500 um2
xmrc isink_ref ncas rcas vss sg13_hv_nmos w=100u l=1u ng=5 as=34p ad=34p ps=210u pd=210u ; holds the copy at the diode's own drain voltage

* bias the cascode gate from two stacked diodes
* A diode copy under the stack would fight the PMOS feed and leave its drain, and so the copy's V_DS, to the
* mismatch of two currents. Two diodes put the copy's drain at the reference diode's own V_GS.
xmk1 nk nk vss vss sg13_hv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=41u pd=41u ; same density as the reference diode
xmk2 ncas ncas nk vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=41u pd=41u ; same density as the cascode
xmk3 ncas pgate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21u pd=21u ; 10 uA feed

* feed the DAC diode
xmdac isink_dac iref vss vss sg13_hv_nmos w=100u l=5u ng=5 as=34p ad=34p ps=210u pd=210u ; 50 uA into the DAC diode

* source the block bias currents
xmpn pgate iref vss vss sg13_hv_nmos w=40u l=5u ng=2 as=13.6p ad=13.6p ps=82u pd=82u ; two units, 20 uA
xmpd pgate pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=42u pd=42u ; 20 uA diode, 10 uA per 10u/2u unit
xmpa ibias_amp pgate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21u pd=21u ; 10 uA into the amplifier diode
xmpc ibias_comp pgate feed_comp vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21u pd=21u ; 10 uA into the comparator diode

* cut the comparator feed while parked
* The switch sits in the source, so the drop that it adds at 10 uA takes V_GS from the copy. It is wide for
* that reason. While it is off, the copy's source is grounded, because through leakage alone it would take
* milliseconds to settle and an operating point taken from a transient would not find it.
xmpcs feed_comp park vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; 40u holds the drop near 2 mV at 10 uA, which costs the copy under 2 % of its current
xmpcg feed_comp park vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks only the off switch's leakage

* divide the replica collector reference
xrt vdd vref vss rppd w=1u l=107.4u b=0 ; 28 kohm
xrb vref vss vss rppd w=1u l=276.6u b=0 ; 72 kohm, vref = 0.72*VDD at 20 uA
xcr vref vss cap_cmim w=20u l=20u ; 0.6 pF holds vref against gate kick

.ends bias

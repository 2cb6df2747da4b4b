* Replica current trim DAC

.subckt dac b0 b1 b2 b3 b4 b5 b0_n b1_n b2_n b3_n b4_n b5_n out iin vdd vss

* take the reference
xmd iin iin vdd vdd sg13_hv_pmos w=116u l=2.4u ng=29 as=39.4p ad=39.4p ps=251.7u pd=251.7u ; 29 units of 4u/2.4u take the 50 uA reference, one unit is 1.72 uA; wide units keep V_DSsat near 0.25 V, so 0.5 V of compliance at 1.8 V holds them saturated

* source the fixed part
xmf0 sf iin vdd vdd sg13_hv_pmos w=272u l=2.4u ng=68 as=92.5p ad=92.5p ps=590.2u pd=590.2u ; 68 units give 0.68 of the nominal 172 uA
xsf out vss sf vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=10.9p ad=10.9p ps=66.72u pd=66.72u ; always on, 32u for 68 units, about 0.5u a unit as in the switches of bits 3 to 5, so the sources see about the same drop

* steer bit 0
xmu0 s0 iin vdd vdd sg13_hv_pmos w=4u l=2.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 unit of 4u/2.4u
xso0 out b0_n s0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steers the bit to the replica
xsd0 vss b0 s0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dumps the bit to keep its source settled

* steer bit 1
xmu1 s1 iin vdd vdd sg13_hv_pmos w=8u l=2.4u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; 2 units of 4u/2.4u
xso1 out b1_n s1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steers the bit to the replica
xsd1 vss b1 s1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dumps the bit to keep its source settled

* steer bit 2
xmu2 s2 iin vdd vdd sg13_hv_pmos w=16u l=2.4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 4 units of 4u/2.4u
xso2 out b2_n s2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steers the bit to the replica
xsd2 vss b2 s2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dumps the bit to keep its source settled

* steer bit 3
xmu3 s3 iin vdd vdd sg13_hv_pmos w=32u l=2.4u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u ; 8 units of 4u/2.4u
xso3 out b3_n s3 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; steers the bit to the replica
xsd3 vss b3 s3 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dumps the bit to keep its source settled

* steer bit 4
xmu4 s4 iin vdd vdd sg13_hv_pmos w=64u l=2.4u ng=16 as=21.8p ad=21.8p ps=138.9u pd=138.9u ; 16 units of 4u/2.4u
xso4 out b4_n s4 vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; steers the bit to the replica
xsd4 vss b4 s4 vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; dumps the bit to keep its source settled

* steer bit 5
xmu5 s5 iin vdd vdd sg13_hv_pmos w=128u l=2.4u ng=32 as=43.5p ad=43.5p ps=277.8u pd=277.8u ; 32 units of 4u/2.4u
xso5 out b5_n s5 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; steers the bit to the replica
xsd5 vss b5 s5 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; dumps the bit to keep its source settled

.ends dac

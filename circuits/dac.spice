* Replica current trim DAC

.subckt dac b0 b1 b2 b3 b4 b5 b0_n b1_n b2_n b3_n b4_n b5_n out iin vdd vss

* take the reference
xmd iin iin vdd vdd sg13_hv_pmos w=58u l=2.4u ng=29 as=19.7p ad=19.7p ps=136u pd=136u ; 29 units take the 50 uA reference, one unit is 1.72 uA

* source the fixed part
xmf0 sf iin vdd vdd sg13_hv_pmos w=136u l=2.4u ng=68 as=46.2p ad=46.2p ps=318u pd=318u ; 68 units give 0.68 of the nominal 172 uA
xsf out vss sf vdd sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u ; always on, matches the bit switch drop

* steer bit 0
xmu0 s0 iin vdd vdd sg13_hv_pmos w=2u l=2.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit of 2u/2.4u
xso0 out b0_n s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steers the bit to the replica
xsd0 vss b0 s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dumps the bit to keep its source settled

* steer bit 1
xmu1 s1 iin vdd vdd sg13_hv_pmos w=4u l=2.4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 2 units of 2u/2.4u
xso1 out b1_n s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steers the bit to the replica
xsd1 vss b1 s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dumps the bit to keep its source settled

* steer bit 2
xmu2 s2 iin vdd vdd sg13_hv_pmos w=8u l=2.4u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u ; 4 units of 2u/2.4u
xso2 out b2_n s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steers the bit to the replica
xsd2 vss b2 s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dumps the bit to keep its source settled

* steer bit 3
xmu3 s3 iin vdd vdd sg13_hv_pmos w=16u l=2.4u ng=8 as=5.44p ad=5.44p ps=37.4u pd=37.4u ; 8 units of 2u/2.4u
xso3 out b3_n s3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steers the bit to the replica
xsd3 vss b3 s3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dumps the bit to keep its source settled

* steer bit 4
xmu4 s4 iin vdd vdd sg13_hv_pmos w=32u l=2.4u ng=16 as=10.9p ad=10.9p ps=74.9u pd=74.9u ; 16 units of 2u/2.4u
xso4 out b4_n s4 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; steers the bit to the replica
xsd4 vss b4 s4 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dumps the bit to keep its source settled

* steer bit 5
xmu5 s5 iin vdd vdd sg13_hv_pmos w=64u l=2.4u ng=32 as=21.8p ad=21.8p ps=150u pd=150u ; 32 units of 2u/2.4u
xso5 out b5_n s5 vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; steers the bit to the replica
xsd5 vss b5 s5 vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u ; dumps the bit to keep its source settled

.ends dac

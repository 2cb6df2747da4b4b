* Cascode base bias

.subckt q2bias vb2 vdd vss

* feed from the rail
xrf vdd vb2 vss rppd w=8u l=17.5u b=0 ; 580 ohm, 0.6 mA at 1.8 V and -40 C leaves room for 0.3 mA of load

* multiply the VBE
xq vb2 nb vss vss npn13G2 Nx=2 ; 0.2 to 1.5 mA, low impedance in both directions
xra vb2 na vss rsil w=0.5u l=40u b=0 ; 0.57 kohm of rsil, its tempco lifts the ratio with temperature so vb2 follows the Q2 peak VBE
xra2 na nb vss rppd w=1u l=6.8u b=0 ; 1.84 kohm, sets the tempco share of rsil
xrb nb vss vss rppd w=1u l=16.6u b=0 ; about 4.4 kohm

* bypass vb2
xc1 vb2 vss cap_cmim w=55u l=55u ; 4.5 pF
xc2 vb2 vss cap_cmim w=55u l=55u ; 4.5 pF

.ends q2bias

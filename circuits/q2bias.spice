* Cascode base bias

.subckt q2bias vb2 vdd vss

* feed from the rail
xrf vdd vb2 vss rppd w=8u l=5.581u b=0 ; 190 ohm, about 3 mA standing at tt, which the multiplier gives up to Q2's bases under drive

* multiply the VBE
xq vb2 nb vss vss npn13G2 Nx=8 ; sinks the feed's standing current at the quiescent point
xra vb2 na vss rsil w=0.5u l=40u b=0 ; 0.57 kohm of rsil, its tempco lifts the ratio with temperature so vb2 follows the Q2 peak VBE
xra2 na nb vss rppd w=1u l=9.015u b=0 ; 2.4 kohm, sets the tempco share of rsil and holds VB2 with the larger multiplier's lower VBE
xrb nb vss vss rppd w=1u l=16.754u b=0 ; about 4.4 kohm
xcb nb vss cap_cmim w=81.6u l=81.6u ; 10 pF holds the multiplier's base at RF, so it stays stiff only at DC and the envelope

* bypass vb2
* Keep the bypass small on purpose, so that VB2 rides partly with the collector through Q2's base-collector
* capacitance. The first network's stiff 9 pF put V_CB at 3.25 V, and 0.94 pF brought it to 2.28 V for 3 dB of Pout.
xc1 vb2 vss cap_cmim w=44.7u l=44.7u ; 3 pF gives 2.79 V for 1 dB of Pout at tt

.ends q2bias

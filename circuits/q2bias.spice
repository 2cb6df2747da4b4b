* Cascode base bias

.subckt q2bias vb2 vdd vss

* feed from the rail
xrf vdd vb2 vss rppd w=8u l=5.581u b=0 ; 190 ohm, stands about 3.5 mA at tt so the multiplier can give up Q2's rectified base current

* multiply the VBE
xq vb2 nb vss vss npn13G2 Nx=8 ; takes the feed's standing current and hands it to Q2's bases under drive
xra vb2 na vss rsil w=0.5u l=40u b=0 ; 0.57 kohm of rsil, its tempco lifts the ratio with temperature so vb2 follows the Q2 peak VBE
xra2 na nb vss rppd w=1u l=9.015u b=0 ; 2.4 kohm, sets the tempco share of rsil and holds VB2 with the larger multiplier's lower VBE
xrb nb vss vss rppd w=1u l=16.754u b=0 ; about 4.4 kohm
xcb nb vss cap_cmim w=81.6u l=81.6u ; 10 pF holds the multiplier's base at RF, so it stays stiff only at DC and the envelope

* bypass vb2
* Keep the bypass small on purpose. VB2 then rides with the collector through Q2's base-collector capacitance,
* while a stiff 9 pF bypass let Q2's bases draw 2.6 mA and gave 3.3 V of V_CB.
xc1 vb2 vss cap_cmim w=25u l=25u ; 0.94 pF

.ends q2bias

* Input network

.subckt input_network rfin rfb vss

* termination
xrterm rfin vss vss rppd w=10u l=1.85u b=0     ; 55 ohm, sets about 50 ohm with the bank branch in parallel

* DC block
xcblock rfin rfb cap_cmim w=20u l=20u          ; 0.6 pF, its 110 ohm against the bank branch sets the stage drive

* bus bleed
xrbleed rfb vss vss rppd w=1u l=7.4u b=0       ; 2 kohm gives the RF bus a DC path and damps it at low frequency

.ends input_network

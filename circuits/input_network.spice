* Input network

.subckt input_network rfin rfb vss

* match into the bank
* The series resistor sets the gain, so the stage reaches its knee near 0 dBm at the 1.8 V corners.
* It also carries the bus's DC path, through the coil and the damper to ground.
xlseries rfin m1 coil l=6.4n                   ; off-chip
xcshunt m1 vss cap_cmim w=17.7u l=17.7u        ; 0.47 pF
xrseries m1 rfb vss rppd w=10u l=8.3u b=0      ; 220 ohm

* damping away from f0
xrdamp rfin d1 vss rppd w=10u l=1.65u b=0      ; 50 ohm across RFIN below and above the band
xldamp d1 vss coil l=4.5n                      ; off-chip, with 0.95 pF an open circuit at f0
xcdamp d1 vss cap_cmim w=25.1u l=25.1u         ; 0.95 pF

.ends input_network

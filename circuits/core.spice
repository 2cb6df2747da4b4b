* Cascode core

.subckt core col rfb bline vb2 rep_c sense vss

* Q1 and Q2 fingers with their sense slivers
xfinger01 col rfb bline vb2 sense_tap vss core_finger ; sliver and finger side by side
xfinger02 col rfb bline vb2 sense_tap vss core_finger ; repeated, never m=, so each draws its own mismatch
xfinger03 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger04 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger05 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger06 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger07 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger08 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger09 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger10 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger11 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger12 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger13 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger14 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger15 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger16 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger17 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger18 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger19 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger20 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger21 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger22 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger23 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger24 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger25 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger26 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger27 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger28 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger29 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger30 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger31 col rfb bline vb2 sense_tap vss core_finger ; repeated
xfinger32 col rfb bline vb2 sense_tap vss core_finger ; repeated

* sense cascode
xqsense sense vb2 sense_tap vss npn13G2 Nx=10  ; largest single device, 137 uA per unit at 1.375 mA

* replica
xqrep1 rep_c rbase1 vss vss npn13G2 Nx=1       ; sliver density, 43 uA each
xqrep2 rep_c rbase2 vss vss npn13G2 Nx=1       ; sliver density, 43 uA each
xqrep3 rep_c rbase3 vss vss npn13G2 Nx=1       ; sliver density, 43 uA each
xqrep4 rep_c rbase4 vss vss npn13G2 Nx=1       ; sliver density, 43 uA each
xrrep1 bline rbase1 vss rppd w=1u l=50u b=0    ; four times the finger ballast
xrrep2 bline rbase2 vss rppd w=1u l=50u b=0    ; four times the finger ballast
xrrep3 bline rbase3 vss rppd w=1u l=50u b=0    ; four times the finger ballast
xrrep4 bline rbase4 vss rppd w=1u l=50u b=0    ; four times the finger ballast

* emitter return
* Every emitter reaches the ground rail on straps 47 um long, on Metal4 except under the coupling
* caps, where they drop to Metal2. That is 0.40 ohm a column at 88 mohm/sq, about 13 mohm for the
* 32 finger columns in parallel. The rail is 10 um of Metal4 to TopMetal2 (5.9 mohm/sq together),
* 0.43 ohm end to end, which adds 36 mohm on average when the level above grounds it at its centre
* only, so the rail is meant to be strapped along its length.

.ends core

* One Q1 finger with its cascode finger and sense sliver
.subckt core_finger col rfb bline vb2 sense_tap vss

* cascode pair
xq1 mid base vss vss npn13G2 Nx=4              ; 172 uA quiescent and 1.3 mA peak per finger
xq2 col vb2 mid vss npn13G2 Nx=4               ; same density as Q1, keeps Q1's V_CE near 0.5 V

* base coupling and ballast
xcin rfb base cap_cmim w=18.2u l=18.2u         ; 0.5 pF, 130 ohm against the 3.2 kohm base feed
xrb bline base vss rppd w=1u l=12.3u b=0       ; 3.2 kohm, the 32 ballasts put 100 ohm across the input

* sense sliver
* The 50 um ballasts are drawn as four 12.5 um segments in series, which LVS merges.
xqs sense_tap sbase vss vss npn13G2 Nx=1       ; quarter of the finger, 43 uA
xrbs bline sbase vss rppd w=1u l=50u b=0       ; four times the finger ballast, so both drop the same

.ends core_finger

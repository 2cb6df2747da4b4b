* Cascode core

.subckt core col rfb bline vb2 rep_c sense vss

* Q1 and Q2 fingers with their sense slivers
xfinger01 col rfb bline vb2 sense_tap emitter vss core_finger ; sliver and finger side by side
xfinger02 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated, never m=, so each draws its own mismatch
xfinger03 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger04 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger05 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger06 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger07 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger08 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger09 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger10 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger11 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger12 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger13 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger14 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger15 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger16 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger17 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger18 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger19 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger20 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger21 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger22 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger23 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger24 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger25 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger26 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger27 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger28 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger29 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger30 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger31 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated
xfinger32 col rfb bline vb2 sense_tap emitter vss core_finger ; repeated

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
* The bank emitters share one metal return to the ground pad, so its resistance is kept as an estimate.
rreturn emitter vss 0.02                       ; 400 um of wide top metal

* estimated wire loads
cwire_col col vss 0.2p                         ; 400 um of collector bus at 0.5 fF/um
cwire_rfb rfb vss 0.2p                         ; 400 um of RF bus at 0.5 fF/um
cwire_bline bline vss 0.1p                     ; 400 um of bias line at 0.25 fF/um
cwire_vb2 vb2 vss 0.2p                         ; 400 um of cascode base bus at 0.5 fF/um
cwire_emitter emitter vss 0.2p                 ; 400 um of emitter return at 0.5 fF/um

.ends core

* One Q1 finger with its cascode finger and sense sliver
.subckt core_finger col rfb bline vb2 sense_tap emitter vss

* cascode pair
xq1 mid base emitter vss npn13G2 Nx=4          ; 172 uA quiescent and 1.3 mA peak per finger
xq2 col vb2 mid vss npn13G2 Nx=4               ; same density as Q1, keeps Q1's V_CE near 0.5 V

* base coupling and ballast
xcin rfb base cap_cmim w=18.2u l=18.2u         ; 0.5 pF, 130 ohm against the 3.2 kohm base feed
xrb bline base vss rppd w=1u l=12.3u b=0       ; 3.2 kohm, the 32 ballasts put 100 ohm across the input

* sense sliver
xqs sense_tap sbase emitter vss npn13G2 Nx=1   ; quarter of the finger, 43 uA
xrbs bline sbase vss rppd w=1u l=50u b=0       ; four times the finger ballast, so both drop the same

.ends core_finger

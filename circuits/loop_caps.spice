* Bias loop capacitors

.subckt loop_caps rep_c bline vss

* Miller capacitor
xcmiller1 rep_c bline cap_cmim w=57.7u l=57.7u ; three of 5 pF make 15 pF: 3.1 to 3.4 MHz and 61 to 63 deg at tt
xcmiller2 rep_c bline cap_cmim w=57.7u l=57.7u ; second 5 pF
xcmiller3 rep_c bline cap_cmim w=57.7u l=57.7u ; third 5 pF

* bias line bypass
xcbypass bline vss cap_cmim w=73u l=73u        ; 8 pF, 8 ohm at f0 against the 100 ohm of the ballasts

* estimated wire loads
cwire_rep_c rep_c vss 0.05p                    ; 100 um of replica collector line at 0.5 fF/um

.ends loop_caps

* Bias loop capacitors

.subckt loop_caps rep_c bline vss

* Miller capacitor with its zero-nulling resistor
xrzero rep_c miller vss rppd w=4u l=2.4u b=0   ; 173 ohm, near 1/gm of the four replicas at 85 C, cancels the right-half-plane zero that 45 pF would put near 20 MHz
xcmiller1 miller bline cap_cmim w=57.7u l=57.7u ; nine of 5 pF make 45 pF: 3.2 to 5.7 MHz with the op-amp's 1.2 to 1.55 mS, and a load step of 0.15 mA lifts the replica collector by only about 0.1 V
xcmiller2 miller bline cap_cmim w=57.7u l=57.7u ; second 5 pF
xcmiller3 miller bline cap_cmim w=57.7u l=57.7u ; third 5 pF
xcmiller4 miller bline cap_cmim w=57.7u l=57.7u ; fourth 5 pF
xcmiller5 miller bline cap_cmim w=57.7u l=57.7u ; fifth 5 pF
xcmiller6 miller bline cap_cmim w=57.7u l=57.7u ; sixth 5 pF
xcmiller7 miller bline cap_cmim w=57.7u l=57.7u ; seventh 5 pF
xcmiller8 miller bline cap_cmim w=57.7u l=57.7u ; eighth 5 pF
xcmiller9 miller bline cap_cmim w=57.7u l=57.7u ; ninth 5 pF

* bias line bypass
xcbypass bline vss cap_cmim w=73u l=73u        ; 8 pF, 8 ohm at f0 against the 100 ohm of the ballasts

* estimated wire loads
cwire_rep_c rep_c vss 0.05p                    ; 100 um of replica collector line at 0.5 fF/um
cwire_miller miller vss 0.1p                   ; 200 um of line across the 3 by 3 capacitor array at 0.5 fF/um

.ends loop_caps

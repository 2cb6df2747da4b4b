* Trapped output network

.subckt output_network col rfout vcc vss

* choke
xchoke vcc col coil l=1.81n                ; resonates the traps' 2.5 pF and the bank's 0.53 pF at f0, leaving the match's shunt C

* collector traps
xl2f col t2 coil l=1.0n                    ; 2f0 trap coil as specified
xc2f t2 vss cap_cmim w=26.53u l=26.53u     ; 1.06 pF with perimeter
xl3f col t3 coil l=0.5n                    ; 3f0 trap coil as specified
xc3f t3 vss cap_cmim w=25.05u l=25.05u     ; 0.945 pF with perimeter

* series arm
xl2 col s1 coil l=4.5n                     ; series arm of the pi, sized up for H2 rejection with detuned traps
xcb s1 rfout cap_cmim w=39.44u l=39.44u    ; 2.34 pF takes back the collector damper's susceptance at f0

* collector damper
* The trap coils and the choke ring with the bank capacitance near 6f0, where the coil loss is small.
* This branch loads the collector above 3f0 and returns to VCC, so it carries no DC.
xrcdamp col cd1 vss rppd w=12u l=0.65u b=0 ; 20 ohm holds |Z_col| under about 42 ohm from 3.5f0 to 8f0
xlcdamp cd1 vcc coil l=6.08n               ; tank resonant at f0, so the branch costs little at f0
xccdamp cd1 vcc cap_cmim w=21.55u l=21.55u ; 0.7 pF, about 16 ohm at 6f0

* output trap
xlout rfout o1 coil l=2.0n                 ; output trap coil as specified
xcout o1 o2 cap_cmim w=18.78u l=18.78u     ; 0.532 pF, trap at 2f0
xrout o2 vss vss rsil w=10u l=2.7u b=0     ; 2.8 ohm keeps RFOUT off a near-short at the trap resonance, with mu 1.10 or more

* damper
xrdamp rfout d1 vss rppd w=4u l=1.27u b=0  ; 100 ohm loads RFOUT away from f0
xldamp d1 vss coil l=16n                   ; large tank coil keeps the f0 loss low at cap corners
xcdamp d1 vss cap_cmim w=13.26u l=13.26u   ; 0.266 pF tunes the tank to f0

.ends output_network

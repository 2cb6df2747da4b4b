Design failures
===============

Each entry gives what went wrong, its cause and the fix. They are in the order they were met.

Comparator too slow to recover
------------------------------
The first comparator was a five-transistor stage driving a PMOS gain stage. After a trial 20 mV on the
wrong side, its output sat at the rail, and 0.75 mV of input gave about 75 nA into 0.5 pF, so it did not
flip within one 1 µs cycle. Two resistor-loaded NMOS preamplifiers with a gain near 6 and 4 now come ahead of
the high-gain stage, so an overdrive is forgotten in about 20 ns and the decision takes under 0.32 µs at
every corner run.

PMOS comparator input pair
--------------------------
The sense and reference nodes sit 0.2 to 0.35 V below VDD, which leaves a PMOS pair with under 0.15 V of
gate-source voltage. The input pair is NMOS.

Plain folded-cascode op-amp could not source the base current
-------------------------------------------------------------
A folded cascode sources at most its tail current, and the loop limits the op-amp's transconductance to about
0.4 mS for phase margin, so 1 mA of rectified base current would have needed about 2 V at its input. The output
device is now driven by a node whose current grows faster than linearly with the input, and a PMOS helper
twice its size, filtered to 70 kHz, triples the DC current without moving the crossover.

Op-amp gate-node pole
---------------------
With 1 µA in the drive branch, the output device's gate node made a pole near 5 MHz and the loop had 42° of
margin. A 1:2 reference diode and 5 kΩ of source degeneration raised it to about 58°.

rhigh stalled the operating point
---------------------------------
An rhigh resistor in the helper filter stopped the operating point at 2.2 V. It is rppd now.

Q2 bias temperature slope
-------------------------
A plain V_BE multiplier fell 2.5 mV/K, and an all-rsil top resistor was flat. A mixed rsil and rppd top
resistor gives -0.85 mV/K, close to the slope of Q2's V_BE at the current peak.

Output network tuned without the bank
-------------------------------------
The network was first tuned without the 0.53 pF of the Q2 bank and the collector bus, so the collector saw
45 Ω at -19°. The choke went from 2.3 to 1.81 nH, and the network deck now carries the bank capacitance.

Full drive reached the bases
----------------------------
An 8.4 pF DC block passed the whole drive to the bases: 16 dBm came out at 0 dBm of drive, with Q1's V_CE
at 0.07 V and Q2's V_CB at 5.7 V. A 0.6 pF series block now divides the drive against the bank's input, with
a 55 Ω termination at RFIN.

Harmonics from a coarse step
----------------------------
H2 at slow_hot read -47.7 dBc with a 10 ps step and -53.9 dBc with 5 ps. A coarse step makes the harmonics
6 to 14 dB pessimistic, so the transmit record is read with four-point interpolation, and the step in the
benches is left to ngspice's truncation-error control. How close that comes is recorded in the review table.

Latching level shifter broke the operating point
------------------------------------------------
The first level shifter was a cross-coupled latch. Operating points of the whole macro failed in about one
code in five, because the latch has two DC solutions. The shifter is now a current mirror steered by the
input, which has one, at the cost of about 10 µA while its input is high.

Operating point of the whole macro
----------------------------------
Even with the mirror shifter, Newton iteration, gmin stepping and source stepping still failed at some
codes, with the self-heating nodes of the HBTs running to NaN. KLU and a 1 GΩ shunt on every node helped at
some codes and not at others. Every bench therefore starts from zero with the rails ramping over 1 µs, and
searches the code in that transient. The S-parameter and loop benches take their operating point by a 10 µs
transient from zero (ngspice's optran), which converged at every code tried.

Stops left in place
-------------------
The stops that pause the start-up transient at each trial of the code search were still registered when the
AC and S-parameter analyses ran, and ngspice reported that time was no node. The benches delete them after
the search.

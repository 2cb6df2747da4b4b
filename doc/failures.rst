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

Filtered helper left a slow tail
--------------------------------
The helper's gate, filtered through 200 kΩ into 10 pF, made a pole-zero doublet near 70 kHz inside the 3 MHz
loop. After 0.14 mA was drawn from the bias line with no carrier (bias_step, extracted core), the bank current
took 0.48 to 2.06 µs to stay within 0.05 % of its final value, and with the helper's gate tied off the output
device alone raised the crossover to 5.3 to 6.6 MHz. The helper is gone. The fold now drives a 1:10 PMOS mirror
with a 100 µA standing pull-down, so the output current is the diode's times ten at any load and the crossover
does not move with the base current (loop bench with 0.15 mA drawn: 5.08 against 5.06 MHz at fast_hot and
85 °C). The Miller capacitor is 45 pF with a 173 Ω nulling resistor, and the same step settles in 131 to 256 ns.
The price of a transconductance that does not grow with the load is a DC shift of the replica collector of
about 0.1 V for 0.15 mA, which takes the DAC's margin from 0.19 to 0.09 V at slow_hot and 85 °C.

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
searches the code in that transient. The S-parameter and loop benches first took their operating point by a
10 µs transient from zero (ngspice's optran). That failed at fast_hot and 85 °C with a 10 ns step and passed
with 1, 5 and 20 ns, so it was left: Newton started from the end of the start-up transient converged at every
corner tried. At fast_hot and 85 °C the optran point also read the loop at 1.75 MHz and 90°, against 2.69 MHz
and 58° from Newton; a 1-LSB DAC step there overshoots 4 % and settles to 2 % in 143 ns, which fits the latter.

Stops left in place
-------------------
The stops that pause the start-up transient at each trial of the code search were still registered when the
AC and S-parameter analyses ran, and ngspice reported that time was no node. The benches delete them after
the search.

Default truncation-error tolerance misread the transmit figures
---------------------------------------------------------------
With ngspice's default truncation-error tolerance the transient took about 20 steps a period. At -4 dBm
of drive at tt it read Pout 6.48 dBm, H2 -41.9 dBc and H3 -50.2 dBc, against 6.83 dBm, -60.7 dBc and
-60.5 dBc with trtol=1 (40 steps a period) and 6.84 dBm, -66 dBc and -62 dBc with reltol=1e-4 (45 steps a
period), all three from the same deck held for 600 ns at that drive. The averaged supply current also
wandered by 0.1 % between windows, which is the whole settling tolerance. The tx and powerup benches now set
trtol=1, and stress keeps reltol=1e-4.

Drive plateaus too short for the settled-envelope rule
------------------------------------------------------
The first tx bench held each drive for 200 ns. The bias line recovers about 100 ns after a step and the
averaged supply current about 160 ns after it, so the early window, 150 ns before the end, still saw the
recovery and every step read unsettled. Once the op-amp was fixed (below), the slowest crossover of the
transmit corners was 2.69 MHz at fast_hot and 85 °C, a time constant of 59 ns. The windows are now 180 ns
apart at every corner, and the plateaus are 450 ns from no drive and 400 ns between drives, so the early
window starts at least 220 ns after a step.

Fold cascode and DAC sources out of saturation at slow, hot and 1.8 V
---------------------------------------------------------------------
At the slow process, 85 °C and 1.8 V the loop bench read 4 dB of DC loop gain and a crossover of 74 kHz,
although the quiescent current was still right. The op-amp's fold cascode sat 0.145 V inside its triode
region, because the fold source and the cascode each needed about 0.26 V of V_DS,sat and together they must fit
under the output device's V_SG of about 0.55 V; and the DAC's fixed source had 0.05 V of margin in the 0.56 V
left above the replica collector. The fold source and its reference diode are three times wider, the cascode
four times, and the cascode-gate diode three times, which leaves 0.13 and 0.07 V of margin there; the DAC's
unit devices and switches are twice as wide, which leaves 0.20 V.

Transmit benches timed out at the cold corner
---------------------------------------------
In the first whole sign-off run, tx at tt and slow_cold and stress at three corners were stopped by the
45-minute limit of a bench, with eight runs sharing eight cores. At slow_cold the drive takes about 2.5 times
as many steps as at tt (132,000 against 53,000 points in 450 ns of powerup drive), so powerup took 1,835 CPU
seconds there against 743 at tt. The benches' limits are now 150 minutes for tx, 120 for stress and 90 for
powerup and trim; the cost itself is still open against the architecture's simulation budget (review R8).

Out of memory on a long transmit run
------------------------------------
The review deck that holds the tx drive to 3 µs saved every node, and at 2.47 µs of drive it held 9 GB and
the kernel killed it while the sign-off run was using the rest of the machine. The review deck now saves only
the vectors that the code search and the record read. The sign-off benches still save every node: tx at
slow_cold reaches about 3 GB before its end, which fits eight at a time in 24 GB only because the short
benches end first. They should save only what they read, as the review deck does.

Layout cells placed rotated
---------------------------
``db.DTrans(10, 0)`` takes its integers as a rotation code, not a displacement, so the first test
instances of the layout script landed rotated on top of each other, and the DRC deck reported via and
contact errors that seemed to lie in the kit's own cells. Every cell is now placed with
``DTrans(DVector(x, y))``.

Last sliver off the sense tap
-----------------------------
The first LVS of the core found sense_tap unmatched and one npn13G2 collector alone, because the sense-tap
bus stopped one pitch short of the last finger. The sense-tap, RF and bias buses now run to the last
finger's edge.

Base capacitance cost 3 dB of gain
----------------------------------
The first layout ran the Metal4 ground straps under every coupling capacitor's bottom plate, which put
25.7 fF on each base. sparam at tt and −40 °C gave S21 8.03 dB extracted against 11.32 dB on the
schematic, and adding 25.7 fF to each base of the schematic reproduced it (8.33 dB). The straps now drop
to Metal2 under the capacitors, which leaves 11.4 fF a base and 9.53 dB. The rest of the gap is open.

Inner nets lost their names after extraction
--------------------------------------------
Magic named the symmetric fingers' nets arbitrarily, so bench probes such as a finger's Q1 collector no
longer resolved. Each finger's mid, base and sbase nets and the replica bases now carry text labels in the
top cell, and the benches probe them as ``xfingerNN_mid`` and ``xfingerNN_xq1``.

Sense-ratio sweep missed fast_hot
---------------------------------
At fast_hot the bank already drew more than 5.5 mA at the start of the core bench's sweep, so its measure
found nothing. The sweep starts at 0.5 V, and the deck refuses a sweep that does not cross 5.5 mA.

Operating point lost on the extracted core at ss and 85 °C
----------------------------------------------------------
With the extracted core, sparam and loop at ss, 1.8 V and 85 °C met a singular matrix at the ballast nets
when Newton started from the end of the start-up transient, fell back to a transient operating point and
had not ended after 30 minutes in CI. The kit's rppd cells leave a small poly island at each end of the
body, which the extraction ties down only by 1e15 Ω, and that conductance falls under the pivot tolerance.
The small-signal supplies now set ``rshunt`` to 1 TΩ on every node (1 pA a volt). Newton then converges at
that corner, and the same runs also lost most of their cost: at tt, sparam took 51 CPU s against 283 s
and gave the same mu and S21 (``signoff sim sparam --corner tt``, extracted core).

Trim threshold moved with the corners
-------------------------------------
Without mismatch, the current at which the comparator input crosses zero (fitted over the search's settled
trials) lay at 5.492 mA at slow_cold and 5.551 mA at fast_hot, a spread of 1.1 %. The cascode of the
reference copy took its gate from a diode stacked on a copy of the IREF diode, and that copy fought the
PMOS feed, so the drain under the cascode, and with it the copy's V_DS, was left to the difference of two
currents. The gate now comes from two stacked diodes, which hold the copy's drain at the reference diode's
own V_GS, and R_ref was shortened from 1748 to 1744 µm to bring the threshold back to 0.5 % above 5.5 mA.
``signoff sim trim --samples 0`` at the four corners (extracted core) then gives thresholds of 5.520 to
5.536 mA against 5.528 mA, within 0.15 %.

Collector damper alone left V_CB at 3.25 V
-------------------------------------------
With the collector damper in place and the first Q2 bias (580 Ω feed, 9 pF bypass), stress on the extracted
core at tt, 2.2 V and 85 °C read 3.25 V of V_CB, down from 4.02 V. The 6f0 ringing was gone, 0.09 V against
0.83 V, but Q2 still saturated, its bases drew 1.08 mA, VB2 sagged 95 mV and 4f0 to 7f0 still summed to 28 % of
the 2.13 V at f0, mostly at 4f0 and 5f0. tx at tt gave 11.43 dBm at 0 dBm of drive, a peak PAE of 45.2 %, H2
−60.3 dBc and H3 −59.8 dBc. A stiff VB2 leaves the collector's whole swing across Q2's base-collector junction.

Small Q2 bypass cost output power
---------------------------------
A 190 Ω feed with an Nx = 8 multiplier, whose base is held at RF by 10 pF, keeps VB2 at its DC value under
drive, while a small bypass lets VB2 ride with the collector through Q2's base-collector capacitance. The
bypass then sets both V_CB and the gain. These runs are stress and tx on the extracted core at tt.

==========  ========  ===========  ========  =========  =========  ===============
Bypass      V_CB      Pout         PAE       H2         H3         Q1 least V_CE
==========  ========  ===========  ========  =========  =========  ===============
0.94 pF     2.28 V    8.50 dBm     25.7 %    −60.2 dBc  −62.2 dBc  0.31 V
2 pF        2.64 V    9.83 dBm     34.0 %    −59.8 dBc  −60.4 dBc  0.38 V
3 pF        2.79 V    10.44 dBm    37.5 %    −60.1 dBc  −60.0 dBc  0.39 V
==========  ========  ===========  ========  =========  =========  ===============

At 0.94 pF Q2's bases drew only 36 µA and 4f0 to 7f0 summed to 4.6 % of f0, but the output power at tt came
within 0.5 dB of the row. A 3 pF bypass kept V_CB under 3.0 V with 1 dB of the output power given up. V_CB is then over the 2.6 V budget, since 4f0 to 7f0 still sum to 19 % of f0, mostly at 4f0 and 5f0.

Output power at fast_hot with the 3 pF bypass
---------------------------------------------
With the 3 pF bypass, stress at 2.2 V and 85 °C read 2.79 V of V_CB at tt, 2.70 V at slow_hot and 2.85 V at
fast_hot, so the row holds at all three. tx then gave 7.96 dBm at fast_hot and 8.22 dBm at slow_hot, against
the 8 dBm row and the 8.5 dBm budget at slow_hot, and H2 at slow_hot was −46.7 dBc against the −50 dBc budget.
At slow_hot under stress VB2 also sagged 24 mV with 0.80 mA of Q2 base current, over the 20 mV budget.

A 5 pF bypass with the ratio string's lower resistor cut from 4.4 to 3.7 kΩ, which lifts VB2 by about 0.1 V to
take back through the clamp what the larger bypass adds to V_CB, gave 8.50 dBm and a peak PAE of 24.8 % in tx at
fast_hot, with H2 −62.9 dBc, H3 −60.7 dBc and Q1's least V_CE 0.57 V. Its stress run at fast_hot stopped at
9.06 µs, 57 ns into the drive, on a timestep too small in the multiplier transistor. At tt the same change read
2.86 V of V_CB, up from 2.79 V, with 1.57 mA of Q2 base current, a 41 mV sag of VB2 and 4f0 to 7f0 at 29 % of
f0, so the higher VB2 did not take back what the larger bypass added.

A 4 pF bypass with the first ratio string was tried between the two. stress at 2.2 V and 85 °C read 2.88 V
of V_CB at tt, 2.79 V at slow_hot and 2.94 V at fast_hot, and tx gave 10.81 dBm and a peak PAE of 38.7 % at
tt, with H2 −59.7 dBc and H3 −59.5 dBc, and 8.57 dBm at slow_hot. At fast_hot the 0 dBm step gave 8.17 dBm,
but the +2 dBm step ended unsettled, its logic-rail current still moving by 1.55 % between the windows, so the
bench printed no figure there.

Stiffer Q2 feed lost the operating point at fast_hot
----------------------------------------------------
With the 190 Ω feed, the Nx = 8 multiplier and the 3 pF bypass, Newton from the end of the start-up transient
failed at ff, 2.2 V and 85 °C in sparam and loop, and at −40 °C too in loop once KLU was tried
(``signoff sim`` at fast_hot, extracted core), while the first Q2 bias converged there with the collector
damper in place. The stiffer feed was therefore not landed: the macro keeps the collector damper with the
first Q2 bias, and vcb_q2 stays open at 3.25 V at tt. The three attempts on the row are the damper alone
(3.25 V), the stiffer feed with a 3 pF bypass (2.70 to 2.85 V at the three corners, but 7.96 dBm at
fast_hot and no operating point there) and the same feed with 4 and 5 pF (2.88 to 2.94 V, a transmit step
left unsettled and a stress run stopped). A feed that meets V_CB and the output power together, with an
operating point that the benches find at every corner, is still to be found.

Slow corners unsettled with the collector damper
------------------------------------------------
The first CI with the collector damper and the first Q2 bias printed no transmit figure at slow_cold: after
400 ns of the 0 dBm plateau the logic-rail current still moved 0.21 % between the settled-envelope windows,
and after 400 ns of +2 dBm VB2 still moved 0.54 mV. stress at tt likewise ended with the VDD current moving
0.19 % after 450 ns of drive. The tx plateaus after the first are now 550 ns and the stress drive 750 ns.
``signoff sim tx --corner slow_cold`` then settled every step, with 13.13 dBm at 0 dBm of drive, and stress
at tt settled with V_CB at 3.24 V. tx at slow_cold now takes about 1400 CPU s, over the budget's 20 minutes.

Harmonics limited by the step
-----------------------------
The review deck at half the step (``make review-tx-half``, tt, extracted core, before the plateaus were
lengthened) took 96, 99 and 137 steps a period against the bench's 40, 42 and 62. Pout at 0 dBm of drive
agreed within 0.03 dB (11.463 against 11.429 dBm) and PAE within 0.1 point, but H2 read −83.0 dBc against
−60.3 dBc and H3 −70.2 dBc against −59.8 dBc. At trtol = 1 the harmonics at tt are set by the integration
error, not by the circuit, so the bench reads them high. The rows stay judged on the bench, which errs on
the safe side; the review's 2 dB agreement on H2 and H3 is not met.

Plateaus held until settled disagreed with the rule
---------------------------------------------------
A tx deck that held each drive plateau only until an in-deck check found it settled was tried to shorten the
transmit runs. The check never matched the settled-envelope rule of the measurement script: ``meas avg`` on
the supply currents wandered by about 0.1 % between windows, times reached ``meas`` with six digits only,
and at tt the check called the 0 dBm plateau settled after 254 ns, where the rule still found the collector
current 0.54 % out. The deck went back to fixed plateaus. Any such check must reproduce the rule exactly.

Fine steps only where the measures read
---------------------------------------
The fix for the budget and for the harmonics of the two notes above. transmit.py reads each plateau in two
windows of 10 carrier periods, so tx and stress now take a fine step only there: over each window and the 10
periods before it, a pilot sine at 13 f0 across an isolated capacitor holds the step to 130 a carrier period
(312 in stress), and between windows tx runs at ngspice's default tolerance (20 to 43 steps a period) and
stress at trtol = 1. Decks run side by side at tt (review runner, extracted core, with the gate's first,
PWL-edged form): the bench took 660 CPU s against 1045 s at trtol = 1 throughout, with 109 000 rows against
193 000, and Pout at 0 dBm of drive read 11.463 dBm against 11.429 dBm; at half the step (trtol 0.875 and
the pilot at 26 f0) it read 11.489 dBm. At tt every fine run put H2 and H3 under −75 dBc. H2 stayed within
−78.6 to −82.4 dBc over the runs (the KLU solver alone moved it by 0.8 dB), but H3 at 0 dBm of drive read
−75.5 to −76.7 dBc in the four runs at 13 f0 (CI included) and −81.5 to −83.9 dBc at 26 f0 and at half the
step, so at tt the bench's H3 is still about 6 dB high from the step, 33 dB inside the limit. At slow_hot,
where H2 and H3 are worst, the bench and its half-step review agree within 1.7 dB (H2 −55.0 against −56.3
dBc, H3 −61.6 against −63.3 dBc, Pout within 0.03 dB), the bench reading high.

Stress stopped at the edge of a fine window
-------------------------------------------
The first gate of the fine windows was a PWL source with 20 ps edges. Its corners are breakpoints, where
ngspice drops to first order and cuts the step, and at tt (2.0 V, 27 °C, review runner), +6 dBm, stress
stopped with too small a step in a Q2 finger exactly where the first window opened (9.563 µs), at trtol = 1
and at 0.125 alike. The same deck with the pilot off, or with a gate of tanh edges, which sets no
breakpoint, ran on past 9.6 µs (both were stopped there, once they had passed the point). The gate is now a
sum of tanh boxes. Stress at the default tolerance, in the same conditions, had stopped earlier still, at
the drive's onset, with the Q2 bias transistor's self-heating at NaN. Two more tries at a coarser step
between the windows failed the same way at tt, slow_hot and fast_hot (``signoff sim ... stress``, 2.2 V, 85
°C): the default tolerance with the drive brought on by a tanh edge in place of the PWL corner (stopped 2.9
to 8.7 ns after 9 µs), and trtol = 3 (stopped 2.6 to 80 ns into the drive). So stress keeps trtol = 1
between its windows.

Time stamps that no longer increased
------------------------------------
With the pilot at 26 f0 the steps after a gate edge fell under 0.1 ps, below the last of the nine digits
that wrdata writes at 10 µs, so two rows of the record carried the same time and transmit.py refused the
record. The record now writes 13 digits.

Stress not held at half the step
--------------------------------
``make review-stress-half`` (tt, 2.2 V, 85 °C, extracted core) ran the stress deck with the tolerance cut
eightfold between the windows (217 steps a period against 95) and the pilot at 26 f0. It read Pout
15.97 dBm against the bench's 16.11 dBm, V_CB 3.097 V against 3.182 V and VB2's shift −144 mV against
−111 mV, with Q2's bases drawing 1.47 mA against 1.23 mA: with Q2 saturated every cycle, the state that the
drive settles to still depends on the step between the windows. The bench therefore reads V_CB high and
VB2's sag low at trtol = 1. A finer step between the windows would cost about twice the bench's 900 to
1200 CPU s, over the 20 minutes that a run may take, and the coarser steps tried stopped at the drive's
onset (above), so this stays open with the row vcb_q2, whose cause, Q2's saturation, it shares.

Model table stopped above +3 dBm
--------------------------------
The model's table run drove the RF path through a staircase at ngspice's default tolerance between its
measurement windows, as tx does up to +2 dBm. At tt it stopped with too small a step 1.7 ns after the onset
of +4.5 dBm, and, with 16 ns of fine step after each onset, 0.95 ns after that fine step ended at +3 dBm.
Both times the V_BE-multiplier transistor of the Q2 bias had its self-heating at NaN: VB2 sags under
drive and turns that transistor off, and the step had grown. A 20 ns ramp in place of the 1 ns step, itl4 =
100 and rshunt = 1e12 each stopped at the same point of a +3, +5.5, +8 dBm staircase. A second pilot tone
over the whole plateau, like the fine windows' own, bounds the step instead: at 3 f0 the run still stopped at
+5.5 dBm, at 4 f0 at +8 dBm, and at 6 f0 it ran through at about 64 steps a period, but stopped at
fast_hot 371 ns into +8 dBm, which 10 f0 then carried. Those pilots were later replaced by the fine
windows' own step over the whole of such plateaus (next entry).

The model's macro ran without its logic
---------------------------------------
The model bench writes its own decks, and the first of them left the top level's ``$ROOT`` in the path of
the co-simulated logic, since ngspice fills in no variable in an included file. It read ``$root``, failed
to load the Icarus image with only a warning, and the SAR's outputs stayed low: at slow_hot the macro sat
at code 0 with 3.69 mA. The bench's first step, which compares the macro's quiescent point with that of
the blocks behind the table, stopped it there. The bench now pastes the project's includes into its decks
with ``$ROOT`` filled in, and fails on an unopened file or a mismatched co-simulation port count.

Reset released before the logic rail
------------------------------------
The benches released RST_N at 0.1 µs, while VDDL was still at a tenth of its level. The co-simulated logic
is always powered, so the runs passed, but on silicon the registers come up with their supply in any state,
after their reset has ended, and one of them (a search past its last bit) never ended. The benches now
release RST_N at 1.1 µs, after the rails, and raise CAL_EN at 0.2 µs, during the ramp. The search logic
starts a new search from that state, and the logic bench forces it.

Settled envelopes that the step-bound pilots moved
--------------------------------------------------
With pilots at 6 f0 (+2 to +6 dBm) and 10 f0 (above) over the strong plateaus, between the fine windows at
13 f0, the model bench at the four corners (``signoff sim ... model``, one corner each, four at once) found
two plateaus unsettled: the table's +4 dBm at slow_cold, where icc moved −0.109 % between the windows, and
the check at slow_hot at the peak-PAE drive of +5.6 dBm, where idd moved −0.21 %. Read in 10-period
windows every 25 ns, both envelopes held still to 0.01 % from about 250 ns on, but the supply currents
between the windows lay 0.7 % (idd, slow_hot) to 3.4 % (icc, slow_cold) away from the fine windows' own, and
each window began from that state, which the bias loop (60 ns) had not yet carried to the fine step's. So
the two windows read the step change, not the envelope. Every plateau of +2 dBm and more now runs at the
fine windows' step throughout, with no change of step before its windows; the pilots are gone. That costs
about 130 steps a period over those plateaus against 64 to 104.

A fault caught by an error is no catch
--------------------------------------
The circuit fault aimed at the model (the Q2 bias fed from VDDL in the top level) stopped the model bench
at its quiescent comparison at all four corners in CI at commit a0f6b42 (VB2 0.983 to 1.130 V in the
macro against 1.246 to 1.351 V in the blocks, about 100 CPU s a corner). The bench then exits with an
error and prints no model.error_db, and signoff counts a run that gives no value as no catch, so the
faults check failed. The comparison stays, since it keeps a macro that the model does not describe from
costing a whole run, and it is now a figure: the bench prints model.quiet_bias_error_mv (the larger of
the VB2 and bias-line differences) and model.quiet_iq_error_pct, which the project's rows model_quiet_bias
(10 mV) and model_quiet_iq (3 %) hold, and on a disagreement it prints them and ends without a table or a
check, so that the model's rows have no figure. The fault is aimed at model_quiet_bias. By hand at tt on a
patched copy (``signoff sim ... model --corner tt``): 207.4 mV, row missed, 68 CPU s.

The model bench held the sign-off run's longest chain
-----------------------------------------------------
CI at commit cb20075 did not finish within its two hours. At commit a0f6b42 the model bench had taken 5730
to 6284 CPU s a corner as one chain (quiescent runs, then a table run of five plateaus, then the check),
it was the last bench in the configuration, and ``bash .ci/run`` took 148 minutes. The table deck at tt,
run by hand for 6 µs with 40 ns at the fine step (ngspice's rusage and perf), spent 67 % of its time
loading devices, 16 % factoring and 5 % solving (2795 equations, 17351 nonzeros, 2.6 iterations a
timepoint, 17 % of timepoints rejected), and KLU in place of the default solver saved 5 to 8 % on the same
run: the cost is the steps, about 130 a period over the strong plateaus. The bench now runs in three
stages of runs side by side (the two quiescent runs; the weak staircase and each strong drive a single
plateau of its own; the check), as the architecture's budget asks of the model's transistor runs. Its place
in the configuration does not move it: in CI at commit 78afc69 signoff started the benches in the order of
the rows that read them, and the model bench about 15 minutes into the run, after idle.

Strong plateaus from no drive ring longer
-----------------------------------------
With each strong table drive a single plateau from no drive, ``signoff sim ... model --corner slow_hot``
found +4 dBm at 450 ns (idd +0.108 % between the windows) and +8 dBm at 500 ns (idd −0.147 %)
unsettled, where the same drives after +1 and +4 dBm in one staircase had settled in 450 and 550 ns. The
step from no drive is larger, and the envelope rings with the bias loop: read in 10-period windows every
25 ns, idd swung +32 % to −14 % in the first 75 ns at +8 dBm and still 0.04 to 0.08 % between 350 and
400 ns. The plateaus are now 500 ns at +4 dBm and 600 ns at +8 dBm and in the check, so that the early
window starts 310 and 410 ns after the step.

Matched input network stopped at the drive onset
------------------------------------------------
An input network that hands the bank half of the drive was designed against sparam on the extracted core: a
1.1 pF cap_cmim from RFIN to ground, an off-chip 4.1 nH coil and a 10 Ω rppd in series into the RF bus, and
at RFIN a 50 Ω rppd in series with an f0 tank of an off-chip 4.5 nH coil and 0.95 pF, with the output trap's
rsil raised from 1.8 to 2.8 Ω. The bank reads about 15 to 20 − j37 to −j40 Ω at f0. A lossless L match
alone gave μ at f0 of 1.066 at fast_hot and −40 °C, since the load-side μ sees no lossless network at port
1, so the 10 Ω series resistor buys μ at f0 with about a third of the drive; rsil there lost the bank share
at 85 °C (0.478), rppd held it. ``signoff sim ... sparam`` at the five corners and both temperatures read S11
−16.6 to −31.0 dB, S21 16.97 to 21.54 dB, a bank share of 0.513 to 0.618, μ_min 1.118 to 1.167 and μ at f0
1.126 to 1.194. ``signoff sim ... powerup --corner slow_hot_fast_passives`` calibrated and read Pout
+14.87 dBm at 0 dBm of drive (H2 −66.5, H3 −47.1 dBc), but idd still moved 0.64 % between its windows, so
no figure was printed. tx with drive steps of −16, 0 and +2 dBm stopped with too small a timestep in the
first Q2 bias's V_BE multiplier transistor at the −16 to 0 dBm onset at tt, slow_hot, fast_hot and
slow_hot_fast_passives; a 20 ns drive edge and a step at −8 dBm both stopped the same way. At slow_cold it
ran through (1135 CPU s) but the 0 and +2 dBm steps ended unsettled (idd −2.8 % and +27 %), with Pout
+15.40 dBm at 0 dBm and H3 −42.1 dBc there, 8 dB into compression. With 17 to 21.5 dB of gain the drive
steps must bracket +8 dBm of output closely, or the harmonics are read in deep compression. With the network joined to the
regulated Q2 bias below (its 2 mA, 8 pF version) and steps of −17, −12, −7 and 0 dBm, tx stopped at 10.0 µs
(the −12 dBm onset) at fast_hot and slow_hot_fast_passives, and stress at fast_hot (2.2 V, 85 °C) at
9.15 µs, each with too small a timestep in a sense sliver, whose cascode follows VB2 down; tx at slow_cold
ran through but one step ended unsettled. The network is held back until the Q2 bias lets a transient
run through its drive steps.

Regulated Q2 bias draws ten times the base current
--------------------------------------------------
A regulated Q2 bias was tried with the matched input and 20 pF of VB2 bypass in the schematic core: a wide
PMOS pass device (800 µm, 2 mA standing into a 0.7 kΩ load) under an NMOS-pair error amplifier, referenced
to one V_BE of a 40 µA npn13G2 diode under 16.8 kΩ of rppd, fed 10 µA from the bias block, with 8 pF across
the pass device and 9 to 30 pF at VB2. idle read pq 19.21 mW at tt. stress (2.2 V, 85 °C) stopped at the
drive onset at tt and fast_hot in every version, first in the reference diode, then, with its self-heating
off, in the core's replica transistor: VB2 fell from 1.40 to 1.05 V within 3 ns of the onset, faster than
the loop could answer. At slow_hot one version ran through but ended unsettled, and its record read Q2's
base current 11.6 mA, V_CB 3.20 V, the 4f0 to 7f0 sum at 0.61 of f0 and Q1's least V_CE 0.28 V, with the
collector at 0.32 V and Q2's base-collector junction about 1.1 V forward. With half of +6 dBm in the bank the
stage is about 14 dB into compression, and a stiff VB2 lets Q2's base-collector junction clamp the trough
with a large current whose edges ring at 4f0 to 7f0. A stiff VB2 is no remedy for V_CB on its own: the
clamp current must be limited at its cause, or the trough held off VB2, before a regulated bias can hold
VB2. The sparam operating point was also lost at fast_hot and 85 °C with the 30 pF version.

Drawn VB2 bypass with the first Q2 feed
---------------------------------------
A 20 pF VB2 bypass was drawn in the core, one 0.63 pF cap_cmim above each Q2 finger fed by Metal3 under the
collector bus (core 732.65 × 114.80 µm, DRC and LVS clean, sense ratio 0.24892). Its first drawing put the
feed under the edge of the bus, which took col to vb2 from 14 to 68 fF; raised by 2.8 µm it read 40 fF. With
the first input network and the first Q2 feed (580 Ω and a V_BE multiplier), ``signoff sim ... stress``
(2.2 V, 85 °C, extracted core) read V_CB 3.40 V at tt and 3.25 V at slow_hot, against 3.18 and 3.07 V
without the bypass, with VB2 172 to 181 mV down under drive, the 4f0 to 7f0 sum 23 to 30 % of f0 and Q2's
base current 1.47 to 1.63 mA; tx at tt stopped in the multiplier transistor. At fast_hot, slow_cold,
slow_hot and slow_hot_fast_passives tx read Pout 9.01, 13.26, 9.36 and 6.71 dBm at 0 dBm of drive. A base
held stiff at f0 with a soft DC feed only deepens the DC sag, so the bypass waits for a Q2 bias that sources
the base current.

A series resistor sets the gain, and V_CB rises with it
-------------------------------------------------------
The match was tried again with the gain set by a resistor in series with the bank, so that the stage
reaches its knee near 0 dBm at the 1.8 V corners: an off-chip coil from RFIN, a cap_cmim to ground behind
it and an rppd into the RF bus, with the damper of the entry above at RFIN and the output trap's 2.8 Ω. The
bus bleed is not needed, since the series path and the damper coil give the bus its DC path. All runs were
``signoff sim`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Series resistor
     - S21 at f0
     - Bank share
     - Pout at 0 dBm
     - stress at fast_hot (2.2 V, 85 °C)
   * - 10 Ω (the entry above)
     - 16.97 to 21.54 dB
     - 0.51 to 0.62
     - not run through
     - V_CB 4.32 V, 4f0 to 7f0 at 47 % of f0, VB2 −191 mV, unsettled
   * - 33 Ω, no shunt capacitor
     - 14.4 to 19.2 dB (tt, fast_hot and slow_hot_fast_passives)
     - 0.31 (tt)
     - tx stopped at the −5 dBm onset
     - V_CB 4.36 V, 51 %, VB2 −179 mV, unsettled
   * - 100 Ω
     - 9.99 to 15.6 dB
     - 0.10 to 0.155
     - 13.87 dBm at slow_hot_fast_passives (tx at trtol=1, settled)
     - V_CB 4.08 V, 48 %, VB2 −160 mV, Q2's bases 1.69 mA, unsettled
   * - 220 Ω
     - 7.5 to 11.8 dB (tt and slow_hot_fast_passives)
     - 0.06
     - 11.19 dBm at slow_hot_fast_passives, 13.63 dBm at slow_cold; fast_hot 14.46 dBm, unsettled
     - stopped at the onset
   * - 330 Ω
     - 5.0 to 10.9 dB
     - 0.03 to 0.05
     - not run
     - not run

S11 stayed under −19 dB and μ_min at 1.117 or more in every version. The first network reads S21 of
5.2 dB at fast_hot and 6.0 dB at slow_hot (85 °C), about as much as the 330 Ω version, but its termination
and block both follow the passives, which is what moves slow_hot_fast_passives. With 100 Ω the stage gives
+16.9 dBm at +6 dBm of drive and the collector swings from 0.05 to 5.29 V, because Q1 and Q2 both
saturate while VB2 sags, so V_CB is worse than the first network's 3.24 V in every version that
reaches the fifth corner's output power. The 220 Ω version misses only on its transients: at fast_hot
the logic-rail current rose from 0.06 to 0.4 µA in the last window of the 0 dBm plateau, as the idle
comparator, left at its threshold by the search, crossed it under drive; at tt the model's +8 dBm table
plateau moved idd by 0.6 % between its windows in 600 ns; and stress stopped at the drive onset.
At 330 Ω the rppd's wcs corner takes S21 at slow_hot to 5.0 dB, so the resistor trades the passives
sensitivity of the termination for that of the resistor. None of these versions has landed, so the macro
keeps the first input network, and function, pout and vcb_q2 stand in signoff/pending. The 220 Ω version
was tried again with the collector clamp of the entry below, which bounds V_CB without a stiff VB2, and
has not landed either.

Transients stop at strong onsets with a NaN in a self-heating node
------------------------------------------------------------------
With more gain, tx at the default truncation tolerance stopped with too small a step 2 to 20 ns after
the −5 or 0 dBm onset, each time after ngspice reported a NaN in the temperature limiting of a
self-heating node. The Q2 bias's multiplier transistor kept conducting (VB2 stayed within 1.15 to 1.29 V),
so this is not the cut-off of the first stops. A 4 pF capacitor on the multiplier's base, a stiffer feed
with 27 pF at VB2, and the fine step for 10 ns after each onset all stopped the same way; with the
multiplier's self-heating off the stop moved to a sense sliver. The same deck at trtol=1 throughout ran
through (1771 CPU s at slow_hot_fast_passives under full load, against about 650 s in CI), as stress already
does. stress itself, at trtol=1, stopped at the +6 dBm onset with the 220 Ω input and with two stiffer Q2
feeds (255 and 156 Ω, an Nx = 4 multiplier raised by 80 mV, 27 pF), and 50 Newton iterations a timepoint
in place of 10 stopped it at the same time. Its cause is not found, so no fix has landed; with the
first input network, which the macro keeps, tx and stress run through at their present tolerances in CI.
With the collector clamp of the entry below and tx at trtol=1 between its fine windows, tx and stress ran
through at every corner and crossing tried with the 220 Ω input.

No operating point with fast bipolars and wcs passives at 85 °C
---------------------------------------------------------------
At the crossing of fast bipolars (bcs) with wcs resistors and capacitors, sparam's start-up transient found
its code, but Newton from its end met a NaN in a Q2 finger's self-heating node at 85 °C, and dynamic gmin,
true gmin and source stepping all failed, at 1.8 and 2.2 V. Ten times the DC iteration limit did not help. A
gmin of 1e-10 S for the operating point let the 2.2 V case converge without moving any figure at the five
corners (tt and fast_hot read within 0.2 µA of Iq and 0.001 dB of S21), so sparam now uses it, but at 1.8 V
it then failed at −40 °C as well. The cause is not found, so the 1.8 V crossing stays listed as a miss.

A clamp from the collector to VB2 bounds V_CB, but the model bench outgrows CI
------------------------------------------------------------------------------
Since a stiff VB2 could not source the trough current of the matched stages, V_CB was bounded where the
row measures it: strings of three diode-connected npn13G2 (Nx = 10) from the collector to VB2, in a block
of their own beside the core. One string reads 1.94 to 2.00 V at 0.1 mA and 2.45 to 2.54 V at 10 mA at
85 °C (DC sweep, hbt bcs and wcs), and about 6 Ω of series resistance above that. The current it takes at
the collector's peak goes into VB2, against what Q2's base draws at the trough. All runs were ``signoff
sim`` on the extracted core, stress at 2.2 V and 85 °C and tx with its lowest step at −9 dBm, so that it
brackets +8 dBm of output with the higher gain.

.. list-table::
   :header-rows: 1

   * - Version
     - stress at fast_hot
     - tx
   * - One string, first input network
     - V_CB 2.727 V (3.244 V without), collector 0.33 to 4.15 V, VB2 +89 mV, Pout at +6 dBm 15.41 dBm
       (16.13 dBm without), settled
     - not run
   * - One string, 220 Ω series input
     - V_CB 3.02 V with about 85 mA in the string at the peak, VB2 +98 mV, unsettled (idd moved 0.110 %)
     - 11.18 dBm at 0 dBm at slow_hot_fast_passives, settled
   * - Four strings, 220 Ω series input
     - V_CB 2.642 V, collector 0.20 to 4.34 V, VB2 +203 mV, 11.3 mA average in the clamp, Pout at +6 dBm
       16.01 dBm, settled
     - 0 dBm: 13.97 dBm at tt, 13.56 dBm at slow_cold, 13.48 dBm at fast_hot; at tt PAE 44.9 %, H2
       −79.4 dBc and H3 −89.9 dBc, all settled
   * - One string, 100 Ω series input
     - stopped by hand after 23.5 CPU minutes, over the 20-minute budget of one run, with no figure
     - tx at slow_cold stopped the same way

With 150 Ω (5.2 nH, 0.46 pF) sparam read S21 of 8.24 to 14.09 dB and with 220 Ω 6.64 to 12.58 dB, so no
series resistor that keeps the runs inside their budget gives S21 of 10 dB at 85 °C: at a fixed Iq the
bank's gm falls by 3.7 dB from −40 to 85 °C. The clamp costs efficiency where it conducts, at 2.2 V near
saturation and in overdrive: with the 220 Ω input the PAE at +6 dBm at fast_hot read 26.7 % with four
strings and 32.7 % with one, and tx at fast_hot read a peak PAE of 32.6 %. At 1.8 V and
−40 °C VB2 still sags under drive (−175 mV at 0 dBm at slow_cold, Q1's least V_CE 0.095 V), since the
clamp does not conduct there and Q2's base takes what the feed gives.

The model's table runs with the clamp and the 220 Ω input
---------------------------------------------------------
``signoff sim ... model --corner tt`` with the clamp and the 220 Ω input stopped in its weak staircase
100 ns after the +1 dBm onset, with too small a step in the Q2 bias's multiplier transistor after a NaN in
its self-heating node, the stop that tx met before it ran at trtol=1. With the table and check decks at
trtol=1 between the fine windows, the next run went through, but the +8 dBm plateau of 700 ns ended
unsettled (idd 0.121 % apart between its windows): idd fell 7 % over the first 500 ns and then crept back
by 0.03 to 0.07 % every 50 ns. The +8 dBm table plateau and the check's plateau were lengthened to
1000 ns. That run took 4434 CPU s at tt with other runs on the machine.

The whole version (clamp, 220 Ω input, tx from −9 dBm, model decks at trtol=1 with 1000 ns strong
plateaus) ran in ``bash .ci/run`` on a clean clone at commit ee77003 until the run was stopped by hand
after 92 minutes. Every transistor row of tx,
stress, powerup and sparam was met at its corners: V_CB 2.607 V at tt, 2.526 V at slow_hot and 2.642 V at
fast_hot; Pout at 0 dBm in tx 9.91 dBm (slow_hot) to 13.97 dBm (tt), and 11.12 dBm at
slow_hot_fast_passives; after calibration 9.69 to 13.92 dBm; peak PAE 32.6 % or more; H2 −52.1 dBc and H3
−61.6 dBc or less; μ_min 1.117 or more. The model bench failed it. At slow_hot its +4 dBm table plateau
of 500 ns ended unsettled (idd 0.105 % apart between the windows, a ring of about 100 ns decaying slowly),
so the model rows had no figure there. Its +8 dBm table runs took 3170 CPU s at slow_hot, and 91 minutes
into the run those of the three other corners were still going at 53 CPU minutes each, with the checks
still to follow, so the run could not have ended within CI's two hours. The version was therefore taken back out of
the macro. It needs shorter strong table runs before it can land: the fine step only in the windows once
the bias transistors keep conducting, or fewer strong plateaus, and a +4 dBm plateau long enough for the
ring at slow_hot.

Envelope read at the default step
---------------------------------
The bank current's 10-period envelope, read between the fine windows, sat 0.45 to 1.0 % away from the
windows' own value at the default tolerance and jittered by 0.05 % (tx, slow_hot, old op-amp), so no step
could show 0.05 % of settling. At trtol=1 the offset is 0.08 to 0.20 % and the jitter 0.02 %, and the
settling times agree with a run at the fine step throughout within 3 ns (137, 190 and 176 ns against 138,
189 and 173 ns). tx now runs at trtol=1 between its windows, with the pilot at 5.5 f0 so the windows keep
about 130 steps a period, and the envelope is held against its own value before the early window. This
costs tx about 1.9 times the CPU time of the default step (1191 against 639 CPU s at slow_hot).

Model plateaus at the fine step throughout
------------------------------------------
The model's strong plateaus ran at the fine step throughout, because at the default tolerance the Q2
bias's multiplier stopped the run at the drive onset. At trtol=1 between the windows they run through, and
at slow_hot the table agrees with the fine step throughout (``model.py --fine-throughout``) within 0.01 dB
of Pout, 0.5 dB of H2 and H3 and 0.5 % of the DC power, with the +4 and +8 dBm envelopes settled in 232 and
323 ns against 233 and 327 ns. The two strong runs took 464 and 693 CPU s against 771 and 880 CPU s.

Parked comparator left nodes on leakage
---------------------------------------
The first parked comparator only grounded its bias diode and its gain stage's output, so its tails, the
mirror node and the feed's source were left to settle on leakage over milliseconds. sparam's operating
point at tt and 85 °C, taken from the end of its transient, then failed with a NaN in a Q2 self-heating
node. Small switches now hold every parked node at a rail, and the same run reads μ_min 1.171 (signoff sim,
extracted core).

The 3 to 5 MHz crossover of the plan is missed
----------------------------------------------
The single-path loop reads 3.22 to 5.68 MHz over the five corners and both temperatures (loop bench,
extracted core), a spread of about 1.76 against the 1.57 between a 50 ns time constant and 5 MHz, because
the degeneration resistor and the Miller capacitor move together with the passive corner and the replica's
gain with temperature. The margin is 70° or more at every point, so the crossover stays above 5 MHz at
fast_hot and at the fifth corner cold, and is listed in signoff/pending.

The model's +8 dBm plateau stopped at fast_hot
----------------------------------------------
The first sign-off of the single-path loop failed because the model's table run from no drive to +8 dBm
at fast_hot stopped with too small a step 1.3 ns after the onset, at trtol=1 between its windows, so the
model's rows had no figure there and the planted fault on the Q2 bias could not be judged. The stop names
the Q2 bias's multiplier transistor, but its base stayed at 0.75 V and it conducted; VB2 swung 1.0 to
1.3 V at f0 as Q2 saturated. A copy with that transistor's self-heating off stopped in a core sliver
instead; a 10 ns drive ramp and 2 pF on the multiplier's base still stopped; the default tolerance between
the windows stopped 19 ns after the onset, and the fine step over the first 100 ns alone, trtol=1 after
it, stopped 6.6 ns after that; stepping to +8 dBm from a 500 ns +4 dBm plateau in one run at trtol=1
stopped 16.8 ns after the step. At the fine step throughout the run went through, as it did in CI at
commit 7f8febb, so that plateau (and a check at +8 dBm) keeps the fine step throughout at every
corner (signoff sim, extracted core, fast_hot: 855 CPU s for the table run, 1204 CPU s for the check,
every model row met). The cause, Q2 saturating under a soft VB2, is what the collector clamp and the
stiffer Q2 feed are for.

tx at trtol=2 and 3 between its windows
---------------------------------------
To cut tx's CPU time, the step between its windows was loosened with the pilot raised so the windows kept
about 135 steps a period. At slow_hot (450 ns plateaus, signoff sim, extracted core) trtol=2 took 820 and
trtol=3 732 CPU s against 986 at trtol=1, with Pout within 0.001 dB and H2 and H3 within 0.3 dB, but the
envelope's 10-period means jittered by 0.01 to 0.03 %: at slow_hot the +2 dBm step read 219 ns at trtol=2
against 187 ns, and at fast_hot trtol=2 read 147 ns at 0 dBm, against 92 ns at trtol=1 with 550 ns plateaus,
and left the +2 dBm step not held. tx stays at trtol=1 between its windows. In stress, the pilot at 5.5 f0
in place of 13 (130 in place of 310 steps a period in the windows) saved 5 % (867 against 914 CPU s at
fast_hot, 2.2 V, 85 °C) and moved V_CB by 29 mV, so stress keeps its pilot. The KLU solver in place of
Sparse read the same figures and saved 4 to 8 % (tx at slow_hot 947 against 986 CPU s, bias_step at tt 44
against 48 CPU s), too little to offset the kit's warning that it does not yet work for every simulation,
so the decks keep Sparse.

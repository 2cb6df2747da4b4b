Design review
=============

The plan was reviewed by reading, against the specification, before any circuit existed (findings R1 to
R13), and a second reading added two cases (S1 and S2). The first circuit was then reviewed as netlists and
waveforms (L1 to L6), and the revised plan by one more reading (M1 to M5). The plan of the model bench,
the calibration logic's start-up order and its flow had one more reading too (N1 to N8). The second landing was reviewed as netlists, tables and runs at crossings of the ranges (P1 to P6), and its
revised plan by one more reading (Q1 to Q3). A third revision, a clamp from the collector to VB2 with a
series-resistor input match, was read once more with a schematic rebuild of the RF path (T1 to T6); it has
not landed (doc/failures.rst), so its rows describe that version. The third landing was then read as
netlists with runs (W1 to W5), and its revision once more by hand (U1 to U7). Of these, the rows below hold
those that a landed change covers. The table keeps
every finding with its failing case, its severity, the fix taken and the run that covers it, with that run's result. Runs named
"CI" are the sign-off run of ``bash .ci/run`` (``signoff run signoff/mekra_trap.toml``); runs named ``make
review-*`` are the review decks in ``benches/review``, run at one corner with the kit's corner libraries; runs
named ``signoff sim`` were made with that command while designing. Since the core was drawn, every bench
simulates its extracted netlist (capacitance only), so a result is from the extracted core unless it says
schematic; the network deck holds no core and is a schematic run. A finding that a run showed still open is
marked **open**.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - The output trap's coil and capacitor resistance alone sit at RFOUT at the trap resonance, so
       :math:`|S_{22}| \ge 0.968` and μ ≤ 1.033 at every corner.
     - fatal
     - 1.8 Ω of rsil in series with the output trap (2.8 Ω since the second landing, for μ of 1.10 or more); L2 and Cb carry the rest of the H2 rejection.
     - ``make network``: least 1/\|S22\| 1.109 at 5.01 GHz (cap typ), 1.109 at 4.79 GHz (wcs), 1.109 at
       5.29 GHz (bcs), so the ceiling on μ is above 1.05. ``signoff sim ... sparam --corner tt``: μ_min 1.093 at
       5.01 GHz (−40 °C) and 1.123 (85 °C). CI: row mu at every corner and both temperatures, 1.089 (fast_hot, −40 °C) to 1.129, the least always
       at the output trap (4.79 to 5.25 GHz). H2 at fast_hot: CI row h2, −56.9 dBc at +8 dBm output. With
       2.8 Ω, ``make network`` reads the least 1/\|S22\| 1.151 at cap typ, wcs and bcs and CI at commit 7f8febb
       reads μ 1.117 (fast_hot and slow_hot_fast_passives, −40 °C) to 1.172, and H2 −54.5 dBc at slow_hot.
   * - R2
     - With only the collector traps absorbed, RFOUT sits at 38.5 − j20.8 Ω and the collector 23 % low; a
       damper tank of 1 to 2 nH detunes with cap_cmim.
     - serious
     - Named π match; damper tank of 16 nH; collector load 47 Ω ± 5 %; loss budget 0.45 dB.
     - ``make network`` with the collector damper (L1): \|Z_col\| at f0 47.3 Ω (typ), 45.4 Ω (wcs),
       47.2 Ω (bcs), all within 47 Ω ± 5 %, at 0.4°, −10.8° and +12.1°. Loss 0.594, 0.648 and 0.565 dB:
       **open**, over the 0.45 dB budget by up to 0.20 dB (before the damper 0.53, 0.58 and 0.50 dB; the
       choke and L2 cost about 0.2 dB each).
   * - R3
     - A five-transistor NMOS-input op-amp cannot pull its output down to the replica's V_BE of 0.77 V.
     - fatal
     - NMOS-input folded-cascode op-amp, single stage, with its output on a PMOS device.
     - Loop bench with operating-point prints, ``signoff sim ... loop --corner tt,fast_hot --at
       vdd=1.8,2.0,2.2`` (before the fold fix below): bias line held at 0.70 to 0.84 V; input pair 0.81 to
       1.13 V above V_DS,sat; tails 0.21 to 0.49 V above. The same bench at slow_hot (85 °C, 1.8 V) then found
       the fold cascode 0.145 V inside triode and 4 dB of loop gain, a fault the finding did not name; widening
       the fold devices fixed it (doc/failures.rst). After the fix, CI's loop bench at all four corners and
       both temperatures: bias line 0.70 to 0.84 V, input pair at least 0.90 V and tails at least 0.17 V
       above V_DS,sat, DC loop gain 53 to 81 dB. Trim at fast_hot (CI): 5.548 mA, code 36, settle 0.034 LSB.
   * - R4
     - Under drive the bank's DC base current rises to 0.3 to 1.2 mA; an op-amp that sources 0.3 mA lets the
       bias line sag.
     - serious
     - The op-amp sources up to 3 mA through a fast output device and a slow helper; the Q2 network is a
       V_BE multiplier fed with 0.6 mA or more.
     - CI stress (2.2 V, 85 °C, +6 dBm, with the collector damper): at tt the op-amp sources 0.078 mA and the
       bias line moves −0.35 mV; at slow_hot 0.135 mA and −0.48 mV. The op-amp's reserve of 3 mA is far
       above Q1's base current. Q2's bases draw 1.08 mA at tt and 1.11 mA at slow_hot, because Q2 saturates,
       and VB2 sags 95 and 115 mV: **open**, against the architecture's 20 mV (L2). CI tx: VB2 moves −12.9 mV
       at tt, −7.1 mV at slow_hot and −2.1 mV at fast_hot.
   * - R5
     - Two high-impedance poles (op-amp output and replica collector) within a factor of two: crossover
       above 100 MHz with under 10° of margin.
     - serious
     - 15 pF Miller capacitor from the replica collector to the bias line in the core.
     - CI, row bias_loop_pm at the four corners and −40 and 85 °C: phase margin 58.3° (fast_hot, 85 °C) to
       63.8°, crossover 2.69 to 3.53 MHz. CI row cal_settle: 0.008 to 0.034 LSB.
   * - R6
     - A voltage break at the op-amp output reads the loop gain 35 dB high, and an L–C break removes the
       dominant pole.
     - serious
     - Tian's double injection at the op-amp output (series voltage, then shunt current).
     - Loop bench, double injection (CI): 63.3° at 3.41 MHz (tt, −40 °C), 58.3° at 2.69 MHz (fast_hot, 85 °C). Against it, ``make review-dac-step``: a
       1-LSB DAC step overshoots 3.5 to 3.7 % and settles to 2 % in 112 ns at tt, and 4.0 % and 143 ns at
       fast_hot, 85 °C, as a loop with about 60 to 65° of margin does. The second small-signal method (a break
       at the op-amp's input gate) was not run.
   * - R7
     - Two back-to-back 10-period windows pass a drift of 1.2 dB still to come with a 100 ns loop.
     - serious
     - A figure is taken only when Pout, the bias line, VB2 and every supply's average current hold between
       two windows three loop time constants apart (180 ns here).
     - ``make review-tx-continued``, the tx deck at tt with its last plateau held to 3 µs of drive (extracted
       core, run with the fine windows' first, PWL-edged gate, 1223 CPU s, 29 steps a period over the held
       plateau and 130 in its last window): at the bench's own stop, 550 ns
       into the +2 dBm plateau, the rule found the step settled with Pout 14.012 dBm and PAE 45.13 %; held
       to 3 µs of drive, Pout moved −0.0001 dB, PAE −0.009 points, the bias line +0.002 mV, VB2 +0.003 mV and
       the VCC current +0.02 %, all well within the rule's tolerances. The first version of the script put
       the own stop 1 ns late, so that the coarse step entered both of its windows, which then read the VCC
       current 0.34 % apart and called the step unsettled; the own stop now counts from the start of the drive's 1 ns ramp. The
       first run of this deck was killed for memory at 2.47 µs of drive (doc/failures.rst). The rule itself
       worked in the first tx runs at tt: with the windows 285 ns apart, the 0 dBm step read unsettled
       (supply current +0.10 %) because the early window lay in the recovery, and the bench printed no
       figure.
   * - R8
     - About 0.5 µs of RF a run and 70 to 110 transmit runs a sign-off run cannot close on two cores.
     - fatal
     - One tx bench per corner with settled steps; no global step limit in powerup; every bench prints its
       CPU time.
     - CI at the commit that added the fine measurement windows (eight runs on eight cores), runs × CPU
       seconds: tx 4 × 608 to 1016 (3053), stress 3 × 899 to 1192 (3135), powerup 4 × 322 to 535 (1546),
       trim 20 × 38 to 50 (838), sparam 8 × 37 to 48 (341), loop 8 × 36 to 40 (299), idle 1 × 31, and the
       planted fault's idle run. The benches' cpu_s sum to 2.57 CPU hours and ``bash .ci/run`` took 29
       minutes, within the revised 5 hours and 50 minutes, and no run took over 20 CPU minutes: the longest
       were stress at fast_hot (1192 s, 106 steps a period, 8 s inside the limit) and tx at slow_cold
       (1016 s, 26 to 43 steps a period between its windows and 130 in them). Steps a period at tt: tx 24 to
       31 (130 in the windows), stress 95 (314), powerup 42. The landing before took 1415 s for tx at
       slow_cold; the first landing's CI took 7.7 CPU hours and 81 minutes. Accuracy at half the step: L3.
   * - R9
     - A residue near the threshold leaves an open-loop comparator mid-rail, and the bridge turns that into
       an unknown code bit.
     - serious
     - Preamplifiers and an output stage on the 1.2 V rail; one threshold in the bridge into the logic.
     - ``make review-trim-residue`` (tt, no mismatch, 24.8 MΩ from the reference node to ground): last
       residue −0.020 LSB; no unknown output on the code or CAL_DONE; code 34, as without the resistor.
   * - R10
     - A 1 MΩ IREF source, unequal ballast drops and the SAR's one-sided error add up to more than the
       mismatch budget.
     - serious
     - Sliver ballast four times a finger's; IREF from 50 MΩ into a pin below 1 V; R_ref 1.005 times the
       nominal ratio.
     - ``signoff sim ... trim --samples 0`` at the four corners: the comparator threshold, fitted over the
       search's settled trials, lies at 5.529 (tt), 5.527 (slow_cold), 5.536 (slow_hot) and 5.520 mA
       (fast_hot) against the 5.528 mA of the fix, within 0.15 %, after the cascode fix of L4 (before it,
       5.492 to 5.551 mA). The trimmed current then lies one code step of about 1 % under the threshold or
       less: 5.484 to 5.518 mA (−0.28 to +0.33 %). ``make review-trim-1meg`` (tt, schematic, before the
       core was drawn): 5.396 mA with a 1 MΩ source, 1.5 % below the 50 MΩ run, same code.
   * - R11
     - The replica's V_CE at 0.75·VDD is 1.65 V at 2.2 V, over the model's 1.6 V, and the DAC has only
       0.45 V at 1.8 V.
     - minor
     - Replica collector at 0.72·VDD; DAC units twice as wide (after the run below).
     - Loop bench operating point: replica V_CE at most 1.534 V (fast_hot, −40 °C, 2.2 V). At slow_hot
       (85 °C, 1.8 V) the DAC's fixed source had 0.05 V of margin; with the wider units it has 0.20 V, and
       at least 0.20 V at every corner run. The model's limit warnings were not switched on.
   * - R12
     - A fixed VB2 window cannot follow V_BE over the corners.
     - minor
     - Budget Q1's V_CE at the current peak, 0.35 V or more.
     - CI tx: Q1's least V_CE 0.327 V at tt, 0.378 V at slow_hot, 0.430 V at fast_hot and 0.116 V at
       slow_cold. Under stress 0.134 V at tt, 0.156 V at slow_hot and 0.139 V at fast_hot:
       **open**, Q1 saturates at the current peak at slow_cold and under stress, although every transmit
       row is met.
   * - R13
     - With cap_cmim ±10 % the collector traps detune and about 35 dB of H2 rejection is lost.
     - minor
     - Budget H2 and H3 at the capacitor corners, with rejection from L2 and Cb.
     - ``make network`` with the collector damper: H2 transfer −74.1 (typ), −49.3 (wcs) and −48.4 dB (bcs);
       H3 −61.6, −42.8 and −41.0 dB. CI tx with the fine measurement windows (L3): H2 −55.1 dBc at slow_hot,
       −56.3 dBc at slow_cold and −56.9 dBc at fast_hot, H3 −62.2, −65.4 and −62.6 dBc, so the wcs corner
       leaves 13.1 dB of margin on H2 to the row and 5.1 dB to the −50 dBc budget: met. Before the fine
       windows the bench read H2 −46.7 dBc at slow_hot, which was a figure of its step.
   * - S1
     - A comparator stuck high ends the search at code 63 with Iq near 7.1 mA; the function row still passes
       on output power, and no row judges the calibrated current away from slow_cold.
     - serious
     - powerup prints pout_dbm only when CAL_DONE is high and the calibrated Iq lies within 5.06 to 5.94 mA;
       the project's own row iq_powerup holds that current at every corner.
     - tests/test_transmit.py: a record with Iq 7.1 mA or 5.0 mA, or with CAL_DONE low, gives no output
       power (passes). ``signoff sim ... powerup --corner tt``: CAL_DONE high, Iq 5.481 mA, code 34, Pout
       12.82 dBm. CI: CAL_DONE high at every corner; row function 10.24 dBm (fast_hot) to 13.64 dBm
       (slow_cold); row iq_powerup 5.449 to 5.548 mA.
   * - S2
     - Transmit rows are judged on the schematic core, not the extracted one, so a wiring loss in the banks
       would pass.
     - serious
     - The core is drawn (layout/core.py) and every bench of signoff/mekra_trap.toml simulates its
       extracted netlist (capacitance only).
     - CI on the extracted core: every row as in the README. ``signoff sim ... sparam --corner tt``: μ_min
       1.093 (−40 °C), S21 9.53 dB extracted against 11.32 dB on the schematic: **open**, the bases carry
       11.4 fF each to ground.
   * - L5
     - The core cell held the Miller capacitors, the bias-line bypass, the sense load, R_ref and ideal wire
       loads, which the layout does not.
     - serious for LVS
     - Those parts moved to circuits/loop_caps.spice and circuits/sense_ref.spice; the core lost its wire
       loads and its ideal emitter-return resistor.
     - ``signoff run signoff/mekra_trap_core.toml``: DRC no violation, LVS 201 devices and 7 ports match,
       core.wiring_fF 2007, row sense_ratio 0.2489 to 0.2493 at tt, slow_cold and fast_hot (extracted).
   * - M5
     - The collector's peak current is near 70 mA, and extraction (capacitance only) cannot see the bus's
       IR drop.
     - serious
     - Collector bus of 20 µm TopMetal2, its resistance worked by hand in layout/core.py.
     - Hand calculation: 0.40 Ω end to end, 3.5 mV to the end fingers with the bus fed at its centre,
       1.75 mA/µm at 70 mA. stress now prints the peak collector current as the sum of the 32 Q2 collector
       currents: 92 to 105 mA at the three stress corners with the 190 Ω Q2 feed that was tried (L2), which
       is 2.6 mA/µm in the 20 µm bus and 5 mV to the end fingers. CI with the landed Q2 bias: 95.6 to
       113.8 mA (fast_hot), so 2.8 mA/µm and about 5.7 mV by the same hand figures. The current-density rule
       of TopMetal2 was not checked.
   * - L1
     - The collector rings at 6f0 (0.83 V at +6 dBm) from the trap coils and choke with the bank's
       capacitance, and sets Q2's V_CB.
     - fatal
     - Collector damper: 20 Ω of rppd in series with an f0 tank (6.08 nH with 0.7 pF) from the collector to
       VCC, with Cb resized to 2.34 pF to keep Z_col(f0).
     - ``make network``: largest \|Z_col\| from 3.5f0 to 8f0 37.8 Ω (typ), 35.1 Ω (wcs), 41.2 Ω (bcs),
       against about 2 kΩ before; the damper costs 0.055 dB. ``signoff sim ... stress --corner tt``: 6f0 at
       the collector 0.09 V against 0.83 V, V_CB 3.25 V against 4.02 V. CI with the fine measurement windows: V_CB 3.18 V at tt, 3.07 V at slow_hot
       and 3.24 V at fast_hot, with 0.077, 0.064 and 0.077 V at 6f0 against 2.11, 2.09 and 2.13 V at f0; 4f0
       to 7f0 still sum to 20 to 25 % of f0, mostly at 4f0 and 5f0: **open**, the row vcb_q2 is missed
       (L2). tx at tt: 11.46 dBm, peak PAE 45.1 %, H2 −82.4 dBc, H3 −75.5 dBc.
   * - L2
     - Q2 saturates at nominal drive, and VB2 cannot source its base current.
     - serious
     - A 190 Ω feed with an Nx = 8 multiplier whose base is held by 10 pF, and a small VB2 bypass so that
       VB2 rides with the collector, was tried and not landed.
     - ``signoff sim ... stress`` with the 3 pF bypass: V_CB 2.79 V (tt), 2.70 V (slow_hot), 2.85 V
       (fast_hot); tx 10.44 dBm at tt and 7.96 dBm at fast_hot, under the pout row; sparam and loop found no
       operating point at fast_hot and 85 °C. 4 pF and 5 pF bypasses: 2.88 to 2.94 V, a tx step left
       unsettled and a stress run stopped (doc/failures.rst). **Open**: the landed macro keeps the first Q2
       bias, and in CI its bases draw 1.04 to 1.23 mA and VB2 sags 77 to 130 mV under stress.
   * - L3
     - Transmit runs cost five times their budget.
     - fatal for CI
     - Four-device level shifters; saves limited to what each measure reads; steps a period printed
       beside cpu_s; the small-signal benches leak every node by 1 TΩ, which lets Newton converge at once
       on the extracted core. Then fine steps only in the windows that the measures read
       (benches/fine_windows.inc): a pilot sine at 13 f0 on an isolated capacitor under a tanh gate, with
       ngspice's default tolerance between the tx windows and trtol = 1 between the stress windows.
     - See R8 for the CI figures. Alone at tt on the extracted core (``signoff sim``): tx 1203 → 1007 CPU s,
       powerup 388 → 302 s, idle 41 → 36 s, sparam 283 → 51 s, with the figures unchanged (Pout within
       0.001 dB, H2 and H3 within 0.01 dB). A tx deck that held each plateau only until it settled was
       tried and backed out, because its in-deck check disagreed with the settled-envelope rule. The first
       review at half the step (trtol = 1 throughout, 400 ns plateaus) gave H2 −83.0 against −60.3 dBc at tt:
       the harmonics were figures of the step, which led to the fine windows (doc/failures.rst). Review runs
       with the fine windows, extracted core, at half the step (tolerance cut eightfold, pilot at 26 f0):
       ``make review-tx-half`` at tt: Pout 11.489 against the bench's 11.463 dBm (CI), PAE 45.1 % in both,
       H2 −81.2 against −82.4 dBc, H3 −81.5 against −75.5 dBc; the same deck at slow_hot, the worst corner
       of both rows (run with the gate's first, PWL-edged form): Pout 9.105 against 9.073 dBm, H2 −56.3
       against −55.0 dBc, H3 −63.3 against −61.6 dBc. So Pout holds within 0.03 dB and H2 and H3 within
       1.7 dB where they are worst, but H3 at tt, 75 dBc down, reads 6 dB high in the bench: **open** (a
       window at 26 f0 read −83.9 dBc there, so 130 steps a period still limit it). ``make
       review-stress-half`` (tt, 2.2 V, 85 °C, 2064 CPU s, 217 steps a period between the windows against
       95): Pout 15.97 against 16.11 dBm, V_CB 3.097 against 3.182 V, VB2 shift −144 against −111 mV, Q2
       base current 1.47 against 1.23 mA, 4f0 to 7f0 of the collector 17.8 against 24.7 % of f0, H2 −81.2
       against −83.3 dBc and H3 −86.5 against −78.1 dBc; its step ended unsettled on a 0.16 µA move of the
       logic-rail current, against a 1 nA tolerance. **Open**: at trtol = 1 between its windows, stress
       holds neither Pout within 0.1 dB nor H3 within 2 dB of its half-step run, and reads V_CB high and
       VB2's sag low; a half-step stress took 2064 CPU s here, over the 20 minutes of a run,
       and a coarser step stopped at the drive's onset (doc/failures.rst). ``make review-stress-quarter``,
       which would show which of the two the step converges to, was started and stopped after 47 ns of
       drive in 10 CPU minutes, since it needs over two hours of one core: not run. ``make
       review-tx-continued``: R7.
   * - L4
     - The trimmed spread leaves 3.2σ to the limit, and a wider seed set fails.
     - serious
     - The cascode gate of the reference copy from two stacked diodes; R_ref recentred; the threshold and
       the trimmed mean and σ printed.
     - R10 for the systematic part. ``signoff sim ... trim --corner slow_cold`` (16 samples, extracted core):
       trimmed mean 5.531 mA, σ 0.183 mA (3.3 %), 2.2σ to the upper limit, 5.285 to 5.894 mA; untrimmed
       4.984 to 5.745 mA. The same run before the cascode fix gave a mean of 5.478 mA and σ 3.2 %. CI, the
       same 16 samples with the own stretch rows: trimmed 5.250 to 5.863 mA, mean 5.522 mA, σ 0.188 mA
       (3.4 %), 2.2σ to the upper limit. **Open**:
       more slivers, which the architecture weighs at σ 2.2 % for about 2.8 mW, are not drawn.
   * - L6
     - The stress row ran one corner twice.
     - minor
     - The locked row runs at tt, slow_hot and fast_hot.
     - CI runs stress three times.
   * - M1
     - An RC snubber cannot damp the collector and hold the f0 loss.
     - serious
     - A damper whose tank is resonant at f0 (L1), so the branch is open at f0 and 20 Ω above 3f0.
     - ``make network``: as L1, 0.055 dB of loss.
   * - M2
     - A stiff Q2 feed and more slivers together break pq.
     - serious
     - Counted in idle's pq.
     - ``signoff sim ... idle --corner tt``: 17.37 mW as landed; 21.36 mW with the 190 Ω feed that was tried.
   * - M3
     - A faster bias loop breaks bias_loop_pm.
     - serious
     - The loop was not made faster.
     - Loop bench, ``signoff sim`` at fast_hot: 58.1° at 2.68 MHz (85 °C), 61.7° (−40 °C); CI for every
       corner.
   * - M4
     - The CPU budget could not close on the first plan.
     - serious
     - The revised budget of C3 and the table of runs × CPU seconds in R8.
     - Cost met in an earlier CI (R8); **open** again in CI at commit a0f6b42, 12.4 CPU hours and 148
       minutes with the model bench (N3). CI at commit 78afc69: 5.20 CPU hours and 51 minutes, still
       **open** by 4 % and one minute, and the model bench's run at a corner over 20 CPU minutes (N3);
       accuracy at half the step still **open** (L3).
   * - N1
     - The model's table run stops at the default tolerance above +3 dBm, with the Q2 bias transistor's
       self-heating at NaN (tt, 0.95 ns after the fine step of the +3 dBm onset ended), so no model figure
       is printed.
     - fatal
     - Every plateau of +2 dBm and more runs at the fine windows' step throughout (``benches/model.py``);
       a 20 ns ramp, itl4 = 100, rshunt and pilots at 3 and 4 f0 were tried and stopped, and pilots at 6
       and 10 f0 ran but moved the windows (failure notes).
     - CI at commit a0f6b42: the table ran through +8 dBm at all four corners, 130 to 131 steps a period over
       +4 and +8 dBm, and the check through its plateau at +4, +5.4 and +8 dBm.
   * - N2
     - The plateaus (400 ns at +3 to +8 dBm, 650 ns in the check) are shorter than tx at slow_cold and stress
       at tt needed to settle (550 and 750 ns).
     - serious
     - The drive starts 9 µs into each run, 3.5 µs after the search's last code as in tx, with plateaus
       of 250, 450 and 450 ns at −20, −6 and +1 dBm in one staircase, and from no drive 500 ns at +4 dBm
       and 600 ns at +8 dBm, and in the check that of the table's run from no drive at the first drive
       at or above the check's; every plateau is judged by the settled-envelope rule, and
       none that moved prints a figure.
     - CI at commit a0f6b42 (one staircase, 450 and 550 ns at +4 and +8 dBm, a 650 ns check): all 20
       table plateaus and the four checks settled. Before the fine step throughout, ``signoff sim ...
       model`` found +4 dBm at slow_cold (icc −0.109 %) and the check at slow_hot (idd −0.21 %)
       unsettled; from no drive, +4 dBm at 450 ns and +8 dBm at 500 ns read unsettled at slow_hot
       (failure notes). CI at commit 78afc69: all 20 table plateaus and the four checks settled.
   * - N3
     - The model bench takes about three times the 20 CPU minutes that a run may take in CI.
     - serious
     - Five table drives in place of six, and the quiescent comparison first, so that a macro that
       differs from its blocks costs under a minute. No cheaper table holds the settled-envelope rule at
       +4 and +8 dBm. The bench now runs its transistor runs side by side in three stages (the two
       quiescent runs; the weak staircase, +4 dBm and +8 dBm each a single plateau from no drive; the
       check) (failure notes).
     - CI at commit a0f6b42: 5730 to 6284 CPU s a corner (table 3462 to 4096 s, check 2012 to 2166 s,
       quiescent runs about 150 s) as one chain. ``signoff sim ... model`` at the four corners, four at
       once on eight cores: every run under 20 CPU minutes (quiescent 22 to 41 s, weak staircase 267 to
       449 s, +4 dBm 534 to 618 s, +8 dBm 594 to 751 s, check 734 to 915 s), 2240 to 2790 CPU s a
       corner, and 24 to 30 minutes a corner from start to end; every plateau settled and every row met
       (tt with the earlier plateaus of 450 and 500 ns and a 500 ns check).
       CI at commit 78afc69: 2552 to 2872 CPU s a corner in six simulations of 29 to 880 s, about 37
       minutes a corner from start to end, every plateau settled and every row met. The strong rows from
       no drive agree with the staircase rows of CI at commit a0f6b42 within 0.0012 dB of Pout, 0.013° of
       phase and 0.04 % of DC power. The bench's run at a corner stays over 20 CPU minutes; **open**,
       listed under budget in the pending list.
   * - N4
     - The fault aimed at the model (the Q2 bias fed from VDDL in the top level) moves no figure of the
       table, only the macro's.
     - minor
     - None: a slip in a block that the table also simulates moves the model and the macro alike, so no
       comparison of the two can see it. The model bench compares the assembled macro with its blocks,
       and the slip shows there.
     - By hand at tt on a patched copy: the bench stopped at its quiescent comparison, VB2 1.099 V in the
       macro against 1.306 V in the blocks, after 52 CPU s. CI at commit a0f6b42: stopped at all four
       corners, but a run that ends in an error is no catch for signoff (failure notes). The comparison
       now prints model.quiet_bias_error_mv and model.quiet_iq_error_pct, held by the project's rows
       model_quiet_bias (10 mV) and model_quiet_iq (3 %), and the fault is aimed at model_quiet_bias: by
       hand at tt on a patched copy, 207.4 mV, row missed, 68 CPU s.
   * - N5
     - The logic fault is caught only by 3 µs supply ramps, where the correct search settles to 0.242 LSB
       against 0.25.
     - serious
     - The hold's comment and the logic bench's slow ramps are 2.5 µs.
     - Logic bench: 0 failures, worst settling 0.119 LSB at 2.5 µs; with the fault, 59 failures.
   * - N6
     - The benches released RST_N at 0.1 µs, with VDDL at a tenth of its level. On silicon the registers
       come up with their supply after the reset, and a search past its last bit never ended.
     - serious
     - The benches release RST_N at 1.1 µs, after the ramp, with CAL_EN raised at 0.2 µs during it; the
       datasheet asks for RST_N low until VDDL is up; the search restarts from that state.
     - Logic bench case "search past its last bit": 0 failures, 1 without the fix. ``signoff sim ... trim``
       at slow_cold in this order: 11 cycles, settling 0.009 LSB, 5.484 mA.
   * - N7
     - The search takes 10 edges against the plan's 8, and counts from the later of CAL_EN and the reset
       release, not from CAL_EN.
     - minor
     - Stated in the datasheet: ten edges after the later of the two, 11 after CAL_EN in the benches'
       order, within the limit of 12.
     - CI row cal_cycles: 11 in each of its 20 trim runs (four corners and 16 mismatch samples at slow_cold),
       with cal_settle 0.014 LSB at the most.
   * - N8
     - error_db cannot see the interpolation: the peak-PAE drive tends to fall on a table drive.
     - minor
     - The bench prints drive_from_table_db, and the datasheet says what the agreement covers.
     - CI at commit a0f6b42: drive_from_table_db 0 at tt, slow_cold and fast_hot, 1.4 dB at slow_hot, where
       error_db is 0.274 dB (the model low); the others 0.0006 to 0.0018 dB.

   * - P1
     - The 55 Ω termination across RFIN takes at least four fifths of the drive; S21 at f0 is 4.1 dB hot,
       and at 0 dBm the stage sits on the steep part of its AM-AM curve.
     - serious
     - An input match into the bank, damped resistively at RFIN away from f0. **Open**: designed in six
       versions, none landed, because the drive that meets the fifth corner raises V_CB (P3).
     - sparam now prints the bank share: 0.029 to 0.044 with the first network (CI at commit 7f8febb), so
       the termination takes more than four fifths. ``signoff sim ... sparam`` at five corners and both temperatures (extracted
       core): half the drive in the bank gives S21 16.97 to 21.54 dB; 100 Ω in series gives 9.99 to 15.6 dB
       and a share of 0.10 to 0.155, with S11 −22.4 dB or less. Both in doc/failures.rst.
   * - P2
     - At slow bipolars with bcs passives, 1.8 V and 85 °C, powerup reads 6.31 dBm.
     - serious
     - The fifth corner, slow_hot_fast_passives, is in the limits; the match of P1. **Open**.
     - With 220 Ω in series into the bank, ``signoff sim`` at slow_hot_fast_passives read 11.08 dBm in
       powerup and 11.19 dBm in tx (settled), and tx read 13.63 dBm at slow_cold. The rows function and
       pout stand in signoff/pending, since that network raised V_CB (P3).
   * - P3
     - The 190 Ω Q2 feed met V_CB but cost output power and the operating point; the V_BE multiplier turns
       off as VB2 sags, and transients stop in it.
     - serious
     - A Q2 bias that sources the rectified base current with VB2 held stiff, and a bypass at the bank.
       **Open**: a stiff VB2 has not yet been shown to lower V_CB with more drive.
     - A regulated Q2 bias with 20 pF at the bank (schematic core): stress stopped at the onset at tt and
       fast_hot, and at slow_hot Q2's base drew 11.6 mA with V_CB 3.20 V. With 100 Ω in series at the input,
       stress at fast_hot read V_CB 4.08 V, the collector 0.05 to 5.29 V and VB2 160 mV down; stiffer
       multiplier feeds stopped at the onset. All in doc/failures.rst.
   * - Q1
     - +10 dBm at 1.8 V is past the knee, and a 3 dB spread cannot hold.
     - serious
     - +9 dBm at every corner within 4 dB. **Open**, with P1.
     - The knee is not the limit: with 220 Ω in series, tx read 11.19 dBm at slow_hot_fast_passives and
       13.63 dBm at slow_cold at 0 dBm of drive (2.4 dB apart), and 100 Ω read 13.87 dBm at
       slow_hot_fast_passives.
   * - Q2
     - A partly bypassed Q2 base with the gain of P1 takes μ at f0 under 1.05.
     - serious
     - VB2 held stiff at f0; V_CB set by VB2's DC. **Open**, with P3.
     - sparam now prints \|S12\| and μ at f0. With the base held by the first network (9 pF), μ at f0
       read 1.126 to 1.194 with half the drive in the bank and 1.227 to 1.290 with 100 Ω in series
       (``signoff sim``), and 1.236 to 1.285 with \|S12\| −57.0 to −59.9 dB with the first input network
       (CI at commit 7f8febb), all on the extracted core.
   * - P4
     - The model's agreement is read on its own table at three corners of four; between rows it is 0.26 to
       0.51 dB from tx.
     - serious
     - Table drives dense where the curve bends, and a row of the project's own between rows. **Open**.
     - None yet.
   * - P5
     - The model bench runs three ngspice processes inside one signoff worker; CI took 5.20 CPU hours and
       51 minutes.
     - serious
     - 45 minutes, 4.4 CPU hours, one ngspice at a time in the model bench. **Open**.
     - The budget row in signoff/pending.
   * - P6
     - benches/review/run.py copies the corner table and has four corners where the limits have five.
     - minor
     - The review decks as benches of a second configuration that includes the limits file. **Open**.
     - None yet.
   * - Q3
     - 45 minutes and 5 CPU hours cannot both hold.
     - serious
     - 4.4 CPU hours and 25 CPU minutes a corner for the model bench. **Open**, with P5.
     - None yet.
   * - T1
     - With one clamp string and a series-resistor input, V_CB at fast_hot and +6 dBm reads 3.20 V (a
       schematic rebuild with 100 Ω in series), since the string's series resistance sets its voltage at
       84 mA.
     - fatal
     - Four strings side by side (not landed).
     - ``signoff sim ... stress --corner fast_hot`` (extracted core, 220 Ω): one string 3.02 V, four strings
       2.642 V with 11.3 mA average in the clamp, settled.
   * - T2
     - The plan's text ran the V_CB row at tt and slow_hot at their own supply and temperature.
     - minor
     - None in the circuit. The row already runs at 2.2 V and 85 °C at tt, slow_hot and fast_hot; only the
       plan's text was wrong.
     - CI row vcb_q2 at its three corners, each at 2.2 V and 85 °C.
   * - T3
     - At 1.8 V under drive VB2 sags and the V_BE multiplier cuts off: −224 mV at slow_cold and 0 dBm with
       100 Ω in series, 1 µA left in the multiplier; a 340 Ω feed does not help, because Q2's forward
       base-collector junction takes what the feed gives.
     - serious
     - None landed. **Open**, under vb2_stiff in signoff/pending.
     - ``signoff sim ... tx --corner slow_cold`` (220 Ω, four strings): VB2 −175 mV, Q1's least V_CE
       0.095 V, Pout 13.56 dBm, H2 −57.2 dBc and H3 −61.6 dBc at +8 dBm output, settled.
   * - T4
     - The clamp conducts in normal operation at 2.2 V: 6.0 mA average at fast_hot and 0 dBm, PAE 36.7 %
       against 53.2 % without it (schematic rebuild, 100 Ω).
     - minor
     - The plan's "microamps" corrected; the model's table runs carried the clamp, so the model saw it (not landed).
     - ``signoff sim ... tx --corner fast_hot`` (220 Ω, four strings): peak PAE 32.6 %, Pout 13.48 dBm at
       0 dBm.
   * - T5
     - VB2 rises past the plan's +100 mV under stress and swings within each cycle, since the 9 pF
       bypass is 7.8 Ω at f0 against the clamp's peaks.
     - minor
     - None taken. The rise lifts Q1's V_CE and does not enter V_CB, which the clamp bounds. **Open**, under
       margins in signoff/pending.
     - ``signoff sim ... stress --corner fast_hot`` (220 Ω, four strings): VB2 +203 mV.
   * - T6
     - S21 at f0 stays under 10 dB at 85 °C (9.82 dB at wcs, 2.2 V and 85 °C with 100 Ω in series, in the
       schematic rebuild).
     - minor
     - None. At a fixed Iq the bank's gm falls by 3.7 dB from −40 to 85 °C, and with 100 Ω in series stress
       and tx each passed 23.5 CPU minutes without finishing (doc/failures.rst), over the 20 minutes of one
       run. The output power at 0 dBm is held instead. **Open**, under drive in signoff/pending.
     - ``signoff sim ... sparam`` at five corners and both temperatures (220 Ω): S21 6.64 to 12.58 dB,
       S11 −19.4 dB or less, μ_min 1.117 to 1.174, bank share 0.047 to 0.075.
   * - W1
     - The op-amp's helper takes its gate from the output gate through 200 kΩ into 10 pF, a doublet near
       70 kHz inside the 3 MHz loop. After 0.14 mA is drawn from the bias line with no carrier, the bank
       current takes 0.48 to 2.06 µs to stay within 0.05 % of its final value.
     - serious
     - One output path. The fold drives a 1:10 PMOS mirror onto the bias line with a 100 µA standing
       pull-down, the pair has 80 µA tail halves and 4.7 kΩ of degeneration, and the Miller capacitor is
       45 pF with a 173 Ω nulling resistor. The helper is gone.
     - bias_step (new, row bias_step_settle at 450 ns) at five corners and −40 and 85 °C: 131 to 256 ns
       in CI at commit 6d1bc16, against 479 to 2064 ns with the helper (``signoff sim``). The same bench at four crossings at
       both temperatures: 141 to 293 ns. ``signoff sim ... loop``: 70.2 to 83.2° at 3.22 to 5.68 MHz.
       The crossover is over the plan's 5 MHz at three of ten points (signoff/pending, margins).
   * - W5
     - Under drive the loop rang with a period of about 100 ns, since the output device's transconductance
       rose with the rectified base current. With 0.15 mA drawn, the old op-amp's crossover read 9.7 to
       12.6 MHz with 29.5 to 32.5°.
     - serious
     - As W1. The mirror's fixed ratio holds the transconductance, so the crossover does not move with the
       load (5.08 against 5.06 MHz at fast_hot, 85 °C, with 0.15 mA drawn, scratch copy of the loop bench).
     - tx prints each step's envelope settling time (row tx_envelope_settle at 450 ns). CI at commit
       6d1bc16 (trtol=1 between the windows, 450 ns plateaus): 77 to 212 ns over the five corners, the
       longest 212 ns at slow_hot, every step settled, with no ring. The old op-amp at fast_hot left the 0 and +2 dBm envelopes unsettled at the default step.
   * - U1
     - An emitter-follower output needs about 1.75 V of base drive at slow_cold, −40 °C.
     - serious
     - The output stays a common-source PMOS.
     - ``signoff sim ... loop`` at slow_cold, −40 °C: pair margin 1.04 V, tail margin 0.19 V, DAC
       margin 0.26 V.
   * - U2
     - A larger output device lowers the gate pole towards the crossover.
     - serious
     - The gate is the diode of the 1:10 mirror, so its impedance is 1/gm of the diode.
     - Scratch AC run of the op-amp schematic: gate pole 33 to 45 MHz at quiescent and 55 to 71 MHz with
       0.15 mA drawn, at least 6.5 times the crossover. ``signoff sim ... loop``: 70° or more everywhere.
   * - U5
     - 0.05 % within 450 ns from a first deviation of 70 % needs a time constant of 60 ns or less.
     - minor
     - The slowest crossover is 3.22 MHz (49 ns), and the windows sit three 50 ns time constants apart.
     - ``signoff sim ... bias_step``: first deviation 63 to 67 %, settling 131 to 256 ns.
   * - W2
     - After the search the comparator rests at its threshold and toggles under drive. In the 220 Ω version
       the logic-rail current rose from 0.06 to 0.4 µA in the last window of tx's 0 dBm plateau at fast_hot,
       and in the clamp version it moved 3.9 % between the windows of a +2 dBm step at a crossing, so those
       steps printed no figure.
     - serious
     - The comparator is parked while CAL_DONE is high. A seventh level shifter takes CAL_DONE to a park
       signal on VDD, which grounds the comparator's bias diode (every tail and the sink off), holds the
       tails, the mirror and the gain stage's input at VDD and its output at ground (out low), and opens a
       40 µm PMOS in the source of the comparator's 10 µA feed in the bias block, whose source node is
       then grounded. No parked node rests on leakage alone. A first version left those nodes to leakage,
       which would take milliseconds to settle, and sparam's operating point at tt and 85 °C, taken from
       the end of its transient, failed with a NaN in a Q2 finger's self-heating. A new CAL_EN clears
       CAL_DONE as its search starts, two cycles before the first decision. The code-search decks raise
       park with the final code, and the model's RF path sees the comparator parked.
     - ``signoff sim ... idle --corner tt``: pq 17.374 mW before, 17.277 mW after, idd 3.1578 and
       3.1096 mA, iddl under 1 pA in both. ``signoff sim ... trim`` without mismatch: code 34, Iq
       5.4844 mA, 11 cycles, 0.0086 LSB at slow_cold and code 35, 5.5184 mA, 11 cycles, 0.0083 LSB at
       fast_hot, before and after. ``signoff sim ... sparam --corner tt``: μ_min 1.126 (−40 °C) and
       1.171 (85 °C), as before. ``signoff sim ... tx --corner fast_hot``: every step settled before and
       after, iddl within 0.1 nA in both windows of each step, idd 49 µA lower, Pout 8.623 and 8.618 dBm
       at 0 dBm. The landed input network did not toggle the comparator at fast_hot,
       so this run shows the quiet rail and not the fault. Recalibration deck (``benches/review/recal.sp``)
       at slow_cold through ``signoff sim`` on a scratch configuration that lists it as a bench: the same
       code both times in 16 of 16 samples, and code 34 both times without mismatch. The first version ended on the same code in 15 of 16, and in
       the other the bit-1 trial read 0.32 and 0.36 mV at the comparator input against a threshold
       between the two, about 0.01 LSB apart, so one search kept the bit and the other did not.
   * - U7
     - Holding the comparator's output low stops only what the logic sees. The stages on VDD would still
       toggle at the threshold beside the RF path.
     - serious
     - As W2. The stages and their bias are off while parked, as well as the output held low.
     - ``signoff sim ... idle --corner tt``: the VDD current falls by 48 µA, the comparator's 50 µA less
       about 2 µA that the park level shifter draws with its input high. ``make review-recal``: code 34
       both times, CAL_DONE low during the second search and the comparator's output low between the
       two.

Crossings
---------

After the output trap's resistor was raised to 2.8 Ω, the output network's shortest bench (sparam) and tx
were run once at crossings of the ranges that the five corners skip, with ``signoff sim`` on the extracted
core and a scratch copy of the limits that holds these corners (not committed). sparam runs at −40 and
85 °C at each. The first input network and the first Q2 bias were in place.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Crossing
     - sparam
     - tx
   * - ff, bipolars bcs, passives bcs, 1.8 V, 85 °C (fast and hot at low supply)
     - μ_min 1.117 (−40 °C) and 1.161, S21 8.8 and 5.1 dB
     - Pout 8.55 dBm at 0 dBm, PAE peak 35.3 %, H2 −56.5 dBc, H3 −62.8 dBc, settled
   * - ss, bipolars wcs, passives bcs, 2.2 V
     - μ_min 1.117 and 1.161, S21 7.7 and 4.1 dB
     - not run
   * - ss, bipolars wcs, passives bcs, 1.8 V, −40 °C
     - as slow_hot_fast_passives (sparam sets its own temperatures)
     - Pout 11.05 dBm, PAE peak 44.0 %, H2 −56.5 dBc, H3 −63.9 dBc, Q1's least V_CE 0.29 V, settled
   * - ff, bipolars bcs, passives wcs, 1.8 V, 85 °C
     - **Miss**: the operating point was not found at 85 °C at the default gmin, nor at both
       temperatures at a gmin of 1e-10 S (Newton met a NaN in a Q2 finger's self-heating node)
     - **Miss**: stopped at the +2 dBm onset in the Q2 bias's multiplier transistor; the −5 and 0 dBm
       steps had settled, with 11.79 dBm at 0 dBm and H2 −54.0 dBc
   * - ff, bipolars bcs, passives wcs, 2.2 V
     - μ_min 1.135 (−40 °C) and 1.170 (85 °C, at a gmin of 1e-10 S; the default gmin found no operating
       point), S21 10.9 and 7.2 dB
     - not run

The two misses stand in signoff/pending under crossings. At 85 °C they are the stops met with more drive
(doc/failures.rst), at a crossing that the corners do not reach.

Crossings of the clamp version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the collector clamp and the 220 Ω series match in place (not landed), the RF path's shortest bench (sparam) and tx were run
once at the crossings of the ranges that the five corners skip, with ``signoff sim`` on the extracted core
and a scratch copy of the limits that holds these corners (not committed). sparam runs at −40 and 85 °C at
each, so the crossings of passives against bipolars at both temperature ends are covered by its two runs
at each supply. tx reads Pout at 0 dBm of drive, and H2 and H3 at +8 dBm of output.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Crossing
     - sparam (−40 and 85 °C)
     - tx
   * - ff, bipolars bcs, passives bcs, 1.8 V, 85 °C (fast and hot at low supply)
     - μ_min 1.117 and 1.161, S21 12.5 and 8.8 dB, S11 −20.3 dB or less
     - Pout 13.24 dBm, PAE peak 44.6 %, H2 −56.1 dBc, H3 −65.0 dBc, settled
   * - ss, bipolars wcs, passives bcs, 1.8 V, −40 °C
     - μ_min 1.117 and 1.161, S21 11.2 and 7.5 dB
     - Pout 13.96 dBm, PAE peak 50.3 %, H2 −59.0 dBc, H3 −56.5 dBc, Q1's least V_CE 0.084 V, VB2
       −157 mV, settled
   * - ss, bipolars wcs, passives bcs, 2.2 V, 85 °C
     - μ_min 1.117 and 1.161, S21 11.3 and 7.6 dB
     - Pout 11.27 dBm, PAE peak 35.3 %, H2 −55.1 dBc, H3 −61.8 dBc, settled
   * - ff, bipolars bcs, passives wcs, 1.8 V, 85 °C
     - μ_min 1.135 and 1.171, S21 11.9 and 8.1 dB (the operating point that the first network missed
       here is found)
     - **Miss**: the −9 and 0 dBm steps settled (12.76 dBm at 0 dBm, H2 −55.2 dBc at +2 dBm), but the
       +2 dBm step ended unsettled, with the logic-rail current 3.9 % and idd 0.104 % apart between its
       windows, so tx printed no figure
   * - ff, bipolars bcs, passives wcs, 2.2 V, −40 °C
     - μ_min 1.135 and 1.171, S21 11.9 and 8.2 dB
     - Pout 15.66 dBm, PAE peak 41.5 %, H2 −56.6 dBc, H3 −53.5 dBc, settled

The miss is listed under crossings in signoff/pending. In the earlier 220 Ω run at fast_hot the logic rail's
current moved because the idle comparator, left at its threshold by the code search, crossed it under
drive (doc/failures.rst); at this crossing the waveform was not examined further. The tx runs at the two
crossings at −40 °C took 1965 and 2016 CPU s with other runs on the machine, over the 20 CPU minutes of
one run.

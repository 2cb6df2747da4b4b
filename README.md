# mekra-trap

mekra-trap is a 2.44 GHz power-amplifier macro for a Bluetooth-class radio on IHP SG13G2. An npn13G2 cascode delivers +8 dBm into 50 Ω from a 1.8 to 2.2 V rail. Series traps at the collector short the second and third harmonics, and a third trap with a series resistor sits at the output. A replica loop sets the quiescent current, and a 6-bit SAR search trims it once at power-up against the bench reference current.

Every block is a hand-written SPICE subcircuit in `circuits/`, the calibration logic is SystemVerilog in `logic/`, and every bench is a plain ngspice deck in `benches/`. The whole macro is simulated as transistors, with the logic co-simulated in Icarus through ngspice's d_cosim. The core is drawn by `layout/core.py`, a klayout.db script that `make` runs, and every bench simulates its extracted netlist (capacitance only).

![Drawn core](doc/core_layout.png)

The picture is drawn by `make layout-picture`.

## Block diagram

```
 VDD ──┬─────────────┬──────────────────────────────┐            VCC
       │             │                              │             │
 IREF ─► bias mirrors ├─► trim DAC ─► replica collector ──┐     choke
       │             │      ▲ 6 bits     (0.72·VDD)       │       │
       │             │  level shifters       │  ▲ Miller  │       ├── 2f0 trap ── VSS
       │             │      ▲ code           ▼  │         │       ├── 3f0 trap ── VSS
       │             │                       │  │         │       ├── 20 Ω + f0 tank ── VCC
 CLK, CAL_EN, RST_N ─┼─► SAR logic ◄─ comparator  op-amp ─► bias line ─ballast─► Q1 bank ◄─ RFIN
       │             │                    ▲                                        │
       └─ R_ref ─────┴────────────────────┤                                     Q2 bank ◄─ VB2
                                  sense node ◄─ sense cascode ◄─ 32 slivers        │
                                                     collector ── L2 ── Cb ──┬── RFOUT (50 Ω)
                                                                             ├── output trap + 2.8 Ω
                                                                             └── damper (R + f0 tank)
```

| Block | File | Content |
|---|---|---|
| Core (drawn) | `circuits/core.spice`, `layout/core.py` | 32 Q1 fingers (npn13G2, Nx = 4) with their Q2 cascode fingers and coupling capacitors, 32 sense slivers (Nx = 1) and the sense cascode, 4 replica devices, ballasts, a shorted dummy finger at each end; 732.7 × 86.6 µm |
| Loop capacitors | `circuits/loop_caps.spice` | The 45 pF Miller capacitor with its 173 Ω zero-nulling resistor, and the 8 pF bias-line bypass |
| Sense load and reference | `circuits/sense_ref.spice` | The rsil sense load and R_ref |
| Q1 bias op-amp | `circuits/opamp.spice` | Folded NMOS-input op-amp whose fold drives a 1:10 PMOS mirror onto the bias line, with a 100 µA standing pull-down |
| Q2 bias | `circuits/q2bias.spice` | V_BE multiplier with an rsil/rppd ratio and a cap_cmim bypass |
| Trim DAC | `circuits/dac.spice` | 6-bit binary current-steering PMOS DAC with a fixed part of 0.68 of nominal |
| Comparator | `circuits/comparator.spice` | Two resistor-loaded NMOS preamplifiers, a gain stage and an output stage on the 1.2 V rail; parked from CAL_DONE with its stages off and its output low |
| Level shifters | `circuits/level_shifter.spice` | Ratioed NMOS pull-down against a long PMOS load, then one inverter on VDD; six instances for the code and one that takes CAL_DONE to the comparator's park signal |
| Bias mirrors | `circuits/bias.spice` | IREF diode, the reference sink for R_ref, the DAC reference and the block bias currents, with the comparator's feed cut while it is parked |
| Input network | `circuits/input_network.spice` | 55 Ω termination, 0.6 pF series block and a DC bleed |
| Output network | `circuits/output_network.spice` | Choke, collector traps, collector damper (20 Ω in series with an f0 tank), series L2 and Cb, output trap with 2.8 Ω of rsil, output damper |
| Coil | `circuits/coil.spice` | Off-chip inductor, L in series with ω0·L/40 |
| Top level | `circuits/mekra_trap.spice` | Connects the blocks and the co-simulated SAR |
| Calibration logic | `logic/sar.sv` | SAR search: CAL_EN and the reset release synchronised, a two-cycle hold of the first trial, six decisions, CAL_DONE on the last |
| Real-number model | `model/pa_model.sv` | Output power, phase, H2, H3, input and DC power and PAE against drive, from a table written at each corner |
| Trim-path model | `model/trim_path.sv` | Replica current against the code, the sense and reference drops, the comparator with its offset, settling, supply ramp and park, for the logic bench |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | 0 dBm available | RF drive from a 50 Ω source |
| RFOUT | output | +8 dBm | 50 Ω load |
| VCC | supply | 1.8 to 2.2 V | Collector supply through the choke |
| VDD | supply | 1.8 to 2.2 V | Bias supply, the same rail as VCC |
| VDDL | supply | 1.2 V | Logic rail |
| VSS | ground | 0 V | |
| IREF | input | 50 µA | Reference current from a source of 50 MΩ or more; the pin sits near 0.8 V |
| CLK | input | 1 MHz | Calibration clock |
| CAL_EN | input | logic | A rising edge starts the calibration; CAL_DONE follows on the tenth CLK edge after the later of CAL_EN and the RST_N release. CAL_EN is sampled on rising CLK edges, so hold it high for more than one CLK period: a pulse that spans no rising CLK edge starts no search |
| RST_N | input | logic | Asynchronous reset, active low; hold it low until VDDL is up |
| CAL_DONE | output | logic | High once the code is final; the comparator is parked while it is high |

## Results

The figures are from CI's sign-off run at commit 6d1bc16 (`bash .ci/run` on a clean clone, `signoff run
signoff/mekra_trap.toml`), with the drawn core extracted (capacitance only) and the other blocks as
schematics. "Typical" is tt at 2.0 V and 27 °C; the worst is over tt, slow_cold (ss, 1.8 V, −40 °C),
slow_hot (ss, 1.8 V, 85 °C), fast_hot (ff, 2.2 V, 85 °C) and slow_hot_fast_passives (ss, bipolars wcs,
resistors and capacitors bcs, 1.8 V, 85 °C), at the row's own temperatures and supplies where it names
them; the model's rows run at the first four. The source says whether a figure comes from transistor runs,
from the real-number model, from the RTL in Icarus or from the routed logic; the logic and flow rows have no
process corner. `signoff run signoff/mekra_trap_core.toml` passed DRC and LVS of the drawn core in the same
run. The table is generated by `doc/plots.py` (as `doc/datasheet_rows.rst`, which the datasheet includes).

| Row | Figure | Limit | Typical (tt) | Worst, where | Source | State |
|---|---|---|---|---|---|---|
| function_typical | Output power after power-up calibration, whole circuit, typical corner | at least 8 dBm | 11.4 | 11.404 dBm, tt | transistors, extracted core | met |
| function | Output power after power-up calibration, whole circuit | at least 8 dBm | 11.4 | 6.2727 dBm, slow_hot_fast_passives | transistors, extracted core | missed |
| pout | Output power with 0 dBm of available drive | at least 8 dBm | 11.44 | 6.2744 dBm, slow_hot_fast_passives | transistors, extracted core | missed |
| pae_peak | Peak PAE, bias supplies counted in the DC power | at least 17 % | 44.53 | 21.619 %, slow_hot_fast_passives | transistors, extracted core | met |
| h2 | Second harmonic at +8 dBm output | at most -42 dBc | -78.2 | -54.159 dBc, slow_hot | transistors, extracted core | met |
| h3 | Third harmonic at +8 dBm output | at most -42 dBc | -75.39 | -61.82 dBc, slow_hot | transistors, extracted core | met |
| vcb_q2 | Peak collector-base voltage of Q2 with +6 dBm drive, at 2.2 V and 85 C | at most 3 V | 3.183 | 3.243 V, fast_hot temp=85 vdd=2.2 | transistors, extracted core | missed |
| mu | Least Rollett mu from 0.1 to 30 GHz, real choke and bias feed, at both ends of the temperature range | at least 1.05 | 1.126, 1.171 | 1.1174, fast_hot temp=-40 | transistors, extracted core | met |
| bias_loop_pm | Phase margin of the Q1 base-bias loop, at both ends of the temperature range | at least 45 deg | 80.68, 74.21 | 70.159 deg, fast_hot temp=85 | transistors, extracted core | met |
| iq_trim | Quiescent collector current after trim, 5.5 mA within 8 percent, over mismatch | at least 5.06, at most 5.94 mA | - | 5.8742 mA, slow_cold sample 8 | transistors, extracted core | met |
| iq_untrimmed | Quiescent collector current before trim, over mismatch (printed) | no limit mA | - | 5.7559 mA, slow_cold sample 1 | transistors, extracted core | measured (stretch) |
| cal_cycles | Clock cycles from enable to a final DAC code | at most 12 cycles | 11 | 11 cycles, tt | transistors, extracted core | met |
| cal_settle | Largest change of the comparator input difference over the last quarter of any calibration cycle | at most 0.25 LSB | 3.308e-08 | 1.9685e-07 LSB, slow_hot | transistors, extracted core | met |
| pq | Quiescent supply power at 2.0 V, typical | at most 28 mW | 17.73 | 17.734 mW, tt | transistors, extracted core | met |
| model_agreement | Model against transistors, output power at the peak-PAE drive | at most 0.5 dB | 0.00249 | 0.26195 dB, slow_hot | model against transistors | met |
| logic_bench | Failures of the self-checking calibration-logic bench | at most 0 | 0 | 0, no corner | RTL in Icarus | met |
| logic_reset | Unknown outputs after reset in Icarus | at most 0 | 0 | 0, no corner | RTL in Icarus | met |
| flow_violations | Routing violations of the calibration logic in the stock flow | at most 0 | 0 | 0, no corner | routed layout, OpenSTA | met |
| slack_slow | Worst setup or hold slack at the slow corner with a 5 percent derate | at least 0 ns | 0.3464 | 0.3464 ns, no corner | routed layout, OpenSTA | met |
| slack_fast | Worst setup or hold slack at the fast corner with a 5 percent derate | at least 0 ns | 0.1155 | 0.1155 ns, no corner | routed layout, OpenSTA | met |
| pae_peak_typical | Peak PAE at typical, extracted | at least 25 % | 44.53 | 44.527 %, tt | transistors, extracted core | met (stretch) |
| am_pm | AM-PM over the drive sweep, on the model | at most 35 deg | 4.888 | 11.399 deg, slow_cold | model | met (stretch) |
| model_quiet_bias | Quiescent VB2 and bias line of the calibrated macro against the blocks behind the model's table, the larger difference | at most 10 mV | 0.0001275 | 0.00043748 mV, slow_hot | transistors, extracted core: the macro against the model's blocks | met |
| model_quiet_iq | Quiescent bank current of the calibrated macro against the blocks behind the model's table | at most 3 % | 0.0004319 | 0.0011044 %, slow_hot | transistors, extracted core: the macro against the model's blocks | met |
| iq_powerup | Quiescent collector current after the power-up calibration, every corner | at least 5.06, at most 5.94 mA | 5.503 | 5.4563 mA, slow_hot_fast_passives | transistors, extracted core | met |
| bias_step_settle | Time after a step of the largest DC base current drawn from the bias line, no carrier, until the bank current stays within 0.05 percent of its final value, at both ends of the temperature range | at most 450 ns | 184.4, 255.7 | 255.71 ns, tt temp=85 | transistors, extracted core | met |
| tx_envelope_settle | Largest time after a tx drive step until the bank current's 10-period envelope stays within 0.05 percent of its value before the early window | at most 450 ns | 139.2 | 211.73 ns, slow_hot | transistors, extracted core | met |
| iq_trim_mean | Mean quiescent collector current after trim, over mismatch (printed) | no limit mA | - | 5.5226 mA, slow_cold, mean of 16 samples | transistors, extracted core | measured (stretch) |
| iq_trim_sigma | Standard deviation of the quiescent collector current after trim, over mismatch (printed) | no limit mA | - | 0.18531 mA, slow_cold, sigma of 16 samples | transistors, extracted core | measured (stretch) |

The pae_peak and pae_peak_typical rows are the highest PAE of the tx bench's steps at −5, 0 and +2 dBm of
available drive, which lie below the peak: at tt the model bench's transistor run of the whole macro, with
the extracted core, reads 49.11 % at +4 dBm in the same CI run at commit 6d1bc16, against the row's 44.53 %.

That run ended SIGNOFF OPEN: every row passed but function and pout at slow_hot_fast_passives (6.27 dBm
each) and vcb_q2 (3.243 V at fast_hot), which the pending list holds, and all four planted faults were
caught (three in `signoff/mekra_trap.toml`, one in `signoff/mekra_trap_core.toml`). `bash .ci/run` took
68.5 minutes on eight cores and the benches' cpu_s summed to 6.65 CPU hours, against the architecture's 45
minutes and 4.4 CPU hours and above the 64 minutes and 6.27 CPU hours of the run at commit 7f8febb: the
model bench took 2673 to 3405 CPU s a corner (12046 s), tx 826 to 1600 s (5399 s), stress 648 to 831 s
(2215 s), powerup 309 to 533 s (1852 s), trim 987 s over 21 runs, bias_step 597 s over 10 runs, sparam
412 s over 10 runs, loop 387 s and idle 40 s. The model's error at its peak-PAE drive was 0.0025 dB at tt,
0.0036 dB at slow_cold, 0.262 dB at slow_hot and 0.0005 dB at fast_hot.

The bias op-amp drives the bias line through one output path, a 1:10 PMOS mirror with a 45 pF Miller
capacitor, and the comparator is parked from CAL_DONE. In the same run every tx drive step's envelope
settled in 77 to 212 ns (row tx_envelope_settle), the bias line's 0.14 mA step with no carrier settled in
131 to 256 ns at −40 and 85 °C (row bias_step_settle), and the loop bench read 70.2 to 83.2° of phase
margin at 3.22 to 5.68 MHz. tx and stress run at trtol=1 between their fine windows and powerup at
trtol=1 throughout, with 450 ns plateaus. The datasheet is `doc/datasheet.rst`, and the design review's figures are in
`doc/design_review.rst`.

At the fifth corner the first input network leaves the bank 3 to 4 % of the available power (sparam's
bank_share), which is why function and pout are missed there. The input matches that lift it, and why
none has landed yet, are in `doc/failures.rst`.

## Running it

You need the sign-off command `signoff`, KLayout's Python module, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with its Yosys and OpenROAD, GNU make and Python 3 with NumPy and pytest; the datasheet's plots also need Matplotlib. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

The main job powers the macro up, calibrates it with the logic co-simulated and transmits at 0 dBm of drive, at the typical corner. It prints the output power, the trimmed quiescent current and the code:

```
make powerup
```

The tests (the measurement scripts, the model's sweep and the logic testbench) run with:

```
make test
```

The whole sign-off run, both configurations in `signoff/`, is `make signoff`, and `bash .ci/run` is what CI runs. `make network` runs the AC deck of the output network at the three capacitor corners, and `make review` runs the design-review decks in `benches/review` (a DAC step, a trim run whose last residue is 0.02 LSB, a trim run with a 1 MΩ reference source, the tx deck held to 3 µs of drive, and the tx and stress decks at half the step, each of which takes about half an hour of one core); `make review-stress-quarter`, outside `make review`, runs stress at a quarter of the step, which needs over two hours of one core. `make review-recal`, also outside it, calibrates at slow_cold, drops CAL_EN after CAL_DONE, raises it again and prints both codes. `doc/design_review.rst` holds the review table with the results of those runs, and `doc/failures.rst` the design failures met on the way.

`make flow` takes the calibration logic through the stock OpenROAD flow and prints its routing violations and its worst slack at the slow and fast corners. `make model` runs the model bench at the typical corner: the model's table, its 281-point drive sweep and the whole macro at the model's peak-PAE drive, 2939 CPU s in six ngspice runs, up to three at a time (36 minutes from start to end at tt in CI's run at commit 6d1bc16, with the other benches on the machine). `make plots RUN="..."` draws the datasheet's plots and its table of rows from the last `make signoff` (install `doc/requirements.txt` first); RUN names that run in each plot.

The datasheet is `doc/datasheet.rst`.

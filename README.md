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
                                                                             ├── output trap + 1.8 Ω
                                                                             └── damper (R + f0 tank)
```

| Block | File | Content |
|---|---|---|
| Core (drawn) | `circuits/core.spice`, `layout/core.py` | 32 Q1 fingers (npn13G2, Nx = 4) with their Q2 cascode fingers and coupling capacitors, 32 sense slivers (Nx = 1) and the sense cascode, 4 replica devices, ballasts, a shorted dummy finger at each end; 732.7 × 86.6 µm |
| Loop capacitors | `circuits/loop_caps.spice` | The 15 pF Miller capacitor and the 8 pF bias-line bypass |
| Sense load and reference | `circuits/sense_ref.spice` | The rsil sense load and R_ref |
| Q1 bias op-amp | `circuits/opamp.spice` | Single-stage NMOS-input op-amp with a fast-growing PMOS output and a slow helper |
| Q2 bias | `circuits/q2bias.spice` | V_BE multiplier with an rsil/rppd ratio and a cap_cmim bypass |
| Trim DAC | `circuits/dac.spice` | 6-bit binary current-steering PMOS DAC with a fixed part of 0.68 of nominal |
| Comparator | `circuits/comparator.spice` | Two resistor-loaded NMOS preamplifiers, a gain stage and an output stage on the 1.2 V rail |
| Level shifters | `circuits/level_shifter.spice` | Ratioed NMOS pull-down against a long PMOS load, then one inverter on VDD; six instances |
| Bias mirrors | `circuits/bias.spice` | IREF diode, the reference sink for R_ref, the DAC reference and the block bias currents |
| Input network | `circuits/input_network.spice` | 55 Ω termination, 0.6 pF series block and a DC bleed |
| Output network | `circuits/output_network.spice` | Choke, collector traps, collector damper (20 Ω in series with an f0 tank), series L2 and Cb, output trap with 1.8 Ω of rsil, output damper |
| Coil | `circuits/coil.spice` | Off-chip inductor, L in series with ω0·L/40 |
| Top level | `circuits/mekra_trap.spice` | Connects the blocks and the co-simulated SAR |
| Calibration logic | `logic/sar.sv` | SAR search: one start cycle, six decisions, one to latch |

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
| CAL_EN | input | logic | A rising edge starts the calibration |
| RST_N | input | logic | Asynchronous reset, active low |
| CAL_DONE | output | logic | High once the code is final |

## Results

The figures are from CI's sign-off run on the extracted core (capacitance only), `signoff run
signoff/mekra_trap.toml` in `bash .ci/run` at the commit that added the fine measurement windows, unless
the row says otherwise. "tt" is 2.0 V and 27 °C; the worst corner is the worst of tt, slow_cold (ss, 1.8 V,
−40 °C), slow_hot (ss, 1.8 V, 85 °C) and fast_hot (ff, 2.2 V, 85 °C), with the row's own temperatures and
supplies where it names them. `signoff run signoff/mekra_trap_core.toml` passes DRC and LVS of the drawn
core, with the core's own row sense_ratio at 0.2489 to 0.2493 (limits 0.2475 to 0.2525).

| Row | Limit | tt | Worst, where | State |
|---|---|---|---|---|
| function_typical: Pout after power-up calibration | ≥ 8 dBm | 11.43 dBm | (tt only) | met |
| function: the same at every corner | ≥ 8 dBm | 11.43 dBm | 8.66 dBm, fast_hot | met |
| iq_powerup (own row): Iq after power-up calibration | 5.06 to 5.94 mA | 5.509 mA | 5.485 to 5.518 mA | met |
| pout: Pout at 0 dBm drive | ≥ 8 dBm | 11.46 dBm | 8.65 dBm, fast_hot | met |
| pae_peak: peak PAE, every supply counted | ≥ 17 % | 45.1 % | 28.8 %, fast_hot | met |
| h2 at +8 dBm output | ≤ −42 dBc | −82.4 dBc | −55.1 dBc, slow_hot | met |
| h3 at +8 dBm output | ≤ −42 dBc | −75.5 dBc | −62.2 dBc, slow_hot | met |
| vcb_q2: Q2 V_CB peak, +6 dBm drive, 2.2 V, 85 °C | ≤ 3.0 V | 3.18 V | 3.24 V, fast_hot (3.07 V at slow_hot) | **not met**, pending |
| mu: least Rollett μ, 0.1 to 30 GHz, −40 and 85 °C | ≥ 1.05 | 1.093 | 1.089, fast_hot, −40 °C | met |
| bias_loop_pm, −40 and 85 °C | ≥ 45° | 60.6° | 58.1°, fast_hot, 85 °C | met |
| iq_trim: trimmed Iq, 16 mismatch samples | 5.06 to 5.94 mA | — | 5.250 to 5.863 mA, slow_cold (mean 5.522 mA, σ 0.188 mA) | met |
| iq_untrimmed (printed) | — | — | 5.028 to 5.738 mA, slow_cold | printed |
| cal_cycles | ≤ 12 | 8 | 8 | met |
| cal_settle | ≤ 0.25 LSB | 0.020 LSB | 0.035 LSB, fast_hot | met |
| pq: quiescent power at 2.0 V | ≤ 28 mW | 17.37 mW | (tt only) | met |
| logic_bench, logic_reset | 0 | 0, 0 | (no corner) | met |
| pae_peak_typical (stretch) | ≥ 25 % | 45.1 % | (tt only) | met |
| model_agreement, am_pm (stretch) | ≤ 0.5 dB, ≤ 35° | — | — | not built, pending |
| flow_violations, slack_slow, slack_fast | 0, ≥ 0, ≥ 0 | — | — | not built, pending |

The tx and stress benches take a fine step only in the windows that their measures read (130 and 313
steps a period there, 21 to 43 and 82 to 106 between). At slow_hot, where H2 and H3 are worst, the tx
bench agrees with its run at half the step within 1.7 dB on both and 0.03 dB on Pout. At tt, H2 and H3
lie under −75 dBc, where the half-step run reads H3 6 dB lower, and stress at tt reads Pout 0.14 dB and
V_CB 85 mV above its half-step run (doc/design_review.rst, L3). In that CI run the benches' cpu_s summed to
2.57 CPU hours (tx 3053 s over four runs, stress 3135 s over three, powerup 1546 s, trim 838 s, sparam
341 s, loop 299 s, idle 31 s), the longest run was stress at fast_hot with 1192 s, and `bash .ci/run`
took 29 minutes of wall time on eight cores. Figures of the design review are in
`doc/design_review.rst`.

## Running it

You need the sign-off command `signoff`, KLayout's Python module, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, GNU make and Python 3 with NumPy and pytest. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

The main job powers the macro up, calibrates it with the logic co-simulated and transmits at 0 dBm of drive, at the typical corner. It prints the output power, the trimmed quiescent current and the code:

```
make powerup
```

The tests (the measurement scripts and the logic testbench) run with:

```
make test
```

The whole sign-off run, both configurations in `signoff/`, is `make signoff`, and `bash .ci/run` is what CI runs. `make network` runs the AC deck of the output network at the three capacitor corners, and `make review` runs the design-review decks in `benches/review` (a DAC step, a trim run whose last residue is 0.02 LSB, a trim run with a 1 MΩ reference source, the tx deck held to 3 µs of drive, and the tx and stress decks at half the step, each of which takes about half an hour of one core); `make review-stress-quarter`, outside `make review`, runs stress at a quarter of the step, which needs over two hours of one core. `doc/design_review.rst` holds the review table with the results of those runs, and `doc/failures.rst` the design failures met on the way.

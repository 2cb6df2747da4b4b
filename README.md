# mekra-trap

mekra-trap is a 2.44 GHz power-amplifier macro for a Bluetooth-class radio on IHP SG13G2. An npn13G2 cascode delivers +8 dBm into 50 Ω from a 1.8 to 2.2 V rail. Series traps at the collector short the second and third harmonics, and a third trap with a series resistor sits at the output. A replica loop sets the quiescent current, and a 6-bit SAR search trims it once at power-up against the bench reference current.

Every block is a hand-written SPICE subcircuit in `circuits/`, the calibration logic is SystemVerilog in `logic/`, and every bench is a plain ngspice deck in `benches/`. The whole macro is simulated as transistors, with the logic co-simulated in Icarus through ngspice's d_cosim. Nothing is drawn yet.

## Block diagram

```
 VDD ──┬─────────────┬──────────────────────────────┐            VCC
       │             │                              │             │
 IREF ─► bias mirrors ├─► trim DAC ─► replica collector ──┐     choke
       │             │      ▲ 6 bits     (0.72·VDD)       │       │
       │             │  level shifters       │  ▲ Miller  │       ├── 2f0 trap ── VSS
       │             │      ▲ code           ▼  │         │       ├── 3f0 trap ── VSS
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
| Core | `circuits/core.spice` | 32 Q1 fingers (npn13G2, Nx = 4) with their Q2 cascode fingers, 32 sense slivers (Nx = 1) and the sense cascode, 4 replica devices, ballasts, the sense load and R_ref, the 15 pF Miller capacitor and the bias-line bypass |
| Q1 bias op-amp | `circuits/opamp.spice` | Single-stage NMOS-input op-amp with a fast-growing PMOS output and a slow helper |
| Q2 bias | `circuits/q2bias.spice` | V_BE multiplier with an rsil/rppd ratio and a cap_cmim bypass |
| Trim DAC | `circuits/dac.spice` | 6-bit binary current-steering PMOS DAC with a fixed part of 0.68 of nominal |
| Comparator | `circuits/comparator.spice` | Two resistor-loaded NMOS preamplifiers, a gain stage and an output stage on the 1.2 V rail |
| Level shifters | `circuits/level_shifter.spice` | Mirror shifter from 1.2 V to VDD, six instances |
| Bias mirrors | `circuits/bias.spice` | IREF diode, the reference sink for R_ref, the DAC reference and the block bias currents |
| Input network | `circuits/input_network.spice` | 55 Ω termination, 0.6 pF series block and a DC bleed |
| Output network | `circuits/output_network.spice` | Choke, collector traps, series L2 and Cb, output trap with 1.8 Ω of rsil, damper |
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

RESULTS_TABLE

## Running it

You need the sign-off command `signoff`, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, GNU make and Python 3 with NumPy and pytest. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

The main job powers the macro up, calibrates it with the logic co-simulated and transmits at 0 dBm of drive, at the typical corner. It prints the output power, the trimmed quiescent current and the code:

```
make powerup
```

The tests (the measurement scripts and the logic testbench) run with:

```
make test
```

The whole sign-off run is `make signoff`, and `bash .ci/run` is what CI runs. `make network` runs the AC deck of the output network at the three capacitor corners, and `make review` runs the design-review decks in `benches/review` (a DAC step, a trim run whose last residue is 0.02 LSB, a trim run with a 1 MΩ reference source, and the tx deck held to 3 µs of drive, which alone takes about 80 minutes of one core). `doc/design_review.rst` holds the review table with the results of those runs, and `doc/failures.rst` the design failures met on the way.

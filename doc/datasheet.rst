mekra-trap datasheet
====================

mekra-trap is a 2.44 GHz power-amplifier macro for a Bluetooth-class radio on IHP SG13G2. An npn13G2
cascode delivers +8 dBm or more into 50 Ω from 0 dBm of available drive, on a 1.8 to 2.2 V rail from
−40 to 85 °C. Two series traps at the collector short the second and third harmonics, and a third trap at
the output takes the second harmonic again. A replica loop holds the quiescent current, and a 6-bit SAR
search trims it once at power-up against your reference current.

Every figure below names its source. "Transistors" means an ngspice run of the whole macro or of its RF
path with the drawn core extracted (capacitance only) and the other blocks as schematics, "model" means the
SystemVerilog real-number model, and the logic figures come from the RTL in Icarus and from the routed
layout of the calibration logic. The figures are those of the CI sign-off run at commit 6d1bc16 (``bash .ci/run`` on a clean clone).

Operation
---------

You power the macro up, hold RST_N low until VDDL is up, and raise CAL_EN. The search then holds the DAC at
mid-code while the bias settles, decides one bit a clock cycle, and raises CAL_DONE with the final code.
From then on the code holds until the next reset or the next rising edge of CAL_EN, and the macro
amplifies whatever you drive into RFIN. While CAL_DONE is high the comparator is parked, with its stages
and their bias off and its output held low, so nothing of the calibration path switches beside the RF
path. A new rising edge of CAL_EN clears CAL_DONE as its search starts, which wakes the comparator two
cycles before its first decision.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Level
     - Description
   * - RFIN
     - input
     - 0 dBm available
     - RF drive from a 50 Ω source, AC-coupled on chip
   * - RFOUT
     - output
     - +8 dBm
     - 50 Ω load, DC-blocked on chip
   * - VCC
     - supply
     - 1.8 to 2.2 V
     - Collector supply through the off-chip choke
   * - VDD
     - supply
     - 1.8 to 2.2 V
     - Bias supply, the same rail as VCC
   * - VDDL
     - supply
     - 1.2 V ± 10 %
     - Logic rail
   * - VSS
     - ground
     - 0 V
     -
   * - IREF
     - input
     - 50 µA
     - Reference current from a source of 50 MΩ or more; the pin sits near 0.8 V
   * - CLK
     - input
     - 1 MHz
     - Calibration clock
   * - CAL_EN
     - input
     - logic
     - A rising edge starts a search; a held enable runs one search only. Sampled on rising CLK edges,
       so hold it high for more than one CLK period: a pulse that spans no rising CLK edge starts no
       search
   * - RST_N
     - input
     - logic
     - Asynchronous reset, active low; hold it low until VDDL is up
   * - CAL_DONE
     - output
     - logic
     - High once the code is final

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - VCC and VDD
     - 1.8 to 2.2 V
     - One rail
   * - VDDL
     - 1.08 to 1.32 V
     -
   * - Junction temperature
     - −40 to 85 °C
     -
   * - Supply ramp
     - 1 µs as simulated
     - The search's first hold covers ramps of up to 2.5 µs at 1 MHz (logic bench)
   * - Reference current
     - 50 µA
     - The trim lands 5.5 mA of quiescent collector current on it
   * - Available drive
     - up to +8 dBm
     - Q2's collector-base voltage at +6 dBm exceeds 3.0 V (below)

Calibration timing
~~~~~~~~~~~~~~~~~~

CAL_EN and the release of RST_N are synchronised to CLK. A search starts on the third rising edge of CLK
after both are high, holds the first trial (code 32, the reset code) for two cycles, decides one bit on
each of the next six edges, and raises CAL_DONE on the last of them, ten edges after the later of the two
inputs. In the order that the benches use, CAL_EN raised during the supply ramp at 0.2 µs and RST_N
released at 1.1 µs, CAL_DONE rises 11 edges after CAL_EN and the first bit is decided 4.5 µs after the
ramp ends. The search takes the same time in every order of the supplies, RST_N and CAL_EN that the
logic bench tries. The limit is 12 cycles.

Electrical characteristics
--------------------------

Typical is tt (2.0 V, 27 °C). The worst figure is over tt, slow_cold (ss, 1.8 V, −40 °C), slow_hot (ss,
1.8 V, 85 °C), fast_hot (ff, 2.2 V, 85 °C) and slow_hot_fast_passives (ss, bipolars wcs, resistors and
capacitors bcs, 1.8 V, 85 °C), at the temperatures and supplies that a row names; the model's rows run at
the first four.

.. include:: datasheet_rows.rst

The pae_peak and pae_peak_typical rows are the highest PAE of the tx bench's steps at −5, 0 and +2 dBm of
available drive, which lie below the peak: at tt the model bench's transistor run of the whole macro, with
the extracted core, reads 49.11 % at +4 dBm in the same CI run at commit 6d1bc16 (the table of the
real-number model section), against the row's 44.53 %.

The collector-base voltage of Q2 at +6 dBm of drive misses its 3.0 V limit at every corner: Q2 saturates
each cycle, and its bases draw about 1 mA from the Q2 bias. Three attempts are recorded in the design
review, and the row stays open with its best figure.

Curves
------

.. figure:: plot_pout_pae.png

   Output power and PAE against available drive. The lines are the model's 281-point sweep at each
   corner, the circles the tx bench's transistor runs, and the stars the model bench's transistor run at
   the model's peak-PAE drive.

.. figure:: plot_harmonics.png

   Second and third harmonic against output power, on the model's sweep and the tx bench's runs.

.. figure:: plot_mu.png

   Rollett's μ from 0.1 to 30 GHz at the quiescent point, every corner at −40 °C (dashed) and 85 °C.
   The least μ sits at the output trap's resonance near 5 GHz.

.. figure:: plot_iq.png

   Quiescent collector current of the 16 mismatch samples at slow_cold, before and after the trim.

.. figure:: core_layout.png

   The drawn core: 32 fingers of Q1 with their Q2 and sense slivers, the replica in the middle, the
   ballasts below and a dummy finger at each end.

Real-number model
-----------------

``model/pa_model.sv`` gives output power, phase, H2, H3, input power, DC power and PAE against available
drive, by linear interpolation in a table (dB quantities in dB, phase in degrees, DC power in mW). A drive
outside the table stops the simulation. You instantiate it with the table of your corner:

.. code-block:: systemverilog

   pa_model #(.TABLE("model_table.txt")) pa (.drive_dbm(drive), .pout_dbm(pout), .phase_deg(phase),
       .h2_dbc(h2), .h3_dbc(h3), .pin_dbm(pin), .pdc_mw(pdc), .pae_pct(pae));

The model bench (``python3 benches/model.py``, run by signoff at each corner) writes the table from
transistor runs of the RF path with its bias feed at −20, −6, +1, +4 and +8 dBm, side by side: a staircase
of the three weak drives, and each strong drive a single plateau from no drive, at trtol=1 between the
windows at +4 dBm and at the windows' fine step throughout at +8 dBm. Each drive is held until two windows
150 ns apart agree (the transmit benches' settled-envelope rule). Before that it checks that the whole macro calibrates to the same quiescent point
as the blocks behind the table, and prints the differences (rows model_quiet_bias and model_quiet_iq). It then sweeps the model over 281
drives from −20 to +8 dBm, runs the whole macro as transistors at the model's peak-PAE drive, and prints
the difference of output power there.

.. list-table:: The model against the macro as transistors (model bench, CI at commit 6d1bc16)
   :header-rows: 1
   :widths: 12 12 12 12 10 10 10 12 10

   * - Corner
     - Peak-PAE drive (dBm)
     - Model Pout (dBm)
     - Macro Pout (dBm)
     - Error (dB)
     - Model PAE (%)
     - Macro PAE (%)
     - AM-PM over the sweep (°)
     - CPU s
   * - tt
     - +4.0 (a row)
     - 15.229
     - 15.227
     - 0.0025
     - 49.11
     - 49.11
     - 4.9
     - 2939
   * - slow_cold
     - +4.0 (a row)
     - 14.911
     - 14.907
     - 0.0036
     - 49.28
     - 49.32
     - 11.4
     - 3405
   * - slow_hot
     - +5.3 (1.3 dB from a row)
     - 14.074
     - 14.336
     - −0.262
     - 43.86
     - 45.79
     - 9.3
     - 2673
   * - fast_hot
     - +8.0 (the last row)
     - 16.601
     - 16.601
     - 0.001
     - 47.23
     - 47.23
     - 7.4
     - 3029

The limits are 0.5 dB of error and 35° of AM-PM. Before its table, the bench found the macro, calibrated by
its own logic, at the blocks' quiescent point within 0.002 % of Iq and 0.001 mV of VB2 and the bias line at
every corner (rows model_quiet_iq and model_quiet_bias).

The agreement is checked at one drive a corner. Where the peak-PAE drive lies on a row of the table, as it
does at tt, slow_cold and fast_hot, the check compares the macro with the blocks behind that row, and the error between
rows, where the model interpolates, is not measured. Phase, H2 and H3 are not compared with transistors. Between rows the interpolation is coarse where the
stage compresses: at 0 dBm of drive, between the rows at −6 and +1 dBm, the model reads 0.09 to 0.20 dB
more output power than the tx bench's transistor runs at tt, slow_hot and fast_hot, and 0.51 dB less and
5.8 points less PAE at slow_cold (the circles on the first plot; both from CI at commit 6d1bc16); at slow_hot, the one corner where the
check fell between rows, it reads 0.26 dB low. The tx bench is a separate run, not part of the model's
agreement row.

Calibration logic
-----------------

``logic/sar.sv`` goes through the stock OpenROAD flow for ihp-sg13g2 (``make flow``) at the 1 MHz clock,
and is timed at the slow and fast corners, one at a time, with a 5 % derate on cells and nets.

.. list-table:: Calibration logic through the flow (flow bench, CI at commit 6d1bc16)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - Routing and antenna violations
     - 0
     - Limit 0
   * - Worst slack, slow corner (1.08 V, 125 °C)
     - 0.346 ns
     - A hold path; the worst setup slack is 498.6 ns of the 1000 ns period. Limit 0 or more
   * - Worst slack, fast corner (1.32 V, −40 °C)
     - 0.116 ns
     - A hold path; the worst setup slack is 499.3 ns. Limit 0 or more
   * - Die and cells
     - 140 × 140 µm
     - 1800 µm² of cells placed, 19 % of the core; the stock power ring sets the size
   * - Flow time
     - 93 s
     - Wall time of the whole flow, synthesis to timing, in that run

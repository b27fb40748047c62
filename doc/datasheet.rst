field-ear datasheet
===================

field-ear is a second-order discrete-time delta-sigma modulator for a digital MEMS-microphone
interface, in SKY130 at 1.8 V. It samples at 3.072 MHz for a 24 kHz band (OSR 64) with a
feed-forward loop of NTF (1 - z^-1)^2 and a 3-bit flash quantizer, and gives one code k = 0 to 7
every cycle. The feedback DAC is seven unit capacitor pairs, shuffled by a data-weighted-averaging
(DWA) pointer. The first integrator uses a cascoded inverter OTA of lvt devices, biased by a
replica from a bench current and closed with switched-capacitor common-mode feedback. Its layout
is drawn and extracted; the other blocks are schematics with junction areas and estimated wire
loads.

Each figure below is marked with its view:

- *extracted*: the bench simulates the first integrator's extracted layout (capacitance only);
- *schematic*: every block the bench holds is a schematic;
- *model*: the Python loop model (``model/loop.py``) on block parameters that its own runs
  measured at the same corner and mismatch draw;
- *estimate*: worked out from device and capacitor areas, or from ``.noise`` plus kT/C,
  because ngspice has no periodic noise analysis.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - in
     - common mode 0.9 V, 0.45 V a side at full scale, behind 1 kOhm differential
   * - vrefp, vrefn, vcm
     - in
     - 1.35 V, 0.45 V, 0.9 V from the bench reference
   * - ibias
     - in
     - 2 uA drawn from the node by the bench
   * - clk
     - in
     - 3.072 MHz, 50 % duty
   * - rst_n
     - in
     - active low; clears the DWA pointer and the output, empties the first integrator
   * - dout2, dout1, dout0
     - out
     - k, updated on p1e rising; the input in full scale is (2k - 7)/7

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - resistors and capacitors high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - resistors and capacitors low

Full scale is 0.9 V peak differential. The largest input that cannot overload the quantizer is
5/7 FS (-2.9 dBFS), so the -3 dBFS test tone sits just inside it.

Performance
-----------

Every row of the sign-off configuration, at every corner, from the CI run of commit e7b4438
(``.ci/run`` in a clean clone with an empty HOME, 2026-12-25), which ended SIGNOFF PASS for both
configurations. Limits are the specification's;
project rows added by the design review are marked *project*. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 10 13 13 13 6 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - View
   * - convert_tt, dcin = -0.5, 0, +0.5 (mean code error)
     - <= 1
     - 0.2551, 0.2551, 0
     -
     -
     - %FS
     - extracted
   * - convert, dcin = -0.5, 0, +0.5
     - <= 1
     - 0.2551, 0.2551, 0
     - 0.2551, 0, 0
     - 0.2551, 0, 0.2551
     - %FS
     - extracted
   * - power, DWA as kit cells
     - <= 380
     - 224.61
     -
     -
     - uW
     - extracted
   * - model_sndr, -3 dBFS 1 kHz, 3 draws each
     - >= 86
     - 89.95, 90.08, 90.11
     - 89.71, 89.41, 89.48
     - 88.97, 88.78, 89.21
     - dB
     - model
   * - model_sndr_stretch
     - >= 90 (stretch)
     - 89.95, 90.08, 90.11
     - 89.71, 89.41, 89.48
     - 88.97, 88.78, 89.21
     - dB
     - model
   * - model_dwa, mean of 3 draws
     - >= 1
     - 2.49
     - 2.71
     - 2.58
     - dB
     - model
   * - model_transition_resolution, model_noise_seeds (project), every draw
     - <= 0.03, >= 8
     - 0.0277, 8
     - 0.0277, 8
     - 0.0277, 8
     - LSB
     - model
   * - model_agree, X1 rms at +0.5 FS, replay
     - <= 10
     - 0.647
     - 1.789
     - 0.562
     - %
     - model against extracted
   * - agree_code_misses (project)
     - <= 0
     - 0
     - 0
     - 0
     -
     - model against extracted
   * - spectrum, SNR found on a synthetic sine
     - <= 0.5
     - 0.3783
     -
     -
     - dB
     - synthetic record
   * - dwa_bench_errors, dwa_bench_checks
     - <= 0, >= 1000
     - 0, 5688
     -
     -
     -
     - RTL, Icarus
   * - dwa_reset, unknown output bits
     - <= 0
     - 0
     -
     -
     -
     - RTL, Icarus
   * - dwa_route, violations
     - <= 0
     - 0
     -
     -
     -
     - routed, sky130hd
   * - dwa_setup, dwa_hold, slow and fast Liberty, 5 % derate
     - >= 0
     - 0.4195, 0.2200
     -
     -
     - ns
     - routed, sky130hd
   * - int1_settle, 0.1 %, 0.9 V step, from p2e rising
     - <= 140
     - 113.3
     - 123.4
     - 113.4
     - ns
     - extracted
   * - int1_settle_fine, 0.01 %, same step and edge
     - <= 140 (stretch)
     - 145.3
     - 159.4
     - 145.4
     - ns
     - extracted
   * - int1_final (project)
     - <= 2
     - 0.0336
     - 0.0127
     - 0.262
     - %
     - extracted
   * - int1_sample_memory (project), uin = -0.5, 0, +0.5
     - <= 20
     - 0.096, 0.098, 0.089
     - 0.056, 0.052, 0.047
     - 0.073, 0.044, 0.094
     - uV
     - extracted
   * - int1_units (project), largest unit-weight deviation
     - <= 100
     - 49.7
     -
     -
     - ppm
     - extracted
   * - startup_bias
     - >= 0.7, <= 1.3
     - 1.003
     - 0.926
     - 1.043
     -
     - extracted
   * - startup_cm
     - <= 50
     - 0.66
     - 3.42
     - 0.004
     - mV
     - extracted
   * - startup_bias_mismatch (project), 10 draws
     - >= 0.7, <= 1.3
     - 0.961 to 1.066
     -
     -
     -
     - extracted
   * - startup_cm_mismatch (project), 10 draws
     - <= 50
     - 1.25 to 29.4
     -
     -
     - mV
     - extracted
   * - ota1_gain
     - >= 40
     - 64.50
     - 71.96
     - 57.15
     - dB
     - schematic
   * - ota1_pm_dm
     - >= 60
     - 72.32
     - 73.82
     - 72.55
     - deg
     - schematic
   * - ota1_pm_cm
     - >= 60
     - 125.7
     - 115.1
     - 117.6
     - deg
     - schematic
   * - ota1_swing (project)
     - >= 250
     - 390.6
     - 506.1
     - 286.8
     - mV
     - schematic
   * - ota1_swing_low_supply (project)
     - >= 250
     -
     -
     - 254.8 (1.62 V)
     - mV
     - schematic
   * - int1_noise, 85 C
     - <= 15
     - 10.19
     - 9.72
     - 10.76
     - uV
     - estimate, schematic
   * - ota2_pm_dm
     - >= 60
     - 85.00
     - 85.46
     - 79.87
     - deg
     - schematic
   * - ota2_pm_cm
     - >= 60
     - 75.66
     - 75.36
     - 76.34
     - deg
     - schematic
   * - int2_sign (project)
     - 0.99 to 1.01
     - 0.9988
     - 0.9980
     - 0.9989
     -
     - schematic
   * - comp_offset, sigma of 30
     - <= 8
     - 3.36
     - 3.30
     - 3.52
     - mV
     - schematic
   * - comp_offset_flash (project), sigma of 30
     - <= 3.4
     - 3.36
     -
     -
     - mV
     - schematic
   * - comp_decision (project)
     - <= 4
     - 0.61
     - 0.91
     - 0.44
     - ns
     - schematic
   * - quantizer_gain (project)
     - 0.9 to 1.1
     - 1.007
     - 1.036
     - 0.963
     -
     - schematic
   * - quantizer_transitions (project)
     - <= 0.25
     - 0.035
     - 0.126
     - 0.123
     - LSB
     - schematic
   * - quantizer_transitions_low_supply (project)
     - <= 0.25
     -
     -
     - 0.191 (1.62 V)
     - LSB
     - schematic
   * - quantizer_transitions_mismatch (project), mean -/+ 3 sigma of 10
     - <= 0.25
     - 0.019 to 0.202
     -
     -
     - LSB
     - schematic
   * - quantizer_gain_mismatch (project), mean -/+ 3 sigma of 10
     - 0.9 to 1.1
     - 0.960 to 1.053
     -
     -
     -
     - schematic
   * - clkgen_window (project)
     - >= 140
     - 162.1
     - 154.1
     - 162.4
     - ns
     - schematic
   * - clkgen_gap (project)
     - >= 2
     - 3.66
     - 4.92
     - 2.58
     - ns
     - schematic

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - first integrator (OTA, replica bias, CMFB, switches, select drivers, 14 units and Cf)
     - 75,320
     - drawn, ``int1.area_um2`` of ``signoff/int1.toml``
   * - second integrator (OTA2, CMFB, capacitors, switches)
     - 3,912
     - estimate
   * - adder
     - 1,723
     - estimate
   * - flash (ladder and seven comparators)
     - 36,919
     - estimate
   * - clock generator
     - 771
     - estimate
   * - reset inverters
     - 17
     - estimate
   * - DWA logic
     - 3,600
     - routed die of ``dwa_flow`` (60 um x 60 um)
   * - total
     - 122,262
     - 62 % drawn

The estimates come from ``tools/area.py``: each MOS takes its gate plus a contacted diffusion and
spacing, each MIM its plate plus 1.4 um, each poly resistor its body and heads, and wiring and
wells double the sum. The flash dominates the estimate, because each comparator's preamplifier
loads are res_high_po resistors of about 0.75 mm each, most of its 2,600 um2 of devices.

Power by block
--------------

At tt, from the ``power`` run of the CI run above (48 cycles at mid-scale, the last 32 averaged),
with the DWA as its gate netlist in the kit's standard cells:

.. list-table::
   :header-rows: 1

   * - Share
     - Power (uW)
     - Source
   * - DWA logic (68 cells), through its own 1 Ohm supply pin
     - 2.75
     - ``logic_uw``
   * - analog blocks, clock generator and bias, from vdd
     - 207.3
     - vdd power less the logic
   * - reference lines (vrefp, vrefn, vcm, where they deliver charge on average)
     - 14.58
     - ``references_uw``
   * - total
     - 224.61
     - ``total_uw``, against 380

The plan's budget for the analog part was 196 uW (OTA1 90, replica and IBIAS 15, OTA2 36,
comparators 15, ladder and DAC charge 15, clock generator 25) and 10 uW for the logic. The bench
does not split the analog part further, because the blocks share vdd.

Noise budget
------------

In-band input-referred noise of the first integrator at 85 C, an estimate from ``.noise`` of the
integration-phase circuit plus kT/C of the p1 sample (``int1_noise``, CI run above):

.. list-table::
   :header-rows: 1

   * - Part
     - tt (uV)
     - ss_cold (uV)
     - ff_hot (uV)
   * - p1 sampling, 2kT/(Cs OSR)
     - 6.34
     - 5.97
     - 6.76
   * - OTA and p2 switches, low-frequency part in band (flicker)
     - 4.84
     - 5.18
     - 4.89
   * - OTA and p2 switches, wideband part folded by OSR
     - 6.34
     - 5.67
     - 6.81
   * - total, against 15
     - 10.19
     - 9.72
     - 10.76

The model takes the same circuit's estimate at each corner's own temperature: 9.16 to 9.23 uV at
tt (27 C), 10.28 to 10.81 uV at ss_cold (-40 C) and 10.71 to 10.82 uV at ff_hot (85 C) over the
three draws. Each loop figure is the worst of eight noise seeds, and each budget line the mean
over them. At the worst run (ff_hot, draw 2, ideal quantization alone 95.4 dB) the noise alone
gives 89.80 dB. Each other error added alone to the noise: unit weights 89.91 dB, leak
89.90 dB, settling residue 89.80 dB, p1 sample gain 89.68 dB, second integrator gain 89.79 dB,
adder weights 89.80 dB, and that draw's flash transitions 89.42 dB, still the largest term. All
together give 89.49 dB on the mean of the seeds and 88.78 dB on the worst (spread 1.23 dB), and
86.32 dB without DWA. The DWA gains 0.97 to 3.97 dB a draw (means 2.49 to 2.71 dB at the three
corners), against means of 3.57 to 5.04 dB in the CI run of commit 5fcda3a. The likely cause,
not tested alone, is the layout's repairs, which cut the systematic spread of the unit weights
from 598 to 50 ppm (``int1_units``) and so leave less mismatch to shape. These runs draw other
flash mismatch values than those of commit 2905181 (89.01 dB at worst), because the clock
generator now follows the flash in the model's flash decks (failure notes).

DWA logic
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - testbench comparisons against its own reference model, errors
     - 5688, 0
     - ``dwa_tb``
   * - unknown output bits after reset, inputs unknown until release
     - 0
     - ``dwa_reset``
   * - routed, detailed-route and antenna violations
     - 0
     - ``dwa_flow``
   * - worst setup and hold slack, slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V)
       Liberty, 5 % derate
     - 0.42 ns, 0.22 ns
     - ``dwa_flow``
   * - routed slow-corner delay, therm to sel (p1e to sel and dout)
     - 5.12 ns (3.61 ns)
     - ``dwa_flow``, no derate
   * - delay given to the logic in the co-simulation
     - 6 ns
     - d_cosim ``delay`` in ``cells/field_ear.spice``

The kit has no Liberty view at 1.62 V or 1.98 V, so its 1.60 V and 1.95 V views stand in.

Long records
------------

The model runs longer than CI allows with ``make fft-long`` and ``make sweep-amplitude``, on the
parameters that nine model runs (three draws at each corner) measured. Their results, failures
too, are in ``doc/long_records/fft_long.txt`` and ``doc/long_records/sweep_amplitude.txt``
(``make fft-long sweep-amplitude`` on commit 41c4f67, whose circuits and model are those of the CI
run of commit 2905181; its model's flash decks drew the flash's mismatch in the order of before). Each long record runs one noise seed a draw. With 2^18 points and the tone on bin 85
(996.1 Hz), the SNDR is 89.19 to 90.68 dB over the nine runs, and the DWA gains 0.89 to 3.67 dB.
Against input level, SNDR rises about 5 dB for every 5 dB of input from -90 to -5 dBFS and
reaches 0 dB between -95 and -90 dBFS, so the dynamic range is about 93 dB. At 0 dBFS the loop
overloads (54 to 63 dB), as it must above 5/7 FS; that failure is kept in the record.

Plots
-----

``make plots`` draws them with ``doc/plots.py`` (matplotlib); ``make layout-plot`` draws the
layout.

- ``doc/spectrum.png``: the model's output spectrum at the worst run of the long records below
  (ff_hot, draw 1, commit 6121989), with and without DWA; not redrawn with the present model.
- ``doc/settle.png``: the first integrator's 0.9 V step at ss_cold, extracted before the layout repairs of commit 05d5de5, and its error
  against the 0.1 % band.
- ``doc/int1_layout.png``: the drawn first integrator.

Open items
----------

- ``signoff/pending`` holds one ``tool:`` row: the sign-off extraction counts each MIM unit's
  plate area again as metal-3 to metal-4 capacitance (25.0 fF a unit), so the extracted
  settling figures are 2 to 4 ns pessimistic (``doc/layout.rst``).
- The stretch rows ``model_sndr_stretch`` and ``int1_settle_fine`` are missed where the table
  shows; they gate nothing.
- Settling is slowest with slow devices at 1.62 V and 85 C, which neither CI nor the crossings
  (Crossings of supply, temperature and passives) reach. There ``int1_settle``, counted from p2e
  rising, fails its 140 ns, while counted from p2 rising, where the DAC step is applied, it meets
  it: 140.47 ns from p2e rising, which is 136.97 ns from p2 rising 3.5 ns later in the deck
  (``signoff sim signoff/field_ear.toml int1_settle --corner ss_cold --at temp=85`` on commit
  7ab3a2b, extracted first integrator, slow corner's passives). That deck drives the phases
  from timed sources, not from the clock generator; the project has no run of this condition
  with the clock generator driving the core.

Crossings of supply, temperature and passives
=============================================

The three CI corners pair slow devices with low supply and cold, and fast devices with high
supply and hot, with resistors and capacitors moving the same way as the devices. The
specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 85 C, so
we also run the shortest bench of each block once at the four crossings below. They are
kept in their own configuration, ``signoff/crossings/crossings.toml``, which ``.ci/run``
does not read, and are run with ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hi_cold
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_lo_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Every crossing uses the bench reference of the CI corners (vref = 0.9 V, vcm = 0.9 V,
fclk = 3.072 MHz). Note that ff_lo_hot is the ff_hot corner at 1.62 V, so a project row with
``at = {vdd = 1.62}`` at ff_hot reaches it in CI. The other three crossings change the process
or the passives of a CI corner and cannot be reached by ``at``.

Benches and rows
----------------

The configuration runs ``ota1_ac``, ``ota1_window``, ``int1_settle``, ``int1_startup``,
``int1_sample``, ``int1_noise``, ``ota2_ac``, ``int2_impulse``, ``comp_offset``,
``quantizer`` and ``clkgen``, with the limits of the project rows on them. Three rows differ
from their CI form:

- ``int1_noise`` runs at the temperature of each crossing, so only ff_lo_hot and
  ff_hot_rc_high are at the 85 C of the CI row.
- ``comp_offset`` draws 10 fixed-seed samples at each crossing in place of 30.
- ``ota1_swing_low_supply`` is left out, because ff_lo_hot is the same case.

``convert`` and ``power`` are not run at the crossings. One ``convert`` run takes about 14 CPU
minutes on the extracted first integrator (CPU time notes), and the whole modulator at four
crossings and three inputs would cost more than the CI run itself. Conversion at the crossings
is therefore not shown.

Results
-------

All figures are from the schematic, made by one run of
``signoff run signoff/crossings/crossings.toml -j 3 --out RUN`` (the command of
``make crossings`` with its log folder moved outside the project) on commit 7e8a961. The working tree held
uncommitted changes in two files besides this configuration. The run used one of them,
``benches/int1_settle.sp`` as it stood at the start of the run, which loads X1 with the second
integrator and the adder and holds the reset for the first cycle. The other was the
``Makefile``, with the ``crossings`` target. The run took 51.3 min of wall time and 141 CPU
minutes, sharing the machine with other runs.

The verdict was SIGNOFF FAIL, with one row missed: ``quantizer_transitions`` at ff_lo_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14 8

   * - Row
     - Limit
     - ss_hi_cold
     - ff_lo_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Unit
   * - ota1_gain
     - >= 40
     - 71.72
     - 56.41
     - 66.87
     - 63.62
     - dB
   * - ota1_pm_dm
     - >= 60
     - 73.96
     - 72.32
     - 74.19
     - 72.21
     - deg
   * - ota1_pm_cm
     - >= 60
     - 133.7
     - 120.2
     - 114.7
     - 124.7
     - deg
   * - ota1_swing
     - >= 250
     - 541.8
     - 255.8
     - 515.4
     - 279.1
     - mV
   * - int1_settle
     - <= 140
     - 106.6
     - 115.0
     - 100.1
     - 127.5
     - ns
   * - int1_settle_fine (stretch)
     - <= 140
     - 133.0
     - 168.1 (missed)
     - 127.9
     - 169.9 (missed)
     - ns
   * - int1_final
     - <= 2
     - 0.05233
     - 0.7198
     - 0.09383
     - 0.4121
     - %
   * - startup_bias
     - 0.7 to 1.3
     - 0.9896
     - 1.007
     - 0.9105
     - 1.039
     -
   * - startup_cm
     - <= 50
     - 9.135
     - 8.747
     - 7.012
     - 8.130
     - mV
   * - int1_sample_memory (worst of 3)
     - <= 20
     - 0.03523
     - 0.07380
     - 0.02560
     - 0.03100
     - uV
   * - int1_noise (crossing temperature)
     - <= 15
     - 10.02
     - 10.96
     - 11.00
     - 9.985
     - uV
   * - ota2_pm_dm
     - >= 60
     - 87.98
     - 82.67
     - 83.28
     - 82.65
     - deg
   * - ota2_pm_cm
     - >= 60
     - 74.58
     - 75.88
     - 74.96
     - 75.76
     - deg
   * - int2_sign
     - 0.99 to 1.01
     - 0.9985
     - 0.9989
     - 0.9986
     - 0.9970
     -
   * - comp_offset (sigma of 10)
     - <= 8
     - 3.207
     - 3.164
     - 3.190
     - 3.295
     - mV
   * - comp_decision
     - <= 4
     - 0.5051
     - 0.7904
     - 0.8940
     - 0.4159
     - ns
   * - quantizer_gain
     - 0.9 to 1.1
     - 1.049
     - 0.9437
     - 0.9849
     - 1.065
     -
   * - quantizer_transitions
     - <= 0.25
     - 0.1708
     - **0.2592 (failed)**
     - 0.04113
     - 0.1708
     - LSB
   * - clkgen_window
     - >= 140
     - 160.6
     - 161.0
     - 154.1
     - 162.4
     - ns
   * - clkgen_gap
     - >= 2
     - 3.092
     - 4.276
     - 4.923
     - 2.583
     - ns

Quantizer at ff_lo_hot
----------------------

The outer transitions sit too far out. The first transition is at -0.9312 FS against an
ideal -0.8571 FS (0.259 LSB) and the seventh at +0.9183 FS (0.213 LSB). The inner five are
within 0.06 LSB. The adder attenuation read by the bench is 0.234 here, against 0.242 to 0.261
at the other crossings, and the fitted gain is 0.944.

The ladder fixes the thresholds as a share of vref, so every transition moves as the inverse of
the attenuation. The attenuation is set by the three 0.2 pF plates of each adder side against
the gates of the seven comparators and the wiring. Low capacitors shrink the plates, but
ss_cold_rc_low has the same capacitors and supply and reads 0.242, and the ff_hot corner at
1.98 V read a gain of 0.994 in the CI run of commit 2693667. The extra loss at ff_lo_hot
therefore comes with fast devices at low supply, most likely from the comparator
preamplifier input, whose pairs sit under 1 MOhm loads. We did not isolate which device
moves. The outer transitions also lie beyond what the
fitted gain alone gives (0.908 FS for the seventh), so the attenuation falls further at large
signal.

Possible mends, none of them tried:

- Keep the comparator input pairs saturated at 1.62 V and fast devices, for example with
  smaller preamplifier loads, so that their gate load stops moving with the supply.
- Raise the adder plates so that the comparator load is a smaller share of the divider. This
  loads both integrators more.

A project row on ``quantizer.worst_lsb`` with ``at = {vdd = 1.62}`` on the ff_hot corner
would hold this case in CI. It is exactly the ff_lo_hot crossing, and
``signoff sim signoff/field_ear.toml quantizer --corner ff_hot --at vdd=1.62`` on the same tree
read the same 0.2592 LSB (gain 0.9437). That row is now in the project as
``quantizer_transitions_low_supply``, and it stands on the pending list with this figure until
the quantizer is mended.

Other findings
--------------

- ``int1_settle_fine`` is a stretch row and gates nothing. It misses at both fast crossings
  (168.1 ns and 169.9 ns), as it does on the extracted netlist at every CI corner.
- Of these four crossings, the slowest 0.1 % settling is 127.5 ns at ff_hot_rc_high. Fast
  devices with high capacitors are not a CI corner and no ``at`` reaches them.
- Settling is slowest with slow devices at 1.62 V and 85 C, which neither CI nor these
  crossings reach. There ``int1_settle`` on the extracted first integrator, counted from p2e
  rising, fails its 140 ns, while counted from p2 rising, where the DAC step is applied, it
  meets it (field-ear datasheet, Open items).
- The output window is smallest at ff_lo_hot (255.8 mV against 250 mV), the same case that
  ``ota1_swing_low_supply`` covers in CI.
- Four of the twelve ``int1_sample`` runs (all three at ss_hi_cold, and +0.5 FS at
  ss_cold_rc_low) found their operating point only through ngspice's transient fallback,
  after gmin and source stepping failed. The summing nodes of INT1 have no DC path. The
  figures still lie more than two orders of magnitude inside their limit, but an ``.ic`` on
  the summing nodes of both copies in the testbench would remove the doubt.
- The noise follows the capacitors more than the temperature. It reads about 11.0 uV with low
  capacitors and 10.0 uV with high ones, at either end of the temperature range.

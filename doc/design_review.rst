Design review
=============

The plan was reviewed twice before and during the first build, by reading and by hand
calculation with the loop equations, and the floorplan of the drawn first integrator once more
before it was drawn, by reading the specification, the floorplan and the netlists (rows L1 to
L5). Row C1 was found in simulation, in runs made to choose the simulator's tolerances. A third
reading of the drawn first integrator and of the model gave rows D1 to D4 and M1 to M5, and row
Q1 came from the flash's own rows under mismatch and at low supply. The table keeps each fault that held, how serious it
is, what was done, and the run or test that now covers it. Rows marked *open* are listed in
``signoff/pending`` until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - OTA1 output window at ff_hot. With one gate level in weak inversion each output
       can move only about 0.1 V from its common mode, while X1 and the settling step need
       0.18 to 0.23 V a side. The quiescent gain still reads above 40 dB.
     - high
     - Input pair in moderate inversion, PMOS wells on vdd, output common mode set to
       VCMO at the centre of the window.
     - ``ota1_window``, an open-loop ramp of the OTA and its bias, prints ``swing_mv``
       (a bench of its own: beside the loop breaks of ``ota1_ac`` and their inductor
       servos, the transient stops at its first time point at ff_hot and 1.62 V),
       judged by the project rows ``ota1_swing`` at every corner and ``ota1_swing_low_supply`` at ff_hot and 1.62 V.
       ``int1_final`` checks the settled step.
   * - R2
     - INT2 cross-wired for a sign it already has. X2[n] = X2[n-1] - X1[n] puts a pole
       at z = 2 and the mean code misses by 7 to 14 % FS.
     - high
     - Straight wiring, sign stated in the cell.
     - ``int2_impulse`` prints ``gain``, row ``int2_sign`` (0.99 to 1.01).
   * - R3
     - The agreement row compares a model and transistors that sit on a limit cycle at
       +0.5 FS, where X1 rms moves 12 to 42 % for a 1 mV threshold shift.
     - high
     - The ``agree`` command replays the transistor run's own input and codes through the
       model's integrators from the transistor state of cycle 16, with noise off, and compares
       X1 rms over cycles 17 to 128. The free-running X1 rms is printed as a diagnostic only.
     - ``agree`` at tt, ss_cold and ff_hot, locked row ``model_agree``; see S3 and T2.
   * - R4
     - Adder plates reset to VCM while X1 rests near VCMI, so the comparator signal pair
       sits 70 to 110 mV below the ladder and every threshold scales by 1.2 to 1.6.
     - high
     - Each adder input plate resets to its own source's common mode (the U and X2 plates
       to vcm, the X1 plates by shorting the pair), ladder taps follow the measured
       attenuation.
     - ``quantizer`` prints the seven transitions at each corner, rows
       ``quantizer_gain`` and ``quantizer_transitions``.
   * - R5
     - Sampling noise at cap low (ff_hot) leaves too little room for flicker noise.
     - medium
     - Cu = 0.55 pF, Cs = 3.85 pF.
     - ``int1_noise`` at every corner, at 85 C, with the corner's capacitance.
   * - R6
     - A plain non-overlap generator cannot hold p2 longer than half a period, and the
       INT1 window at ss_cold fell to 131 ns.
     - medium
     - Phases from both clock edges through a delay line, p2 longer than p1 by design.
     - ``clkgen`` prints the window and every gap and bottom-plate advance, rows ``clkgen_window`` and
       ``clkgen_gap`` at each corner.
   * - R7
     - The settling budget left out the wrong-way jump through Cf and the slewing.
     - medium
     - gm of at least 0.55 mS a side at 25 uA, step defined as 0.9 V differential.
     - ``int1_settle`` at ss_cold, with ``final_error_pct`` against Cs/Cf times the step.
   * - R8
     - CI time undercounted.
     - medium
     - Time one convert run at tt before trusting the CPU table.
     - Timed convert run recorded in the README.
   * - R9
     - A 1 kHz tone falls between FFT bins of a 2^16 record.
     - medium
     - 3 x 2^15 points, tone on bin 32.
     - ``spectrum`` on a synthetic 1 kHz sine of known SNR, locked row ``spectrum``, and
       ``tests/test_spectrum.py``.
   * - S1
     - Input sampling in p1 is measured by no bench. At ss_cold p1 lasts about 113 ns,
       and unit plates that arrive from vrefp and from vrefn through different switch
       resistance could keep residues that differ by 0.1 %, about 0.2 mV a side.
     - high
     - ``int1_sample`` drives two copies of INT1 through the real source and switches and
       the clock generator, with the same k fed back from opposite ends of the array, and
       compares the sample of units 0 and 6. The difference stays below 1 uV (figures in
       the README), so no circuit change was needed. The model takes the p1 sample's gain
       against the source from its own run of the first integrator at +0.5 FS.
     - ``int1_sample`` rows ``int1_sample_memory`` at -0.5, 0 and +0.5 FS, every corner.
   * - S2
     - OTA phase margin judged only in the integration phase. In the hold phase the
       feedback factor rises from 0.47 to about 0.89 and the load falls, so the loop is
       about five times faster and a margin of 80 degrees in p2 can fall to about 53.
     - high
     - ``ota1_ac`` and ``ota2_ac`` break both loops of each OTA in both phases, with
       that phase's switches and loads, and print the lower margin.
     - Locked rows ``ota1_pm_dm``, ``ota1_pm_cm``, ``ota2_pm_dm``, ``ota2_pm_cm``.
   * - S3
     - The agreement run replays the transistor codes, so it cannot see a wrong loop
       model. With the X2 weight at 0.5 the in-band noise rises 6 dB while the replayed
       X1 still agrees.
     - high
     - The ``agree`` command predicts each cycle's code from that cycle's transistor U, X1
       and X2 through the model's adder weights and flash transitions, measured at the same
       corner, and counts the cycles where the prediction differs while Y lies more than
       LSB/32 beyond the transition it would cross (LSB/8 until row M4). An X2 weight of 0.5
       moves Y by up to 0.25 LSB, which that count sees and the replay does not. The free-running X1 rms is printed but not judged
       (T2). The planted X2 weight error is aimed at ``model_sndr`` instead, because the model
       measures the adder it is given and would agree with a faulty one.
     - Project row ``agree_code_misses`` (at most 0) at every corner; the ``[[fault]]``
       ``adder_x2_half_on_vcm`` against ``model_sndr``.
   * - S4
     - The noise budget counts OTA1's output noise, (2/3) kT/(beta CL), as input noise, and
       a continuous-time .noise run divided by Cs/Cf does the same. Both count the OTA's
       noise (Cs + Cf + Cp)/Cs, about 2.1 times, too high, because the integrator keeps only
       the charge on Cs. The first form of the deck read 21.3 uV against 15 uV at tt
       (``signoff sim signoff/field_ear.toml int1_noise --corner tt``, before commit da7c598).
     - medium
     - ``int1_noise`` reads the noise of the voltage across Cs when p2e opens, with the p2
       switches in it, and adds 2kT/(Cs OSR) for p1. No circuit change.
     - ``int1_noise`` at every corner at 85 C, locked row ``int1_noise``.
   * - T3
     - CI time over budget. Nine convert runs and three agree runs at 15 to 21 CPU minutes
       each, before the drawn block's checks, the model samples and the faults, would take
       50 to 60 minutes on 8 cores.
     - medium
     - The settling bench forces its fine time points only around the step (908 s to 114 s a
       run at tt), the two configurations run side by side, and the modulator gets two more jobs than
       cores so that its nine conversion runs can start together. The convert and agree decks run
       trapezoidal steps with KLU and the XSPICE time-step tolerance at 2, half the CPU of gear
       at 1 with the mean code within one step. The DWA's gate netlist for ``power`` comes from
       Yosys alone at make time, and the model's block runs are kept under 3 CPU minutes.
     - The CPU time notes, from a timed ``.ci/run``.
   * - T4
     - A layout fault aimed at extracted settling is not caught: a p2e switch at half width
       read 114.1 ns at ss_cold against 140, and a unit drawn to the opposite summing node
       changes the step's size, which ``settle_ns`` does not judge.
     - medium
     - The layout fault is a drawing slip aimed at ``lvs``, with a build that reruns the
       layout script.
     - The ``[[fault]]`` of ``signoff/int1.toml``.
   * - T5
     - Benches run extracted by what they instantiate. ``int1_noise`` builds its own circuit
       from the OTA, bias and CMFB, so it stays schematic when ``int1`` is drawn, while
       ``int1_startup`` moves onto the extracted netlist.
     - medium
     - Each figure is labelled by what its bench instantiates.
     - The view column of the README's results table.
   * - T1
     - Mismatch never reaches the model. With nominal device models every DAC unit comes
       out equal, the model gives the same SNDR with and without DWA, and ``model_dwa``
       reads 0 dB.
     - high
     - ``model_sndr``, its stretch row and ``model_dwa`` take three mismatch samples at every
       corner. Each ``model`` run simulates its own draw of the first integrator's units,
       the flash, the adder and the second integrator, and the model takes those values, not
       a sigma.
     - ``model`` bench, three samples at each corner; it prints every unit's weight and the
       draw's transitions.
   * - T2
     - A free-running agreement decides by chance. On the +0.5 FS limit cycle X1 rms moves
       by 34 % for a 1e-4 FS input shift, so a correct model passes or fails a 10 % row by
       chance.
     - high
     - ``model_agree`` is judged on the replay; the wrong loop that the replay cannot see is
       caught by the one-step code prediction (S3).
     - ``agree`` rows ``model_agree`` and ``agree_code_misses``; the free-running figure is
       printed as ``free_error_pct``.
   * - T6
     - DWA gain at the kit's real MIM mismatch. The MIM sigma is 0.029 % for a 0.55 pF unit,
       and with 11 uV of noise one seed in eight gave a DWA gain under 1 dB, so a row held
       on every sample would fail by chance.
     - medium
     - ``model_dwa`` is judged on the mean of its three samples. ``model_sndr`` still holds on
       every sample. The drawn array adds its own systematic unit errors, which the extracted
       netlist carries into the model.
     - ``model`` bench, three samples at each corner, locked row ``model_dwa``.
   * - L1
     - Dummies that LVS would see. 26 dummy MIMs, and end dummy fingers sharing diffusion with
       the input pair's drains, would be devices that the schematic lacks, and a finger
       between the OTA and the replica would bridge their nets.
     - high
     - Every dummy, MOS or MIM, has all its terminals on one rail, so LVS drops it as a
       shorted device, and stands on its own diffusion, with a break between OTA and replica.
     - ``lvs`` of ``signoff/int1.toml``.
   * - L2
     - Summing-node wires routed through column 3 would give unit 3 about 2.5 fF to the
       wrong summing node in the array and about 1.8 fC from its driver's gate lines, about
       0.8 % of its weight, a systematic DAC error that the seeded-mismatch model lacks.
     - medium
     - The four summing-side nets leave the array in a channel of their own between columns
       3 and 4, over a metal-3 vss strip and between metal-4 vss guards.
     - The layout script (``layout/int1.tcl``) and ``lvs``.
   * - L3
     - The first array pattern left Cs_p and Cs_n 0.21 pitch off centre, a p/n imbalance of
       4g/7 for a gradient g a pitch.
     - low
     - Rows chosen so that Sp and Fp share one centroid and Sn and Fn another, each 1/14 of
       a pitch from the array centre on opposite sides, a g/7 imbalance (row D4,
       ``doc/layout.rst``).
     - The layout script.
   * - L4
     - The cascodes share no net between the halves, so ABBA ordering needs a diffusion
       break at every A/B boundary, and a dummy in a break would tie vop to von.
     - low
     - Planned as AABBBBAAAABBBBAA. Drawn as four-finger units A B R B A, because MN2's finger
       pitch leaves no room for three lanes over a two-finger unit. Each unit holds one half,
       so no break ties the halves, and both keep one centroid.
     - The layout script and ``lvs``.
   * - L5
     - The replica's single devices at the row ends sit about 25 um from the OTA centroid,
       which moves vcmi against the OTA's trip point by a threshold gradient.
     - low
     - The replica stands in the middle of each row, the IBIAS diode and the second
       integrator's source in the PMOS tail row.
     - The layout script, ``int1_startup`` and ``convert`` on the extracted netlist.
   * - C1
     - The DWA registers the flash outputs on p1e rising, the edge at which lat falls and the
       comparators reset, and the flow's earliest therm (120 ns after p1e) assumes that each
       comparator's NOR latch holds q through that reset. A glitch on q there would count a
       unit that the DAC did not switch, or miss one that it did.
     - medium
     - None in the circuit: the reset devices pull on and op high, which can only bring onb
       and opb low, and the latch holds; every q stayed within 2.7 mV of its rail from 3 ns
       before to 6 ns after that edge (21 cycles of the
       convert deck at tt and +0.5 FS, from the CI run folder of commit 5fcda3a). In simulation a time step across the
       edge can put an intermediate solution on q as the bridge reads it (q6 at 0.56 V with
       ``xmu=0.3``), so the simulator's tolerances stay as set (CPU time notes).
     - ``agree`` at tt, ss_cold and ff_hot: ``agree_code_misses`` 0 and the replay of X1 from
       the run's own codes. Not checked under mismatch or at 1.62 V.
   * - D1
     - The OTA's guard ring stopped 0.85 um short of the NMOS row rails at both bottom
       corners, so in a trace of the built GDS the ring and its top rail were a net of their
       own. Magic merges the ring's taps into the substrate node, so LVS matched.
     - medium
     - The three NMOS rails run out to the ring's strips in p+, local interconnect and
       metal 1.
     - ``tests/test_int1_gds.py`` traces the built GDS with the klayout module and finds the
       ring's strips and top rail on vss; it failed on the GDS of commit 141b42e.
   * - D2
     - A unit's bottom-plate strip faced the next unit's top plate across an open column gap,
       and the metal-5 stripes crossed the row gaps below them, so a unit's weight depended on
       its neighbour and its row (-598 to +551 ppm, charge into the summing nodes included).
     - medium
     - vss wires down every column gap on metal 4 and metal 5, tied to the dummy rows, and
       four full-height metal-5 stripes in every column.
     - Project row ``int1_units`` (at most 100 ppm, extracted, tt): 49.7 ppm
       (``signoff sim signoff/field_ear.toml int1_units --corner tt``, commit 05d5de5).
   * - D3
     - The summing-node drops spanned x 96.2 to 107.4 um over a metal-3 shield of 97.5 to
       106.5 um, so p1, vrefn, inn and unit 3's driver coupled into tpp (0.149, 0.168, 0.234
       and 0.063 fF).
     - medium
     - The metal-3 shield spans 95.4 to 107.7 um, with a vss metal-4 plate under the drops
       and a vss strip under the buses: 0.033, 0.016, 0.017 and 0.003 fF.
     - ``int1_units`` and the extracted coupling table in ``doc/layout.rst``.
   * - D4
     - The floorplan's drawing swapped Sp and Sn in column 5, and its claim that each group
       sits at the array centre was wrong (p and n groups sit 1/14 of a pitch either side,
       a g/7 imbalance, which row L3 had missed). The extraction counts each MIM unit's plate
       area again as metal-3 to metal-4 capacitance, 25.0 fF a unit.
     - low
     - Drawing and claim corrected. The double count is the kit's Magic extraction rules,
       which the sign-off command runs: settling with it reads 113.3 and 123.4 ns at tt and
       ss_cold, and 109.1 and 121.2 ns with those capacitances removed.
     - ``doc/layout.rst``; the ``tool:`` row ``int1:pex:mim_plate`` in ``signoff/pending``.
   * - Q1
     - Under mismatch the outer comparators, whose high-side pair carries nearly all of the
       shared source's current, scattered 1.4 times as much as the middle one, and Y followed
       the preamplifier's outputs through the input devices' gate-drain capacitance, so the
       attenuation fell with the supply (0.2849 LSB over 10 draws and 0.2592 LSB at ff_hot and
       1.62 V, against LSB/4).
     - high
     - Cascoded preamplifier with gates on vdd, 9 um input devices, 700 kOhm loads, 8 um latch
       pair; the flash's budget gives the comparator an offset sigma of at most 3.4 mV
       (``doc/failures.rst``).
     - Project rows ``quantizer_transitions_mismatch``, ``quantizer_transitions_low_supply``
       and ``comp_offset_flash``.
   * - M1
     - The model's flash deck placed each transition on a ramp of 0.139 LSB steps, so each was
       uncertain by 0.07 LSB, and the transitions were the largest term of the worst sample's
       budget.
     - medium
     - A second short run ramps 8 points of 0.0277 LSB around each coarse transition; a ramp
       that does not turn is followed by the adjacent one, at most twice. The comparators
       decide up to about 0.03 LSB differently after a coarse step than after a fine one
       (``doc/failures.rst``), which bounds what the finer step gives.
     - The model bench prints ``transition_resolution_lsb`` beside t1 to t7, held by the
       project row ``model_transition_resolution`` (at most 0.03 LSB); ``tests/test_blocks.py``
       searches a synthetic flash with known transitions.
   * - M2
     - One noise seed decided the SNDR row and every budget line. At the worst sample the
       judged SNDR spanned 87.65 to 88.28 dB over seeds 1 to 8.
     - medium
     - Each run takes the worst SNDR over seeds 1 to 8, printed with the mean and spread; the
       DWA gain and the budget are means over the seeds.
     - ``model_sndr`` on the worst seed; project row ``model_noise_seeds`` (at least 8).
   * - M3
     - The free-running model started X2 one integration ahead, so run against the model's own
       loop it read 28.19 % where it should agree exactly.
     - low
     - The free run starts from X2 of the cycle before.
     - ``tests/test_agree.py``: the model's own run reads 0 % for the replay and the free run.
   * - M4
     - The code prediction counted a miss only where Y lay more than LSB/8 from a
       transition, so a 0.12 LSB shift of every transition or an X1 weight of 0.85 gave no
       miss.
     - medium
     - A wrong code counts where Y lies more than LSB/32 beyond the transition it would have
       to cross (the accuracy of the transitions and of the state readings); each wrong code is
       printed with its distance.
     - ``agree_code_misses`` at every corner; ``tests/test_agree.py`` catches a 0.12 LSB shift
       of one transition and an X1 weight of 0.85. The margin is close to the spread of the
       comparators' decisions in the loop: at tt comparator 6 decided 1 at Y = 0.5558 FS and 0
       at 0.5649 FS, so the flash deck's t6 must fall in a window of 0.031 LSB. A finer fine
       ramp (7 points of 0.0245 LSB) placed it 0.004 LSB outside and counted one miss; the grid
       of 8 points of 0.0277 LSB stays (failure notes, a finer fine grid). Still open: a
       flash deck that measures each transition in the loop's context.
   * - M5
     - No test sized the model's noise: it passed with the noise scaled by 8 or 1/8. The
       second integrator's gain took OTA2's offset drift into its impulse.
     - low
     - A test at zero input with a large noise; ``int2_gain`` subtracts the step of the cycle
       before.
     - ``tests/test_loop.py`` (in-band power of V - U within 10 % of (noise/FS)^2) and
       ``tests/test_blocks.py``.

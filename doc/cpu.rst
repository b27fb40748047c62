CPU time
========

Every run below was timed on this project's 8-core machines, with one thread a ngspice run.
The machines differ in speed from one session to the next: the same work took up to 19 % more
CPU time in one CI run than in another, and one build of the tools ran about three times slower
than the one before it. Rows compare only with the rows run beside them. Each row names the
commit and the command; a row marked *not kept* backs a setting that was tried and left.

Whole CI runs
-------------

``.ci/run`` in a clean clone with an empty HOME, with the modulator's configuration and the
drawn first integrator's side by side.

.. list-table::
   :header-rows: 1
   :widths: 14 56 12 12

   * - Commit
     - Schedule and outcome
     - Wall
     - CPU
   * - 67a3ba8
     - modulator ``-j 10``, drawn block ``-j 2``: failed, the nine convert runs reached their
       60 min limit (gear steps)
     - over 63 min
     -
   * - 11d4bf4
     - modulator ``-j 12``: passed
     - 33.3 min
     - 257 min
   * - ab0c6d9
     - the same, clone beside ``../shared``: passed
     - 28.4 min
     - 218 min
   * - e069c34
     - modulator ``-j 12``, with the model, agreement and gate-level power: passed; the three
       agree runs found a free slot only after the nine convert runs, 23 min in
     - 48.1 min
     - 304 min
   * - 8e92fb2
     - modulator ``-j 20``: stopped 39 min in; signoff starts runs in the order of their rows,
       so the agreement runs still started 21 min in
     - over 39 min
     -
   * - b06b2f8
     - the model configuration included first: stopped 25 min in; the agreement runs still
       started 14 min in
     - over 25 min
     -
   * - 5fcda3a
     - modulator ``-j 14``: passed; the agreement runs started 26 min in and the model fault's
       nine runs took the last 7 min
     - 52.2 min
     - 335 min
   * - fa3f18a
     - modulator ``-j 32``, four job slots a core: passed; the agreement runs started 2 min in
       and the faults took 2.8 min
     - 38.9 min
     - 295 min
   * - d13afd5
     - as fa3f18a, with agree's modulator run beside its block decks: passed; the twelve
       modulator runs ended within 2.2 min of each other; 18 % more CPU than fa3f18a for the
       same work (convert 13.7 to 15.4 CPU min a run, agree 14.0 to 15.0 plus 3.3 of block
       decks, model 3.1 to 3.5, power 7.4)
     - 45.0 min
     - 349 min
   * - ab6da1a
     - as d13afd5, comments and documents changed: passed (convert 14.7 to 15.5 CPU min a
       run, model 3.0 to 3.2)
     - 45.2 min
     - 351 min
   * - 2905181
     - as ab6da1a, with the mended flash, the repaired first-integrator layout, ``int1_units``
       and the model's fine flash ramp and eight noise seeds: passed, both configurations
       SIGNOFF PASS; spec check 61.6 min, faults 6.7 min; ngspice CPU of agree's modulator
       21.2 to 23.2 min a run and of its block decks 6.6 to 6.9, of a model run 6.8 min on
       average (``cpu_*_s`` lines). The machine ran the same work about 1.5 to 2 times slower
       than the one of ab6da1a (rows below)
     - 69.2 min
     -
   * - 1c51cac
     - as 2905181, documents changed: the landing CI run, passed
     - 57.9 min
     -
   * - 9379c51
     - as 2905181, with the model's Python loop, its coarse flash ramp on the quantizer
       testbench's phases, and ``int1_startup`` at steps of up to 10 ns: failed, the model run of
       ff_hot draw 1 found comparator 7 beyond its coarse ramp (failure notes), so the model
       rows had no value there and the planted adder fault was not told apart
     - 49.4 min
     -
   * - e7b4438
     - as 9379c51, with the coarse ramp two points further each side and on sources timed from
       the clock generator: passed, both configurations SIGNOFF PASS; spec check 44.2 min,
       faults 4.0 min; ngspice CPU of a model run 283 to 293 s (``cpu_*_s`` lines), of agree's
       modulator 15.7 to 17.0 min and of its block decks 4.7 to 4.9 min
     - 48.7 min
     -

The model runs of e7b4438 took 283 to 293 s of ngspice each under CI load, against 147 to 151 s
for the same decks six at once (rows below): a run's CPU time under CI's four jobs a core grew
about twofold there, more than the 10 to 20 % that 32 copies of one convert deck showed.

The CI run of 2905181 was made on a slower machine. On it one convert run cut to 20 cycles
(tt, +0.5 FS, commit 141b42e, ``signoff sim signoff/field_ear.toml convert --corner tt --at
dcin=0.5`` on a copy with ``cycles=20``) took 196 s of CPU with the extraction, against 93 s for
the same deck on the machine of fa3f18a, and one int1_sample run alone took 84 s against 0.7 min
each at nine at once. Model runs of 141b42e took 161 to 171 s of ngspice beside others, against
100 to 104 s alone before.

With four job slots a core the short runs pass in the first minutes, every long run shares the
cores to the end, and the wall time is about the total CPU time over eight plus three minutes
of faults. The nine convert runs and three agreement runs are over half of the CPU time.

The machine's speed and the job slots
-------------------------------------

The same 12-cycle copy of the convert deck (tt, +0.5 FS, the run folder of ``signoff sim
signoff/field_ear.toml convert --corner tt --at dcin=0.5`` on commit 1c51cac, ``.param
cycles=12``), run with ``/usr/bin/time`` in 32 folders of its own on one 8-core machine within
an hour, took of CPU time each:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Runs at once
     - First half hour
     - Second half hour
   * - 1
     - 56 to 76 s
     - 114 and 130 s
   * - 4
     -
     - 110 to 126 s
   * - 8
     - 84 to 116 s (117 s wall)
     - 125 to 144 s (146 s wall)
   * - 16
     -
     - 138 to 155 s (300 s wall)
   * - 32
     -
     - 142 to 152 s (598 s wall)

The machine's own speed moved twofold within the hour, more than any share of the cores did: in
the second half hour 16 or 32 runs at once cost about 10 % more CPU time each than eight, and
about 20 % more than one to four.
``.ci/run`` keeps four job slots a core, because signoff gives each fault a third of the slots
and the model fault reruns nine model runs; with eight slots the fault would run them two at a
time. A CI run's wall time follows the machine's speed on the day: the same commit 2905181 took
69.2 min in one rehearsal and its successor landed in 57.9 min.

The conversion transient
------------------------

The XSPICE bridges of the DWA's co-simulation set trtol to 1 for the whole circuit. With gear
at trtol 1 an 8-cycle copy of the tt, dcin = 0 convert deck (commit d9cffdb) took 8822 time
points (2500 rejected) and 151 s, of which 97 s went to device loading and 28 s to factoring in
the Sparse solver. KLU cut the factoring to 12 s, trapezoidal steps took 6395 points (86 s),
and with ``xtrtol=2`` 4839 points (76 s). ``convert`` and ``power`` run
``.options method=trap klu xtrtol=2`` at the kit's reltol, abstol and vntol.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Run
     - Wall
     - CPU
   * - convert at tt, dcin = -0.5, 0, +0.5, commit c8f27ae with gear (before), twelve or thirteen
       runs at a time (``signoff sim signoff/field_ear.toml convert --corner tt --at dcin=D``)
     - 36.1 to 37.1 min
     - 28.5 to 29.5 min each
   * - the same as built (trap, KLU, ``xtrtol=2``), beside the runs above
     - 21.8 to 22.3 min
     - 14.1 to 14.7 min each
   * - the same at ss_cold and ff_hot
     - 20.8 to 23.0 min
     - 13.5 to 14.8 min each
   * - the same at tt, commit d9cffdb, with ``xtrtol=3``, *not kept*: at -0.5 FS the mean moved by
       three code steps, and at ss_cold each run stopped on 45 to 49 co-simulation time reversals
     - 10.2 to 11.1 min
     - 9.0 to 9.9 min each
   * - power at tt, commit c8f27ae with gear (``signoff sim signoff/field_ear.toml power --corner tt``)
     - 10.3 min
     - 10.2 min
   * - the same as built
     - 4.3 min
     - 4.3 min

At commit c8f27ae each mean moved by one code in 112 cycles (0.255 %FS) against gear, and X1,
compared 150 ns after each clk rising edge, agreed within 0.65 mV up to the first differing
code (cycles 12, 6 and 57 at -0.5, 0 and +0.5 FS). X2 differed by up to 48 mV from the first
cycle, as did two gear runs that differed only in the DWA's delay: the second integrator is not
cleared by rst_n and keeps what X1's first-edge transient leaves in it, which the loop then
works off. Power at tt moved from 217.88 to 218.08 uW.

Simulator tolerances
--------------------

Each trial ran the convert run folder of the CI run of commit 5fcda3a (tt, +0.5 FS, whose
circuit 418ef91 changed only in comments), cut to 40 cycles, and was judged by the one-step
residual of ``tools/step_residual.py`` (``python3 tools/step_residual.py RUN 40``), in ppm of
full scale.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Setting
     - Residual
     - CPU
   * - as built (trap, KLU, ``xtrtol=2``), beside five other runs
     - 68 ppm
     - 191 s
   * - gear and ``xtrtol=1``
     - 45 ppm
     - 279 s
   * - ``bypass=1``, *not kept*
     - 319 ppm
     - 123 s
   * - ``xmu=0.3``, *not kept*: one cycle whose dout disagrees with the units that the DAC switched
     - 4.4 %
     - 180 s
   * - the largest step at 1, 2 or 10 ns instead of 5 ns, *not kept*: 29017, 24416 and 20673 time
       points against 21481
     - 69 ppm each
     -
   * - without signoff's start-up lines (two OpenMP threads, so no CPU times), *not kept*, each
       with cycles whose dout disagrees with the DAC: ``chgtol=1e-13`` 7.2 %, ``chgtol=3e-14``
       4.2 %, ``reltol=2e-3`` 3.9 %, ``xtrtol=3`` 7.1 %, ``chgtol=1e-12`` 0.47 %; as built 45 ppm
     -
     -

The same run cut to 20 cycles took 93 s of CPU alone, 82 to 90 s each at eight at once, and 92
to 99 s each at fourteen at once, so sharing the cores costs no CPU time. The tolerances stay as
set because a coarse step across p1e rising puts an intermediate solution on a comparator output
as the bridge reads it (design review, row C1).

Other benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Run
     - Wall
     - CPU
   * - int1_settle at tt, 0.2 ns step limit throughout, beside other runs, *not kept*
     - 15.1 min
     -
   * - int1_settle at tt, breakpoints every 0.1 ns for 200 ns from the step, 2 ns limit elsewhere
     - 1.9 min
     - 1.9 min
   * - int1_sample, nine runs at 0.1 ns steps, CI run of commit e069c34, *not kept*
     - 2.8 min each
     -
   * - int1_sample at 0.5 ns steps, commit 8e92fb2, nine at once
       (``signoff sim signoff/field_ear.toml int1_sample --corner tt,ss_cold,ff_hot -j 8``):
       memory_uv moved by at most 0.07 uV
     - 0.7 min each
     -
   * - quantizer with 10 mismatch samples and the nominal run at tt, ``-j 3``, commit 7e8a961,
       gear with the Sparse solver (``signoff sim signoff/field_ear.toml quantizer --corner tt --samples 10``)
     - 24.1 min
     - 55.1 min
   * - quantizer at tt and at tt and 1.62 V, nominal, commit 141b42e, 300-cycle ramp (``/usr/bin/time
       signoff sim signoff/field_ear.toml quantizer --corner tt --samples 0 -j 3``)
     -
     - 204 s
   * - the same, commit 4c6b042, seven windows of 27 cycles on the same decision points: the
       same transitions to 1e-5 FS
     -
     - 135 s
   * - quantizer with 10 draws, the nominal run and 1.62 V, commit 2117841 (the mended
       comparator), 300-cycle ramp, ``-j 2``
     - 11.8 min
     - 23.1 min
   * - the same with the seven windows, ``-j 3``: the same figures
     - 5.8 min
     - 16.9 min
   * - model, three runs at tt beside other runs, commit fd701f8 with the fine flash ramp, against
       the decks of 141b42e run at the same time (``signoff sim signoff/field_ear.toml model --corner tt -j 1``)
     - 14.7 min for three
     - 237 to 326 s of ngspice each, against 161 to 171 s
   * - ``make model`` (three draws at tt, ``-j 3``), commit a9c3821, alone: the same SNDR and DWA
       gain in every draw as the CI run of 2905181
     - 5.8 min
     - 16.6 min
   * - ``make model`` (three draws at tt, ``-j 3``), commit 6948226, alone: the same SNDR and DWA
       gain in every draw as the CI run of e7b4438 (89.95, 90.08, 90.11 dB; 2.54, 3.97, 0.97 dB),
       179 to 186 s of ngspice a run
     - 3.3 min
     - 9.5 min
   * - ``make fft-long sweep-amplitude`` (nine model runs at ``-j 8``, then the long records),
       commit 41c4f67
     - about 13 min
     -
   * - model, three runs at tt, the Python loop with the DAC's steps and the code looked up
       (``model/loop.py``), the coarse flash ramp on the quantizer testbench's phases and the
       clock generator after the flash, against commit 1c51cac run at the same time, six runs at
       once
       (``signoff sim signoff/field_ear.toml model --corner tt`` in both trees)
     - 164 to 167 s against 224 to 240 s each
     - 147 to 151 s of ngspice against 198 to 212 s (flash deck 18 to 24 s against 71 to 81 s)
   * - model, two draws at ff_hot, the coarse flash ramp on sources timed by a six-cycle run of
       the clock generator under the adder and flash, and two more coarse points each side
       (``signoff sim signoff/field_ear.toml model --corner ff_hot --samples 2 -j 2``)
     -
     - 176 to 184 s of ngspice (timing run 9 s, coarse deck 20 to 24 s, fine deck 82 s)
   * - the loop alone, one 99,328-cycle record (``simulate``), the same outputs bit for bit
       (``tests/test_loop.py``)
     - 0.07 to 0.15 s against 0.47 s
     -
   * - the clock generator alone for the 54 cycles of the model's coarse flash deck (tt): 12,812
       accepted time points and 5,720 rejected, against 13,638 and 5,278 for the whole deck
       with the adder and flash (ngspice ``rusage all``)
     - 12.5 s against 65.9 s
     -
   * - the model's fine flash deck (tt, sample 1, commit 1c51cac) with ``trtol=10``, *not kept*:
       3 of 56 decisions differ; ``reltol=2e-3``: 18 differ; ``chgtol=1e-13``: 21 differ;
       ``maxord=3``: 1 differs
     - 64, 54, 37, 71 s against 70 s
     -
   * - the model's fine flash deck without the clock generator, its phases from sources, *not
       kept*: with the generator's instance ahead of the flash removed, ngspice drew other
       mismatch values for the flash (27 of 56 decisions differ); at nominal, with the sources
       timed like the generator's phases at each corner (within 0.1 ns) or replayed from its
       waveforms, t1, t2 and t6 at tt and t3, t5 and t7 at ff_hot lie one fine step (0.028 LSB)
       further out than under the generator, with any source resistance from 50 Ohm to 1 kOhm
     - 20 s against 70 s
     -
   * - int1_startup at tt, nominal and two draws, steps of up to 10 ns against 2 ns (commit
       1c51cac and its successor, ``signoff sim signoff/field_ear.toml int1_startup --corner tt
       --samples 2 -j 3``): bias_ratio 1.003 both, cm_error_mv 0.660 against 0.794, draws 0.961
       to 1.016 and 8.15 to 14.26 mV against 0.961 to 1.016 and 7.88 to 14.18 mV. The nominal
       deck alone at the same time: 41.9 s at 10 ns, 47.7 s at 5 ns, 57.2 s with gear at 5 ns,
       59.5 s at 2 ns
     - 41 s against 75 s
     - 109 s against 197 s
   * - int1_units at tt, commit 05d5de5 (``signoff sim signoff/field_ear.toml int1_units --corner tt``)
     - 8 s
     - about 6 s of ngspice
   * - the model's 70-cycle flash ramp with ``.options method=gear klu``, commit b06b2f8: every
       decision as with gear alone, and the quantizer figures at tt, ss_cold, ff_hot and ff_hot at
       1.62 V unchanged
     - 74 s against 98 s
     -
   * - the model's flash deck (54 cycles, tt, sample 1) with trapezoidal steps, *not kept*: 13
       comparator bits of the ramp differ
     - 30 s against 50 s
     -
   * - int1_startup with 10 mismatch samples and the nominal run at tt, ``-j 2``, commit 7e8a961
     - 18.2 min
     - 32.8 min
   * - ota2_ac at tt with 10 mV and 0.5 mV CMFB bias sweeps instead of 5 mV and 0.05 mV,
       *not kept*: the bias moved by 27 to 44 uV and gain_db by 0.31 dB
     - 21 s
     - 21 s
   * - power with the DWA as 68 kit cells, tt, commit 6121989, beside four to six other runs
     - 5.3 min
     - 5.2 min
   * - the same with the logic's supply through a 0 V source, *not kept*: the operating point
       failed and the run was stopped
     - over 20 min
     - over 15 min
   * - model, nine runs, CI run of commit e069c34 (``cpu_*_s`` lines of each run)
     - 3.4 to 4.5 min
     - 2.2 to 2.8 min of ngspice each
   * - model, three runs at tt alone, commit 418ef91 (``signoff sim signoff/field_ear.toml model --corner tt``)
     - 1.7 min each
     - 100 to 104 s of ngspice each
   * - agree at tt, the modulator in its own folder beside the block decks, commit d13afd5
       (``signoff sim signoff/field_ear.toml agree --corner tt``)
     - 13.7 min
     - 820 s of modulator, 124 s of block decks
   * - dwa_flow, the stock flow on 2 threads (``signoff sim signoff/field_ear.toml dwa_flow --corner tt``)
     - 1.7 min
     - 2.2 min
   * - crossings, 11 benches at 4 corners, ``-j 3``, commit 7e8a961 (``make crossings``)
     - 51.3 min
     - 141 min

Design failures
===============

Each entry is a design that did not work as first drawn, with its cause and its fix.

Clock generator delay units too slow
------------------------------------

The first delay line gave d1 = 35.6 ns and d2 = 22.4 ns at tt against 25 ns and 15 ns, and
the bottom-plate advances (each early phase falling before its late phase) were 7 ns against
3.5 ns. The gate capacitor of each unit had been sized from the single-stage characterisation without the restoring inverter's own load.
The unit gate capacitors were cut from 2.5 um to 1.6 um wide, and those of the advance units
from 1.5 um to 0.5 um (``clkgen`` bench at tt, ss_cold and ff_hot).

Comparator clock too close to p1 falling
----------------------------------------

``lat`` rose only 0.1 ns after ``p1`` fell, because its path from the late phase-1 logic has
the same depth as the loaded ``p1`` driver. The first inverter of that path was lengthened
to L = 4 um, which gives 1.4 ns at ff_hot and 3.1 ns at ss_cold.

First-integrator noise referred through the continuous-time gain
-----------------------------------------------------------------

The first ``int1_noise`` deck took the OTA and switch noise at the OTA output of the
integration-phase circuit and divided it by the closed-loop gain Cs/Cf, and read 21.3 uV at
tt and 85 C against 15 uV (11.2 uV of it NMOS flicker in band, 15.1 uV folded). The integrator
keeps only the charge left on Cs when p2e opens, Cs times the voltage across Cs; the rest of
the output noise is held on Cf and given back in the next cycle. The charge balance gives
X1[n] = X1[n-1] + (Cs/Cf)(U - V + vn[n]) + ((Cf + Cp)/Cf)(vn[n] - vn[n-1]), so the OTA's noise
vn counts once at the input, and the continuous-time referral counted it (Cs + Cf + Cp)/Cs,
about 2.1 times, too high. The deck now reads the noise of the voltage across Cs, with the p2
switches in it, and adds 2kT/(Cs OSR) for p1 alone. No circuit was changed. It reads
10.4 uV at tt and 11.0 uV at ff_hot (``signoff sim signoff/field_ear.toml int1_noise``).

Mirrors of mixed widths in the second OTA
-----------------------------------------

The second OTA's first mirrors scaled the bias current by device width, and its branch
currents missed their ratios, because the kit's threshold voltage moves with device width.
Every mirror is now built of 1 uA units of one size, repeated.

Comparator rebuilt around a preamplifier
----------------------------------------

The plan's comparator put the signal and reference pairs straight into the StrongARM. It was
rebuilt with the two pairs as a resistively loaded preamplifier, biased at all times, in front
of the StrongARM latch and its SR latch. With one shared source the two sides carry equal
currents exactly when inp - inn = refp - refn, whatever the device law or the swing; the
gates show a constant load to the adder, and the latch kickback stays off the ladder taps.
The first cut's own figures were not kept. The new comparator reads a sigma offset of 4.3 mV
and a decision time of 0.4 to 0.9 ns over the corners (``comp_offset``).

First integrator slow to leave the supply rail
----------------------------------------------

In ``convert`` at ff_hot, started from the operating point, X1's common mode sat at the supply
until cycle 40 and reached VCMO only near cycle 60, so the counted cycles 17 to 128 began with
the loop out of action (the mean code still met its row, 0.51 %FS at 0 FS). Two causes were
found by saving the bias nodes of that run. The summing-node island of INT1 has no DC path, and
the operating point left it at 0.14 to 0.27 V, which turns the NMOS inputs off. Its common-mode
charge then changes only by Cs (vcmi - trip point) a cycle, and the CMFB, which moves only the
NMOS tail, can shift the trip point by little, so X1's common mode came down by about 23 mV a
cycle. Second, the plates of INT2 and the adder's X1 plates were reset to VCMO, which put about
1.4 pF of switched capacitance on a node of about a megohm: VCMO followed X1 up to 1.39 V.

Fixes: the X1 plates of INT2 and of the adder are shorted as a pair instead of reset to VCMO,
which takes them to X1's own common mode with no charge on a bias node; and rst_n low now also
ties each INT1 output to its summing node, which empties Cf and puts the island at the trip
point. The supply-ramp start of ``int1_startup`` (reset held off) met its rows before and after.

Settling bench one unit off after the reset
-------------------------------------------

``int1_settle`` set the floating summing nodes with ``.ic``. Started instead from the product's
reset held for the first cycle, X1 stood at -0.322 V before the step instead of the designed
-0.45 V (``signoff sim signoff/field_ear.toml int1_settle --corner tt``). The cause is the
bench's own select pattern, not the reset: the reset leaves X1 at zero (0.0000 V at the end of
the reset, -0.01 mV across the summing nodes), and the select that toggles between three and
four units then moves X1 by one unit, vref/7 = 0.129 V, in alternate cycles. Released before an
odd cycle, X1 toggled between 0 and +0.129 V, so the -0.45 V move of cycle 30 started one unit
high. The reset is now held for two cycles, X1 toggles between -0.129 V and 0, and it stands at
-0.448 V before the step (a saved run of the same deck at tt). ``convert`` is not affected,
because there the loop chooses its own codes from X1 = 0.

Settling slower with the real next stage
----------------------------------------

``int1_settle`` and ``int1_noise`` loaded X1 with a plain 0.5 pF a side. They now load it with a
whole second integrator and the adder, as in the modulator. With that load and the start from
the reset, ``settle_ns`` at ss_cold moved from 111.1 ns to 123.1 ns and ``settle_fine_ns`` from
137.9 ns to 156.5 ns (``signoff sim signoff/field_ear.toml int1_settle --corner ss_cold,ff_hot``).
The second integrator shorts its two input plates in p1, so at the start of every p2 X1 must
charge Cs2 = 0.5 pF a side from X1's common mode to its new value, where the plain capacitor
kept its charge from the cycle before. ``int1_noise`` did not move (10.44 uV at tt): in the
integration phase the second integrator's input is the same 0.5 pF behind its switch.

Extracted settling over its limit in the first drawing
------------------------------------------------------

The first drawing of ``int1`` read 143.3 ns of extracted settling at ss_cold against 140 ns.
The output wires x1p and x1n ran side by side with 89 fF between them, and the summing-side bus
sump ran beside tpn with 71 fF. Coupling between the two sides of a differential node adds to
the load of both. The x1p and x1n wires were pulled apart and a vss bus put between the p-side
and n-side top-plate buses, which cut the two couplings to 38 fF and 32 fF and the settling to
139.4 ns (``signoff run signoff/int1.toml``, commit 2a4edbd).

Fine settling at the slow corner
--------------------------------

The 0.01 % stretch row missed at ff_hot by 2.2 ns in the first build (142.2 ns). With the
second integrator as load and the start from the reset, ff_hot reads 137.7 ns and ss_cold is the
slow corner at 156.5 ns. A saved run at ff_hot shows why the fine band is slow: after about
30 ns of slewing from the wrong-way jump (to -1.33 V differential 5 ns after the edge), X1
settles as one clean exponential with a time constant of 12.5 ns, with no ringing and with its
common mode settled to 1 mV. The fine band is set by the linear time constant, gm against the
load, and not by the CMFB or the p2e switch (20/40 um, about 0.4 ns with Cs).

One attempt was made on the schematic: the OTA 20 % wider at the same current density (MP1
17.7 um, MP2 25.2 um, MN1 2.55 um, MN2 3 um a finger, 30 PMOS and 14 NMOS tail units, 60 uA in
all), which keeps the output window and the replica's match. At ss_cold it read 107.1 ns
(0.1 %) and 136.7 ns (0.01 %) against 123.1 ns and 156.5 ns, and at tt and ff_hot 94.4 and
92.5 ns (0.1 %), 119.8 and 118.7 ns (0.01 %). Every other first-integrator row held at the three
corners (``ota1_ac``, ``ota1_window`` with 254.8 mV at ff_hot and 1.62 V, ``int1_noise`` 9.7 to
10.8 uV, ``int1_startup``), for about 18 uW more at tt. These figures are from
``signoff sim signoff/field_ear.toml int1_settle ota1_ac ota1_window int1_noise int1_startup``
on a copy of commit 0720b2f with the wider OTA.

The wider OTA was adopted, and the drawing's OTA rows were redrawn to it. On the extracted
layout ``int1_settle`` reads 108.5, 119.6 and 107.9 ns (0.1 %) and 138.5, 155.6 and 139.9 ns
(0.01 %) at tt, ss_cold and ff_hot, against 139.4 ns (0.1 %) and 178.5 ns (0.01 %) at ss_cold
before (``signoff run signoff/int1.toml``). The 0.01 % stretch row still misses at ss_cold.

Time reversal of the co-simulated DWA
-------------------------------------

A convert run with trapezoidal steps (``.options method=trap klu xtrtol=3``) stopped at ss_cold
with 45 to 49 errors ``time reversal ... in Icarus Shim VPI`` a run, while tt ran clean. The
shell delayed the DWA's outputs by 6 ns inside Icarus, so each output fell between two SPICE
time points. As d_cosim's source reads, it then cuts the step back to just after the output, and
where ngspice rejects that shorter step it goes back past the time to which Icarus has already
run, which Icarus cannot undo; the log's 'XSPICE time is behind vtime' lines show that case.
d_cosim's own output delay, 1 ns by default, also added to the shell's 6 ns, so the loop saw 7
ns of logic delay and not 6.

Fix: the shell passes the register's outputs at once, and d_cosim's ``delay`` carries the 6 ns.
That is longer than the deck's 5 ns longest step, so an output never needs a step cut back. The
nine convert runs at tt, ss_cold and ff_hot with trapezoidal steps (``xtrtol=2``) then ran with no
reversal (``signoff sim signoff/field_ear.toml convert --corner C --at dcin=D``, commit c8f27ae).

Unit fit that could not tell leak from offset
---------------------------------------------

The model bench's first integrator run first alternated each four-unit window with its
complement, so X1 moved between two levels only. The fit of X1[n+1] = leak X1[n] + offset minus
the units' sum then had three unknowns that two levels cannot separate: at ss_cold in the second
mismatch draw it returned a leak of 0.939 and Cs/Cf of 0.969, and the model read 85.92 dB
against 86 (``signoff sim signoff/field_ear.toml model --corner ss_cold,ff_hot``, the other five
runs 89.4 to 90.7 dB). Windows now go in pairs and complements in pairs, so X1 visits 0, -1/7
and -2/7 FS, and ``tests/test_blocks.py`` checks that the fit recovers a known leak, offset and
set of units.

DWA popcount from full-adder cells
----------------------------------

With the flow's stock adder mapping, synthesis built the thermometer count from a chain of
full-adder cells, and the routed DWA missed setup by 2.04 ns at the slow corner (7.84 ns from
therm to sel with the 5 % derate, against 6 ns). The flow now leaves the adders to ABC
(``ADDER_MAP_FILE`` empty in ``flow/dwa/config.mk``), which gives +0.42 ns.

Power deck without an operating point
-------------------------------------

To read the logic's share of the power, the gate-level DWA first took its supply through a
0 V source from vdd. The operating point then failed (gmin and source stepping), ngspice
started from a transient operating point, and a run at tt passed 15 CPU minutes against 5.3
for the same deck without the source, under the same load. The source is now 1 Ohm, whose
drop gives the logic's current, and the operating point converges as before (20-cycle copies
of the tt deck, ``.tran 5n 20n``, with each form).

Agreement read at the clock edge
--------------------------------

The first ``agree`` read U, X1 and X2 at each clock falling edge from the run's 5 ns grid. At
ff_hot the grid point after the edge fell past p1's opening, so U came out up to 0.015 FS off in
some cycles, and the replay, which has no feedback, kept each such error: X1 rms differed by
17.96 % against 10 (``signoff sim signoff/field_ear.toml agree --corner ss_cold,ff_hot``). The
states are now read 10 ns before the edge, and the model also takes the first integrator's
offset a cycle from its unit fit, which the replay otherwise integrates into a ramp. Replayed on
the same runs, the difference fell to 0.57, 1.35 and 1.10 % at tt, ss_cold and ff_hot.

Wide shields too close to their neighbours
------------------------------------------

The first widened summing-node shield (metal 3 from 95.3 to 107.8 um) and metal-4 plate under
the drops failed DRC in both tools: metal wider than 3 um needs 0.4 um to other metal (met3.3d
and met4.5b in Magic, m3.3cd and m4.5ab in KLayout), and the shield stood 0.36 um from the lanes
of columns 3 and 4 and the plate 0.35 um from the drops' via pads
(``signoff run signoff/int1.toml --only drc,lvs,pex``). The metal-3 shield now spans 95.4 to
107.7 um and the plate starts 0.45 um above the pads, and the vss strip under the buses stops
0.45 um short of the tpp bus.

Flash transitions under mismatch and at low supply
--------------------------------------------------

Two project rows on the flash missed with the first comparator. The mean plus three sigma of
10 mismatch draws of the worst transition read 0.2849 LSB at tt against 0.25, and the worst
transition at ff_hot and 1.62 V read 0.2592 LSB.

**Budget.** The ladder moves a comparator threshold by two segments, 63.7 mV differential, for
each LSB at U (2/7 FS times the taps' scale of 0.2477), so LSB/4 is 15.9 mV at the comparator
inputs. The mismatch row takes the worst of seven transitions in each draw. For seven Gaussian
transitions with the sigma ratios given below and the nominal errors at tt (0.035 LSB at the
outer ones), the population's mean plus three sigma of that worst value is about 3.3 times the
outer sigma, so the outer transitions may scatter by 0.075 LSB (4.8 mV) and the middle
comparator, the one that ``comp_offset`` measures, by 3.4 mV. This is the project row
``comp_offset_flash``. With 10 draws the estimate itself spreads: at exactly this sigma it lies
between 0.20 and 0.30 LSB in 80 % of sets of draws, so the fixed-seed row passes such a design
only about half the time. The ladder adds 1.1 mV (0.017 LSB) at the outer comparators from the kit's body and head matching of res_high_po, and nothing at the middle
one, whose two taps are one node. An outer transition lies 3 LSB from the middle, so a relative
error e between the attenuation and the taps' scale moves it by 3e LSB. With no other error
the attenuation must stay between -7.7 % and +9 % of the taps' scale; to leave 0.05 LSB for
the comparators' own nominal errors, within about -6 % and +7 %.

**Why the outer transitions scatter more.** The signal and reference pairs of the preamplifier
share one source. At the outer taps the gate on Y's high side and the high tap sit 95 mV
(about 2.6 nUt) above the other two gates, so these two devices carry nearly all the current and
set the balance alone. Their offset is that of one pair of single devices, about 1.4 times that
of all four devices at the middle tap. The gm/ID tables give ratios of 1.40, 1.35 and 1.17 for
the comparators 3, 2 and 1 LSB from the middle. The same exponential law makes the outer
thresholds sensitive to a difference between the common modes of Y and the ladder: the
threshold in Y moves by -2 tanh(t / 2nUt) times that difference, about -2 at the outer taps.

**Cause of the low-supply miss.** A copy of the quantizer testbench with U ramped slowly through
the seventh transition, saved at 0.5 ns, showed that Y does not stay at its capacitive value
through p1. It follows the preamplifier outputs for about 100 ns, by 11 mV at the seventh
transition at tt, because the loads' swing reaches the gates through the input devices'
gate-drain capacitance. That share depends on the drain voltages, so at tt the attenuation fell
by 1 % from 1.8 V to 1.62 V and the seventh comparator tripped 4 mV later in Y, where Y's common
mode also stood 2.3 mV lower against the ladder. At ff_hot and 1.62 V the attenuation, 0.234
against the taps' 0.2477, gave 0.17 LSB of the 0.26 LSB, and Y's common mode, 2.6 mV below the
ladder's, most of the rest.

**Attempt 1 (commit 2117841).** Each side of the preamplifier got an NMOS cascode with its gate
on vdd, which holds the pair drains at vdd less a Vgs, so the loads' swing no longer reaches Y.
The loads went from 1 MOhm to 700 kOhm so that their drop keeps the cascodes saturated at
ff_hot and 1.62 V. That lowers the preamplifier gain from 7.5 to 10.3 over the corners to 5.4 to
7.4, and the latch pair was widened from 4 um to 8 um to keep its share under 1 mV. The input
devices went from W = 6 um to 9 um (7.2 um2 each), which cuts the four-device sigma from 3.3 mV
to 2.7 mV by the kit's matching constant. Without the Miller share the gate load of a comparator
fell from about 28 fF to 21 fF a side at W = 6 um (the attenuation at the seventh transition rose
from 0.249 to 0.264 at tt in the same copy of the testbench), and with W = 9 um the attenuation
is 0.2416 at tt against 0.2486 before. The ladder was kept, because its taps already centre
the outer transitions over the corners. The comparator's devices take 2,600 um2 against 3,420 um2 by the
rules of tools/area.py, because the loads are shorter.

The figures below are from ``signoff sim signoff/field_ear.toml BENCH`` with the options given,
on commit 2117841 and, for the column before, on commit 141b42e. The figures before for the
mismatch rows, power and the model are those of the last CI run, which were not rerun.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - Attempt 1
     - Options
   * - quantizer_transitions_mismatch
     - 0.2849 LSB
     - 0.2015 LSB (worst draw 0.163)
     - ``quantizer --corner tt --samples 10 -j 3``
   * - quantizer_gain_mismatch
     - 0.997 to 1.072
     - 0.960 to 1.053
     - same run
   * - quantizer_transitions (tt, ss_cold, ff_hot)
     - 0.080, 0.148, 0.033 LSB
     - 0.035, 0.126, 0.123 LSB
     - ``quantizer --corner tt,ss_cold,ff_hot --samples 0 -j 3``
   * - quantizer_transitions_low_supply (ff_hot, 1.62 V)
     - 0.2592 LSB
     - 0.1914 LSB
     - same run
   * - quantizer_gain (tt, ss_cold, ff_hot)
     - 1.028, 1.049, 0.994
     - 1.007, 1.036, 0.963
     - same run
   * - comp_offset (tt, ss_cold, ff_hot)
     - 4.29 mV at tt
     - 3.36, 3.30, 3.52 mV
     - ``comp_offset --corner tt,ss_cold,ff_hot -j 3``
   * - comp_decision (tt, ss_cold, ff_hot)
     - 0.57 ns at tt
     - 0.61, 0.91, 0.44 ns
     - same run
   * - quantizer_transitions at the crossings (ss_hi_cold, ff_lo_hot, ss_cold_rc_low, ff_hot_rc_high)
     -
     - 0.126, 0.191, 0.105, 0.148 LSB
     - ``signoff sim signoff/crossings/crossings.toml quantizer --samples 0 -j 3``
   * - comp_offset (10 draws) and comp_decision at the same crossings
     -
     - 2.50 to 2.79 mV, 0.43 to 0.97 ns
     - ``signoff sim signoff/crossings/crossings.toml comp_offset -j 3``
   * - model_agree, agree_code_misses (tt)
     -
     - 0.528 %, 0
     - ``agree --corner tt -j 1``
   * - power (tt)
     - 223 uW
     - 224.2 uW
     - ``power --corner tt -j 1``
   * - model_sndr, model_dwa (ff_hot, 3 draws)
     - 87.98 to 89.37 dB, 4.80 dB
     - 89.15 to 89.58 dB, 4.95 dB
     - ``model --corner ff_hot -j 2``

**Attempt 2 (not kept).** The input devices' four-device sigma is 2.7 mV by the kit's constant,
but ``comp_offset`` reads 3.36 mV at tt, and a run of the first comparator with all six latch
devices nine times as wide had cut its 4.29 mV to 4.02 mV (that run's decision time found no
edge, so its offsets were read from the 30 run logs). To see whether the cross-coupled pairs
of the latch made up the rest, their four devices went from W = 2 um to 4 um on commit 2117841.
``comp_offset --corner tt,ss_cold,ff_hot -j 3`` then read 3.37, 3.31 and 3.53 mV against 3.36,
3.30 and 3.52 mV, and the decision at ss_cold took 1.03 ns against 0.91 ns, so the change was
dropped. The input devices' own draws in these 30 seeds lie above the population sigma: from
W = 6 um to 9 um the offset fell by 0.78, close to the 0.82 that the input pairs alone would give.

**Testbench.** The quantizer testbench used to ramp U over 300 cycles from -0.97 to +0.97 FS,
and most of those cycles lie where no transition can be. It now ramps through seven windows of
27 cycles, one round each ideal transition (+-0.3 LSB), on exactly the decision points of the old
ramp, so the resolution stays 0.023 LSB. A transition outside its window falls in a gap between
windows, and tools/transitions.py places it at the gap's middle and reports it, so such a figure
always exceeds LSB/4. On the first comparator the nominal runs at tt and at tt and 1.62 V gave
the same seven transitions to 1e-5 FS and the same figures (worst 0.0803 and 0.0309 LSB), in
135 s of CPU against 204 s (``/usr/bin/time signoff sim signoff/field_ear.toml quantizer --corner
tt --samples 0 -j 3`` on commits 141b42e and 4c6b042). On the comparator of attempt 1, the
10-draw run with its nominal and 1.62 V runs (``quantizer --corner tt --samples 10``) read
0.2015 LSB and a gain of 0.960 to 1.053 with either testbench, and took 16.9 CPU min with the
windows against 23.1 CPU min with the old ramp (5.8 min wall at -j 3 and 11.8 min at -j 2).

Fine flash ramp beside its transition
-------------------------------------

The model's flash search first held one fine ramp of 8 points, 1.4 coarse steps wide, around
each coarse transition. In the first tt mismatch draw of the planted ``adder_x2_half_on_vcm``
fault, comparator 6 decided 1 at every point of its fine ramp (0.6055 to 0.6609 FS), although
the coarse ramp had read 0 at 0.6132 FS. Y was the same function of U in both decks (0.1367 V at
the coarse point, 0.1349 V at the first fine point, which decided 1), so the difference lies in
the comparator, which decides a little differently after a coarse step of 8.9 mV on Y than after
a fine one of 1.8 mV, here by more than 1.8 mV on Y (0.008 FS, 0.03 LSB). Over the other 63
transitions of the tt and ff_hot draws the fine result lay within 0.6 coarse steps of the
coarse one, against 0.5 without any such effect. A fine ramp that does not turn is now followed by
the adjacent ramp on the side where the transition must lie, in a further short run, up to two
times, and the transition is taken from all fine points of that comparator together. Note that
the transitions in the loop, where the step before each decision varies, are known only to this
context effect, not to the fine step.

A finer fine grid and the code-prediction margin
------------------------------------------------

To shorten the model's flash decks, the coarse ramp went to 72 cycles on the bench's phases and
each fine ramp to 7 points of 0.0245 LSB. ``signoff sim signoff/field_ear.toml agree --corner tt``
then read ``agree_code_misses`` = 1: in cycle 18 of the +0.5 FS run comparator 6 decided 1 at
Y = 0.55579 FS, 0.0353 LSB below the deck's t6 of 0.56586 FS, beyond the LSB/32 margin. With the
grid of before (a 48-cycle coarse ramp, 8 fine points of 0.0277 LSB) the same deck places t6 at
0.56196 FS, and the run reads 0 misses, the worst wrong code 0.0216 LSB beyond, as in CI. Ramping
the fine points downwards gave the same transitions as upwards on either grid, so the comparator
shows no hysteresis between adjacent fine points. The loop itself decides t6 within a band: in
cycle 75 comparator 6 decided 0 at Y = 0.56485 FS. Any t6 from 0.55592 to 0.56472 FS keeps both
cycles inside the margin, a window of 0.031 LSB, and the deck's estimate is known only to half a
fine step within it. The grid of before is kept, with the coarse deck on phases from sources
(CPU time notes); the margin's closeness is noted at row M4 of the design review.

A comparator beyond the coarse ramp
-----------------------------------

With the clock generator moved after the flash in the model's flash decks, so that the coarse
deck without it draws the same flash, ngspice drew new values for every flash. In the CI
rehearsal of commit 9379c51 the model run of ff_hot draw 1 stopped with "a comparator never
turns inside the ramp": its comparator 7 turns at 0.934 FS (0.27 LSB above its place; at ff_hot
the flash's gain is lowest), beyond the coarse ramp's end at 0.93 FS, so ``model_sndr`` and the
other model rows had no value there, and the planted adder fault could not be told from the
clean run. The coarse ramp now runs two more points of its grid each side, to 1.01 FS, so the
transitions inside 0.93 FS keep their coarse and fine points; the same draw then read t7 =
0.93396 FS and 88.97 dB. The quantizer testbench's fixed phases in the coarse deck were also
replaced by sources timed from a six-cycle run of the clock generator at the same corner and
load.

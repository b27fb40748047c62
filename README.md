# field-ear

field-ear is a second-order discrete-time delta-sigma modulator for a digital MEMS-microphone
interface, in SKY130 at 1.8 V. It samples at 3.072 MHz for a 24 kHz band (OSR 64), uses a
feed-forward (CIFF) loop with NTF = (1 - z^-1)^2 and a 3-bit flash quantizer, and gives one
code k = 0 to 7 every cycle. Full scale is 0.9 V peak differential, set by the bench reference.
The first integrator uses a cascoded inverter OTA of lvt devices in which both the NMOS and
the PMOS input carry signal, biased by a replica from a bench current and closed with
switched-capacitor common-mode feedback. Every block is a hand-written SPICE subcircuit on the
SKY130 PDK, sized from gm/ID tables, and the data-weighted-averaging (DWA) logic is
SystemVerilog, co-simulated in ngspice on Icarus. The first integrator (INT1 below, with its OTA,
bias, CMFB, switches, select drivers and capacitor array) is drawn (`layout/int1.tcl`), and every
bench that instantiates it simulates its extracted layout. The other blocks are schematics.

```
            +-------------------------------------------------------------+
 inp/inn -->| INT1, drawn (ota1, 7 x 0.55 pF unit pairs, Cf 3.85 pF) -X1-+ |
            |   ^ 7 unit pairs to vrefp/vrefn          |           |      |
            |   |                                      v           v      |
            | dacdrv x 7 <-- sel[6:0] --+        INT2 (ota2) --X2-> adder |<-- U
            |                           |                             |   |
            |                    DWA (rtl/dwa.sv) <-- q1..q7 -- flash <---+
            |                           |           (ladder + 7 StrongARM)|
            | clkgen: p1 p1e p2 p2e lat |                                 |
            +---------------------------|---------------------------------+
                                        +--> dout[2:0]
```

## Results

The figures below are from the CI run of commit 5fcda3a, `.ci/run` in a clean clone beside
`../shared` with an empty HOME on 2026-12-24 (in /tmp/ci4), taken from its `spec/values.csv` and
run logs. `signoff/int1.toml` ended SIGNOFF PASS and `signoff/field_ear.toml` SIGNOFF OPEN on the
two quantizer rows of `signoff/pending`, with both locks compared (PASS). The CI runs of commits
fa3f18a (/tmp/ci6), d13afd5 (/tmp/ci7) and ab6da1a (/tmp/ci8), which changed how the runs are
scheduled (and added `tools/step_residual.py`), wrote the same `spec/values.csv` for both
configurations and ended with the same verdicts; they took 38.9, 45.0 and 45.2 min wall on 8 cores
(CPU time below). The CI run of commit e069c34 (/tmp/ci1, 48.1 min, 304 CPU min) gave the same
value on every row except `int1_sample_memory` (its time step), the model rows (the flash deck's
solver) and the start-up rows (their solver), which moved by no more than 0.6 dB, 0.23 dB of DWA
gain, 0.001 of bias ratio and 0.06 mV.

The view column says what each bench instantiates: extracted where it simulates the drawn
first integrator's extracted layout (C only), schematic where every block it holds is a
schematic with junction areas and estimated wire loads, and model for the loop model, whose
block runs simulate the extracted first integrator and the schematic of the rest. signoff's own
table marks every row "on the schematic", because it tells apart only its own extraction runs.
`int1_noise` builds its own circuit from the OTA, bias and CMFB, so it stays schematic. Stretch
rows are printed and gate nothing. The datasheet (`doc/datasheet.rst`) has the same figures with
area, power by block and the noise budget.

| Row | Limit | tt | ss_cold | ff_hot | Unit | View |
|---|---|---|---|---|---|---|
| convert_tt, dcin = -0.5, 0, +0.5 | <= 1 | 0, 0, 0 |  |  | %FS | extracted |
| convert, dcin = -0.5, 0, +0.5 | <= 1 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0.2551 | %FS | extracted |
| power (with the DWA as kit cells) | <= 380 | 222.95 |  |  | uW | extracted |
| model_sndr, 3 samples, each | >= 86 | 90.41, 90.82, 90.30 | 89.85, 90.29, 89.46 | 87.98, 89.37, 89.29 | dB | model |
| model_sndr_stretch, 3 samples | >= 90 (stretch) | 90.41, 90.82, 90.30 | 89.85, 90.29, 89.46 | 87.98, 89.37, 89.29 | dB | model |
| model_dwa, mean of 3 samples | >= 1 | 5.04 | 3.57 | 4.80 | dB | model |
| model_agree | <= 10 | 0.567 | 1.354 | 1.098 | % | model against extracted |
| agree_code_misses (project) | <= 0 | 0 | 0 | 0 |  | model against extracted |
| spectrum | <= 0.5 | 0.3783 |  |  | dB | synthetic record |
| dwa_bench_errors, dwa_bench_checks | <= 0, >= 1000 | 0, 5688 |  |  |  | RTL, Icarus |
| dwa_reset | <= 0 | 0 |  |  |  | RTL, Icarus |
| dwa_route | <= 0 | 0 |  |  |  | routed, sky130hd |
| dwa_setup, dwa_hold (slow and fast Liberty, 5 % derate) | >= 0 | 0.4195, 0.2200 |  |  | ns | routed, sky130hd |
| int1_settle (`signoff/int1.toml`) | <= 140 | 108.5 | 119.6 | 107.9 | ns | extracted |
| int1_settle_fine (`signoff/int1.toml`) | <= 140 (stretch) | 138.5 | 155.6 | 139.9 | ns | extracted |
| int1_settle | <= 140 | 108.5 | 119.6 | 107.9 | ns | extracted |
| int1_settle_fine | <= 140 (stretch) | 138.5 | 155.6 | 139.9 | ns | extracted |
| int1_final | <= 2 | 0.0147 | 0.0205 | 0.227 | % | extracted |
| int1_sample_memory, uin = -0.5, 0, +0.5 | <= 20 | 0.128, 0.112, 0.127 | 0.244, 0.425, 0.141 | 0.085, 0.065, 0.085 | uV | extracted |
| startup_bias | >= 0.7 <= 1.3 | 1.002 | 0.925 | 1.042 |  | extracted |
| startup_cm | <= 50 | 1.18 | 3.70 | 0.60 | mV | extracted |
| startup_bias_mismatch, 10 samples, each | >= 0.7 <= 1.3 | 0.961 to 1.065 |  |  |  | extracted |
| startup_cm_mismatch, 10 samples, each | <= 50 | 1.57 to 29.9 |  |  | mV | extracted |
| ota1_gain | >= 40 | 64.50 | 71.96 | 57.15 | dB | schematic |
| ota1_pm_dm | >= 60 | 72.32 | 73.82 | 72.55 | deg | schematic |
| ota1_pm_cm | >= 60 | 125.7 | 115.1 | 117.6 | deg | schematic |
| ota1_swing | >= 250 | 390.6 | 506.1 | 286.8 | mV | schematic |
| ota1_swing_low_supply | >= 250 |  |  | 254.8 (vdd = 1.62) | mV | schematic |
| int1_noise (estimate, 85 C) | <= 15 | 10.19 | 9.72 | 10.76 | uV | schematic |
| ota2_pm_dm | >= 60 | 85.00 | 85.46 | 79.87 | deg | schematic |
| ota2_pm_cm | >= 60 | 75.66 | 75.36 | 76.34 | deg | schematic |
| int2_sign | >= 0.99 <= 1.01 | 0.9988 | 0.9980 | 0.9989 |  | schematic |
| comp_offset (sigma of 30) | <= 8 | 4.29 | 4.28 | 4.35 | mV | schematic |
| comp_decision | <= 4 | 0.571 | 0.937 | 0.407 | ns | schematic |
| quantizer_gain | >= 0.9 <= 1.1 | 1.028 | 1.049 | 0.994 |  | schematic |
| quantizer_transitions | <= 0.25 | 0.080 | 0.148 | 0.033 | LSB | schematic |
| quantizer_transitions_low_supply (pending) | <= 0.25 |  |  | 0.2592 (vdd = 1.62) | LSB | schematic |
| quantizer_transitions_mismatch, mean -/+ 3 sigma of 10 (pending) | <= 0.25 | 0.053 to 0.285 |  |  | LSB | schematic |
| quantizer_gain_mismatch, mean -/+ 3 sigma of 10 | >= 0.9 <= 1.1 | 0.997 to 1.072 |  |  |  | schematic |
| clkgen_window | >= 140 | 162.1 | 154.1 | 162.4 | ns | schematic |
| clkgen_gap | >= 2 | 3.66 | 4.92 | 2.58 | ns | schematic |

The two quantizer rows that miss stand in `signoff/pending` with these figures; no mend has been
tried on them yet. The crossings run (`doc/crossings.rst`, commit 7e8a961) is older than the
drawn first integrator.

The drawn first integrator covers 75,320 um2 (`int1.area_um2`), with 4.55 pF of extracted wiring
capacitance. int1_noise is an estimate from .noise plus kT/C, because ngspice has no periodic
noise analysis.

### Power

`power` runs the modulator at mid-scale for 48 cycles with the DWA as its gate netlist in the
kit's standard cells (`cells/field_ear_gates.spice`, 68 cells and 626 transistors that Yosys
synthesises from `rtl/dwa.sv` at make time), driven by the real comparator outputs and p1e, and
averages over the last 32. `total_uw` counts every current that the bench sources deliver: vdd
(the analog blocks, the clock generator, the logic and the bias, 208.5 uW), and the reference
lines where they deliver charge on average (14.5 uW). The logic draws its supply through 1 Ohm
from vdd, and the drop gives its own share, `logic_uw` = 3.20 uW, inside the vdd figure. The
deck before this one, with the DWA in d_cosim, whose bridges draw nothing from vdd, read
218.08 uW (CI run of commit ab0c6d9). The gate netlist's dout outputs drive no load in the
deck, because the digital filter they feed is off this block.

### Loop model

`model/loop.py` runs the loop's equations cycle by cycle: X2[n] = X2[n-1] + X1[n], Y = U + X1
+ X2, k from the seven comparator transitions, the DWA's choice of unit pairs, and X1[n+1] =
X1[n] + U - V. Each error enters where it arises: the first integrator's unit weights (their
sum is Cs/Cf, which the input shares), its leak, offset and settling residue; the gain of the p1
sample; the in-band noise of the `int1_noise` circuit at the corner's own temperature, as seeded
white noise of the same in-band power; the second integrator's gain; the adder's weights of X1
and X2 against U; and the flash's seven transitions. Every one is measured by the `model` bench
itself at its corner and in its mismatch draw (`model/blocks.py`), and each run prints them with
the deck that gave them, and an SNDR budget with each error added alone to the noise. The
largest term at the worst run (ff_hot, draw 1, 87.98 dB) is that draw's flash transitions
(88.08 dB with the noise alone at 90.14 dB). `tests/test_loop.py` checks the ideal loop against
V = U + (1 - z^-1)^2 E exactly, which a wrong order, sign or coefficient breaks.

`agree` replays the +0.5 FS transistor run through the model's integrators from the state of
cycle 16 and compares X1 rms over cycles 17 to 128 (`model_agree`); from each cycle's transistor
U, X1 and X2 the model's adder and flash predict the code (`agree_code_misses`). The free-running
model's X1 rms, printed but not judged, differed by 6.90, 12.77 and 6.23 % at tt, ss_cold and
ff_hot.

`spectrum` writes a 1 kHz sine of 0.5 FS with seeded white noise to a record, reads it back and
finds its SNR with the project's spectrum code (`model/spectrum.py`); the known SNR is that of
the record's own noise in band. It reads 0.378 dB against 0.5 dB. Over seeds 1 to 100 one
Hann-windowed record of 3 x 2^15 points scattered by 0.16 dB (1 sigma) and reached 0.48 dB at
worst (`tests/test_spectrum.py` holds the mean of eight draws to 0.2 dB); the bench keeps seed 1.

The DWA's routed slow-corner delay is 5.12 ns from therm to sel (3.61 ns from p1e to sel and
dout, `dwa_flow`), inside the 6 ns that d_cosim gives it in `cells/field_ear.spice`, so the
co-simulation keeps that delay.

## Blocks

| Block | File | Function |
|---|---|---|
| ota1 | `cells/ota1.spice` | cascoded lvt inverter FD OTA |
| ota1_bias | `cells/ota1_bias.spice` | replica bias from IBIAS, VCMI, VCMO, cascode biases, OTA2 bias current |
| ota1_cmfb | `cells/ota1_cmfb.spice` | SC common-mode feedback of OTA1 |
| int1 | `cells/int1.spice`, drawn by `layout/int1.tcl` | first integrator, merged sampling and DAC capacitors; drawn with its OTA, bias, CMFB and drivers (floorplan in `doc/layout.rst`) |
| ota2, ota2_cmfb | `cells/ota2.spice`, `cells/ota2_cmfb.spice` | folded-cascode FD OTA with SC CMFB |
| int2 | `cells/int2.spice` | second integrator (parent) |
| adder | `cells/adder.spice` | passive feed-forward sum onto the comparator inputs |
| ladder | `cells/ladder.spice` | res_high_po reference ladder |
| comparator | `cells/comparator.spice` | StrongARM with signal and reference pairs, SR latch |
| quantizer | `cells/quantizer.spice` | ladder and seven comparators (parent) |
| clkgen | `cells/clkgen.spice` | phases p1, p1e, p2, p2e and lat from both clock edges |
| dacdrv | `cells/dacdrv.spice` | reference switch gates of one unit pair |
| dwa | `rtl/dwa.sv` | DWA pointer and output register; routed by `tools/dwa_flow.py` (`flow/dwa/`), and synthesised to the kit's standard cells for `power` (`tools/dwa_cells.py`) |
| field_ear | `cells/field_ear.spice` | top level (parent): the analog core `field_ear_core` and the DWA in d_cosim |
| field_ear_gates | `cells/field_ear_gates.spice` | the same core with the DWA as its gate netlist, for `power` (parent) |
| loop model | `model/loop.py`, `model/blocks.py` | the loop's equations with each measured error, and the short block runs that measure them |
| spectrum | `model/spectrum.py` | SNDR of an output record, Hann window, tone on its bin |

## Top-level ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | common mode 0.9 V, 0.45 V a side at full scale, behind 1 kOhm differential |
| vrefp, vrefn, vcm | in | 1.35 V, 0.45 V, 0.9 V from the bench reference |
| ibias | in | 2 uA drawn from the node by the bench |
| clk | in | 3.072 MHz, 50 % duty |
| rst_n | in | active low, clears the DWA pointer and the output and empties the first integrator |
| dout2, dout1, dout0 | out | k, updated on p1e rising |

## Set-up and test

The project needs the `signoff` command of this machine, which is its sign-off: only a last
line of `SIGNOFF PASS` is signed off. It also needs ngspice 45 with d_cosim and Icarus
Verilog 13, Magic 8.3 (for the layout), netgen and KLayout (which `signoff` runs for DRC and LVS),
Yosys and OpenROAD on the PATH, OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130 PDK in
`$PDK_ROOT`. On a fresh machine, set up and test
with:

```
python3 -m pip install -r requirements.txt
make all test
```

`make all` builds the DWA for d_cosim (`build/rtl/dwa.vvp`) and as kit cells
(`build/rtl/dwa_cells.spice`, Yosys), the gm/ID tables (`build/gmid`)
and the layout of the first integrator (`build/layout/int1.gds`); `make test` runs pytest on the
project's own measurement code. `.ci/run` does all of that, installing its apt and pip packages
first, and then runs `signoff run` on each configuration in `signoff/` side by side:
`signoff/field_ear.toml` (kind models, every row of the modulator) and `signoff/int1.toml` (kind
analog, DRC, LVS and extracted settling of the drawn first integrator, with its layout fault).
`make fft-long` and `make sweep-amplitude` run the loop model on records longer than CI
allows (2^18 points at each corner, and SNDR against input level) and write their results,
failures too, to `doc/long_records/`; `make plots` redraws the datasheet's plots and needs
matplotlib (`python3 -m pip install matplotlib`), which CI does not use.
`make layout-plot` redraws `doc/int1_layout.png`, and `make crossings` runs the supply,
temperature and passive crossings of `doc/crossings.rst`, outside CI. `signoff sim signoff/field_ear.toml BENCH --corner tt` runs one
bench at one corner. Everything not met or not built yet is listed in `signoff/pending`, which
CI prints.

## Benches

| Bench | What it measures |
|---|---|
| convert | mean output code of cycles 17 to 128 against a DC input, whole modulator |
| power | supply and reference power over 32 cycles after start-up |
| ota1_ac | OTA1 gain, phase margin of both loops in both phases |
| ota1_window | OTA1 output range with gain of at least 40 dB |
| int1_settle | INT1 settling after a full-scale step from the product's reset, with the second integrator and the adder as load, final value against Cs/Cf |
| int1_startup | replica bias and CMFB after a supply ramp |
| int1_noise | in-band input-referred noise, an estimate from .noise plus kT/C |
| ota2_ac | OTA2 phase margins in both phases |
| int2_impulse | INT2 gain and sign |
| comp_offset | comparator offset, 30 fixed-seed mismatch samples |
| quantizer | the seven transition points on the input scale |
| clkgen | the INT1 window and the smallest gap of the phases |
| int1_sample | INT1 p1 sample of one unit pair arriving from vrefp against from vrefn, and its error against the source |
| gmid | gm/ID tables of the four device types at each corner (`tools/gmid.py`) |
| model | command (`model/bench.py`), three mismatch draws at each corner: its own runs of the first integrator's seven units, leak and settling, the p1 sample, the `int1_noise` circuit, the `int2_impulse` circuit, and the adder and flash, then the loop on a -3 dBFS 1 kHz sine (3 x 2^15 points), with and without DWA |
| agree | command (`model/agree.py`): the convert circuit at +0.5 FS, nominal; the model's integrators replay its input and codes from the state of cycle 16, and the model's adder and flash predict each cycle's code |
| spectrum | command (`model/spectrum_bench.py`): SNDR found on a synthetic sine of known SNR |
| dwa_tb, dwa_reset | commands (`tools/rtl_bench.py`): the DWA against a reference model written in the testbench, and its outputs after reset with unknown inputs, under Icarus |
| dwa_flow | command (`tools/dwa_flow.py`): the stock OpenROAD flow on the DWA for sky130hd, slow and fast corners, 5 % derate |

## CPU time

Measured with `/usr/bin/time` on this machine (8 cores, one thread a ngspice run). The runs of
this build are about three times as slow as the earlier ones on the same command (one convert
run alone at ff_hot, dcin = 0: 15.2 min before, 41.5 min now), with the convert deck and its
circuit unchanged, so earlier and later rows compare only within themselves.

| Run | Wall | CPU |
|---|---|---|
| whole `.ci/run` in a clean clone, commit 67a3ba8 (modulator -j 10 beside the drawn block -j 2): failed, because the nine convert runs reached their 60 min limit | more than 63 min | |
| of it, `signoff run signoff/int1.toml -j 2` (DRC, LVS, extraction, three extracted settling runs, the layout fault) | about 14 min | |
| one convert run alone, ff_hot, dcin = 0, commit 0720b2f (`signoff sim signoff/field_ear.toml convert --corner ff_hot --at dcin=0.0`) | 41.5 min | 41.3 min |
| convert at tt, dcin = -0.5, 0, +0.5, three at a time beside other runs, commit 7e8a961 as built (`signoff sim signoff/field_ear.toml convert --corner tt --at dcin=D`) | 56.6 to 57.3 min | 53.3 to 54.0 min each |
| the same with `set xtrtol=7` in the deck, not kept: codes at +-0.5 FS moved by 24 steps | 33.6 to 35.3 min | 28.8 to 30.5 min each |
| the same with `set xtrtol=2` on the schematic (`--schematic`), not kept: error_pct within one step, but X1 differs by up to 257 mV before the first differing code, for a saving of a fifth | 43.3 to 44.3 min | 41.8 to 42.9 min each |
| int1_settle at tt, 0.2 ns step limit throughout, beside other runs | 15.1 min | |
| int1_settle at tt, breakpoints every 0.1 ns for 200 ns from the step, 2 ns limit elsewhere | 1.9 min | 1.9 min |
| quantizer with 10 mismatch samples and the nominal run at tt, -j 3, commit 7e8a961 (`signoff sim signoff/field_ear.toml quantizer --corner tt --samples 10`) | 24.1 min | 55.1 min |
| int1_startup with 10 mismatch samples and the nominal run at tt, -j 2, commit 7e8a961 | 18.2 min | 32.8 min |
| crossings, 11 benches at 4 corners, -j 3, commit 7e8a961 (`make crossings`) | 51.3 min | 141 min |
| drawn int1: DRC, LVS and the layout fault (`signoff run signoff/int1.toml --only drc,lvs,faults`) | 1.1 min | |
| convert at tt, dcin = -0.5, 0, +0.5, extracted int1, commit d9cffdb as built (gear, trtol 1), eight or nine runs at a time on 8 cores (`signoff sim signoff/field_ear.toml convert --corner tt --at dcin=D`) | 25.7 to 26.8 min | 24.3 to 25.6 min each |
| the same with `.options method=trap klu xtrtol=3`, not kept: at -0.5 FS the mean moved by three code steps, and at ss_cold each run stopped on 45 to 49 co-simulation time reversals | 10.2 to 11.1 min | 9.0 to 9.9 min each |
| the same with `.options method=trap klu xtrtol=2`: error_pct within one code step, X1 within 0.5 mV up to the first differing code | 12.7 to 13.3 min | 11.5 to 12.1 min each |
| convert at tt, dcin = -0.5, 0, +0.5, commit c8f27ae with gear (before), twelve or thirteen runs at a time on 8 cores, three to five in its last 15 min | 36.1 to 37.1 min | 28.5 to 29.5 min each |
| the same, commit c8f27ae as built (after, trap klu xtrtol=2), beside the runs above | 21.8 to 22.3 min | 14.1 to 14.7 min each |
| the same after-setting at ss_cold and ff_hot, beside the runs above | 20.8 to 23.0 min | 13.5 to 14.8 min each |
| power at tt, commit c8f27ae with gear (`signoff sim signoff/field_ear.toml power --corner tt`) | 10.3 min | 10.2 min |
| the same, commit c8f27ae as built | 4.3 min | 4.3 min |
| whole `.ci/run` in a clean clone with an empty HOME, commit 11d4bf4 (modulator -j 12 beside the drawn block -j 2): passed | 33.3 min | 257 min |
| the same, commit ab0c6d9, clone beside `../shared`: passed | 28.4 min | 218 min |
| model, one run (its five block decks and the loop), nine runs at the three corners, CI run of commit e069c34, under CI load (`cpu_*_s` lines of each run) | 3.4 to 4.5 min | 2.2 to 2.8 min of ngspice each |
| agree, one run (block decks and the +0.5 FS modulator), the same CI run | 17.1 to 17.9 min | 12.6 to 13.4 min of ngspice each |
| power with the DWA as 68 kit cells, tt, commit 6121989's deck, beside four to six other runs (`signoff sim signoff/field_ear.toml power --corner tt`) | 5.3 min | 5.2 min |
| the same deck with the logic's supply through a 0 V source, not kept: the operating point failed and the run was stopped | more than 20 min | more than 15 min |
| dwa_flow, the stock flow on 2 threads (`signoff sim signoff/field_ear.toml dwa_flow --corner tt`) | 1.7 min | 2.2 min |
| int1_sample, nine runs, 0.1 ns time steps, CI run of commit e069c34 | 2.8 min each | |
| the same with 0.5 ns steps, commit 8e92fb2, nine at once (`signoff sim signoff/field_ear.toml int1_sample --corner tt,ss_cold,ff_hot -j 8`): memory_uv moved by at most 0.07 uV | 0.7 min each | |
| whole `.ci/run` in a clean clone beside `../shared`, empty HOME, commit e069c34 (modulator -j 12): passed, over the 45 min aim, because the three agree runs found a free job slot only after the nine convert runs, 23 min in; an unrelated ngspice run held one core for its first 19 min | 48.1 min | 304 min |
| the same, commit 8e92fb2 (modulator -j 20): stopped 39 min in, with the agreement runs half done; signoff starts runs in the order of their rows, so at -j 20 they still started 21 min in, after the short runs ahead of them | more than 39 min | |
| quantizer at tt, ss_cold and ff_hot, and ff_hot at 1.62 V, with `.options method=gear klu` (commit b06b2f8, `--samples 0`): every figure as with gear alone; a 70-cycle flash ramp of the model bench took 74 s against 98 s | | |
| whole `.ci/run` in a clean clone beside `../shared`, empty HOME, commit b06b2f8 (model configuration included first, modulator -j 20, KLU for the gear decks and int1_startup): stopped 25 min in; the include order did not move the agreement runs ahead (they started 14 min in), every conversion run had under a third of a core, and the three agreement runs of the stopped run before it held three cores for the first 9 min | more than 25 min | |
| the same, commit 5fcda3a (include order as before, modulator -j 14): passed, over the 45 min aim; the agreement runs started 26 min in and ran 22 to 23 min, and the model fault's nine runs took the last 7 min | 52.2 min | 335 min |
| convert at tt, +0.5 FS, cut to 20 cycles, the run folder (deck and netlist) of the CI run of 5fcda3a (/tmp/ci4), whose circuit 418ef91 changed only in comments, one thread with signoff's start-up lines, alone | 94 s | 93 s |
| the same, eight at once | 84 to 92 s | 82 to 90 s each |
| the same, fourteen at once: no CPU time lost to sharing the cores | 161 to 173 s | 92 to 99 s each |
| the same cut to 40 cycles, as built (trap, KLU, xtrtol=2), beside five other runs: step residual 68 ppm of FS (`python3 tools/step_residual.py RUN 40`) | 192 s | 191 s |
| the same with gear and xtrtol=1: 45 ppm | 281 s | 279 s |
| the same with `bypass=1`, alone, not kept: 319 ppm | 124 s | 123 s |
| the same with `xmu=0.3`, not kept: 4.4 %, one cycle whose dout disagrees with the units that the DAC switched | 181 s | 180 s |
| the same with the largest step at 1, 2 or 10 ns instead of 5 ns, not kept: 69 ppm each, 29017, 24416 and 20673 time points against 21481 | | |
| the same without signoff's start-up lines (ngspice's two OpenMP threads, so no times): as built 45 ppm, gear and xtrtol=1 44 ppm; not kept, each with cycles whose dout disagrees with the DAC: chgtol=1e-13 7.2 %, chgtol=3e-14 4.2 %, reltol=2e-3 3.9 %, xtrtol=3 7.1 %; chgtol=1e-12 0.47 %, also not kept | | |
| model, three runs at tt, commit 418ef91, alone (`signoff sim signoff/field_ear.toml model --corner tt`) | 1.7 min each | 100 to 104 s of ngspice each |
| the model's flash deck (54 cycles, tt, sample 1) with trapezoidal steps instead of gear, not kept: 13 comparator bits of the ramp differ | 30 s against 50 s | 30 s against 50 s |
| ota2_ac at tt with 10 mV and 0.5 mV CMFB bias sweeps instead of 5 mV and 0.05 mV, not kept: the bias moved by 27 to 44 uV and gain_db by 0.31 dB | 21 s | 21 s |
| whole `.ci/run` in a clean clone beside `../shared`, empty HOME, commit fa3f18a (modulator -j 32, four job slots a core): passed; the agreement runs started 2 min in, ran their block decks first and their modulator from 13 to 36 min, the last spec runs to end; the faults took 2.8 min | 38.9 min | 295 min |
| agree at tt, the modulator in its own folder beside the block decks, on the tree committed as d13afd5 (`signoff sim signoff/field_ear.toml agree --corner tt`): rms_error_pct 0.567 and code_misses 0, as before | 13.7 min | 820 s of modulator, 124 s of block decks |
| whole `.ci/run`, the same way, commit d13afd5 (agree's modulator beside its block decks): passed; the spec check took 41.5 min, with the twelve modulator runs ending within 2.2 min of each other, and the faults 2.9 min; the whole run took 18 % more CPU than the same work in the run of fa3f18a; ngspice's CPU time, read from /proc every 10 s: 333 min in all, convert 13.7 to 15.4 min a run, agree's modulator 14.0 to 15.0 and its block decks 3.3, model 3.1 to 3.5 (1.7 alone), power 7.4 | 45.0 min | 349 min |
| whole `.ci/run`, the same way, commit ab6da1a (as d13afd5, with comments and documents changed): passed; spec check 41.6 min, faults 3.1 min; ngspice 336 CPU min, convert 14.7 to 15.5 min a run, model 3.0 to 3.2 | 45.2 min | 351 min |

The whole CI run does not meet its aim of 30 min, and is just over its bound of 45 min when the
machine is slow: 38.9 min at commit fa3f18a, and 45.0 and 45.2 min at d13afd5 and ab6da1a, for the
same runs, whose CPU time differed by up to 19 % (a model run takes 1.7 CPU min alone and took 3.0 to 3.5
in the two slower runs). signoff starts runs in the order of the locked rows and holds the rest
until a job slot frees. With slots near the core count the three agree runs came after some hundred
short runs, started 21 to 23 min in and ended 8 min after every other run, with five cores idle,
and the faults ran on a third of the slots (52.2 min at 5fcda3a). `.ci/run` now gives the modulator
four job slots a core, so the short runs pass in minutes and the kernel shares the cores among all
runs, and the agree command runs its modulator beside its block decks, so that it ends with the
convert runs: the spec runs now end together and keep every core busy. What is left is CPU time:
nine convert runs and three agree runs are over half of it, and a cheaper modulator transient is
the open work toward 30 min.

Looser simulator tolerances are not the way there. With chgtol 3e-14 or more, reltol 2e-3,
xtrtol 3 or xmu 0.3, some cycles' dout disagree with the units that the DAC switched (rows above,
`tools/step_residual.py`). The DWA registers the flash outputs on p1e rising, the edge at which lat
falls and the comparators reset, and a time step across that edge (3.5 ns with xmu 0.3) puts an
intermediate solution on a comparator output as p1e crosses the bridge's threshold (q6 at 0.56 V
in cycle 20), so the DWA counts one unit fewer than the DAC used. With the settings kept, every q
stays within 2.7 mV of its rail from 3 ns before to 6 ns after that edge (21 cycles at +0.5 FS
and tt). In the circuit the comparators' NOR latches hold q through the reset (design review C1).
`bypass=1` left no such cycle but five times the step residual, which the agree replay would
integrate over 112 cycles.

A convert run now costs half its earlier CPU. ngspice's XSPICE bridges set trtol to 1 for the
whole circuit, and gear at trtol 1 took 8822 time points in an 8-cycle profile (6322 accepted,
2500 rejected) and 151 s, of which 97 s went to device loading and 28 s to the Sparse
solver's factoring. KLU alone cut the factor time to 12 s and left the points as they were;
trapezoidal steps took 6395 points (86 s), and with xtrtol=2, 4839 points (76 s), each at the
kit's reltol, abstol and vntol (8-cycle copies of the tt dcin = 0 deck of commit d9cffdb, five
run side by side, `rusage all`). In an earlier 8-cycle profile, `bypass=1` moved X1 by 282 mV and
was not kept, and `itl4=40` changed nothing.

Before and after, at tt, with the DWA's delay in d_cosim (commit c8f27ae, gear for before):

| dcin | mean FS, gear | mean FS, trap klu xtrtol=2 | first differing code | X1 before it, largest difference |
|---|---|---|---|---|
| -0.5 | -0.50255 | -0.50000 | cycle 12 | 0.05 mV |
| 0 | 0.00255 | 0.00000 | cycle 6 | 0.002 mV |
| +0.5 | 0.49745 | 0.50000 | cycle 57 | 0.65 mV |

Each mean moves by one code in 112 cycles (0.255 %FS). X1 is compared 150 ns after each clk
rising edge, where it holds. X2 differs by up to 48 mV from the first cycle in both directions,
and so did two gear runs that differ only in the DWA's delay (up to 59 mV): the second
integrator is not cleared by rst_n and keeps what X1's transient at the first clock edge leaves
in it, which the loop then works off. Power at tt moved from 217.88 uW to 218.08 uW.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and the run that covers each.
- `doc/failures.rst` keeps each design failure with its cause and fix.
- `doc/datasheet.rst` is the datasheet: ports, conditions, every figure with its view, area,
  power by block, noise budget and plots.
- `doc/long_records/` holds the results of `make fft-long` and `make sweep-amplitude`.

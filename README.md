# field-ear

field-ear is a second-order discrete-time delta-sigma modulator for a digital MEMS-microphone
interface, in SKY130 at 1.8 V. It samples at 3.072 MHz for a 24 kHz band (OSR 64) with a
feed-forward (CIFF) loop of NTF (1 - z^-1)^2 and a 3-bit flash quantizer, and gives one code
k = 0 to 7 every cycle, with 86 dB or more of SNDR at -3 dBFS. Full scale is 0.9 V peak
differential, set by the bench reference. The first integrator uses a cascoded inverter OTA of
lvt devices in which both the NMOS and the PMOS input carry signal, biased by a replica from a
bench current and closed with switched-capacitor common-mode feedback. Its seven unit capacitor
pairs are both the sampling capacitor and the feedback DAC, shuffled by a data-weighted-averaging
(DWA) pointer in SystemVerilog. Every block is a hand-written SPICE subcircuit on the SKY130 PDK,
sized from gm/ID tables. The first integrator is drawn (`layout/int1.tcl`) and every bench that
holds it simulates its extraction; the other blocks are schematics with estimated wire loads.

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

Every figure below is from the CI run of commit e7b4438 (`.ci/run` in a clean clone beside
`../shared` with an empty HOME, 2026-12-25): `signoff/int1.toml` and `signoff/field_ear.toml`
both ended SIGNOFF PASS, every row met and every fault caught, with both locks compared. The view
says what each bench instantiates: *extracted* where it holds the drawn first integrator, *schematic* where every block
is a schematic, and *model* for the loop model, whose block runs hold the extracted first
integrator. signoff's own table says "on the schematic" for every row of the modulator's
configuration, because it tells apart only its own extraction runs. Rows marked (project) were
added by the design review; stretch rows gate nothing.

| Row | Limit | tt | ss_cold | ff_hot | Unit | View |
|---|---|---|---|---|---|---|
| convert_tt, dcin = -0.5, 0, +0.5 | <= 1 | 0.2551, 0.2551, 0 |  |  | %FS | extracted |
| convert, dcin = -0.5, 0, +0.5 | <= 1 | 0.2551, 0.2551, 0 | 0.2551, 0, 0 | 0.2551, 0, 0.2551 | %FS | extracted |
| model_sndr, worst of 8 noise seeds, 3 draws | >= 86 | 89.95, 90.08, 90.11 | 89.71, 89.41, 89.48 | 88.97, 88.78, 89.21 | dB | model |
| model_sndr_stretch | >= 90 (stretch) | 89.95, 90.08, 90.11 | 89.71, 89.41, 89.48 | 88.97, 88.78, 89.21 | dB | model |
| model_dwa, mean of 3 draws | >= 1 | 2.49 | 2.71 | 2.58 | dB | model |
| model_transition_resolution, model_noise_seeds (project) | <= 0.03, >= 8 | 0.0277, 8 | 0.0277, 8 | 0.0277, 8 | LSB | model |
| model_agree | <= 10 | 0.647 | 1.789 | 0.562 | % | model, extracted |
| agree_code_misses, beyond LSB/32 (project) | <= 0 | 0 | 0 | 0 |  | model, extracted |
| spectrum | <= 0.5 | 0.3783 |  |  | dB | synthetic |
| power, DWA as kit cells | <= 380 | 224.61 |  |  | uW | extracted |
| int1_settle, from p2e rising (also `signoff/int1.toml`; slow at 1.62 V, 85 C: datasheet, Open items) | <= 140 | 113.3 | 123.4 | 113.4 | ns | extracted |
| int1_settle_fine | <= 140 (stretch) | 145.3 | 159.4 | 145.4 | ns | extracted |
| int1_final (project) | <= 2 | 0.0336 | 0.0127 | 0.262 | % | extracted |
| int1_sample_memory, uin = -0.5, 0, +0.5 (project) | <= 20 | 0.096, 0.098, 0.089 | 0.056, 0.052, 0.047 | 0.073, 0.044, 0.094 | uV | extracted |
| int1_units (project) | <= 100 | 49.7 |  |  | ppm | extracted |
| startup_bias, startup_cm | 0.7 to 1.3, <= 50 | 1.003, 0.66 | 0.926, 3.42 | 1.043, 0.004 | , mV | extracted |
| startup_bias_mismatch, startup_cm_mismatch, 10 draws | 0.7 to 1.3, <= 50 | 0.961 to 1.066, 1.25 to 29.4 |  |  | , mV | extracted |
| ota1_gain | >= 40 | 64.50 | 71.96 | 57.15 | dB | schematic |
| ota1_pm_dm, ota1_pm_cm | >= 60 | 72.3, 125.7 | 73.8, 115.1 | 72.5, 117.6 | deg | schematic |
| ota1_swing (project), at 1.62 V too | >= 250 | 390.6 | 506.1 | 286.8, 254.8 | mV | schematic |
| int1_noise, estimate at 85 C | <= 15 | 10.19 | 9.72 | 10.76 | uV | schematic |
| ota2_pm_dm, ota2_pm_cm | >= 60 | 85.0, 75.7 | 85.5, 75.4 | 79.9, 76.3 | deg | schematic |
| int2_sign (project) | 0.99 to 1.01 | 0.9988 | 0.9980 | 0.9989 |  | schematic |
| comp_offset, sigma of 30 | <= 8 | 3.36 | 3.30 | 3.52 | mV | schematic |
| comp_offset_flash (project) | <= 3.4 | 3.36 |  |  | mV | schematic |
| comp_decision | <= 4 | 0.61 | 0.91 | 0.44 | ns | schematic |
| quantizer_gain, quantizer_transitions (project) | 0.9 to 1.1, <= 0.25 | 1.007, 0.035 | 1.036, 0.126 | 0.963, 0.123 | , LSB | schematic |
| quantizer_transitions_low_supply (project), 1.62 V | <= 0.25 |  |  | 0.191 | LSB | schematic |
| quantizer_transitions_mismatch, gain_mismatch, 10 draws, mean -/+ 3 sigma (project) | <= 0.25, 0.9 to 1.1 | 0.019 to 0.202, 0.960 to 1.053 |  |  | LSB, | schematic |
| clkgen_window, clkgen_gap (project) | >= 140, >= 2 | 162.1, 3.66 | 154.1, 4.92 | 162.4, 2.58 | ns | schematic |
| dwa_bench_errors, dwa_bench_checks | <= 0, >= 1000 | 0, 5688 |  |  |  | RTL, Icarus |
| dwa_reset, dwa_route | <= 0 | 0, 0 |  |  |  | RTL; routed sky130hd |
| dwa_setup, dwa_hold, slow and fast Liberty, 5 % derate | >= 0 | 0.4195, 0.2200 |  |  | ns | routed sky130hd |

A convert error of 0.2551 %FS is one code in the 112 cycles that count. The drawn first
integrator covers 75,320 um2 (`int1.area_um2`); with the estimated rest the core is about
122,000 um2 (datasheet). `power` counts every current the bench sources deliver, 2.75 uW of it
the DWA logic as 68 kit cells. `signoff/pending` holds one `tool:` row: the sign-off extraction
counts each MIM unit's plate area again as metal-3 to metal-4 capacitance (25.0 fF a unit), so
the extracted settling is 2 to 4 ns pessimistic (`doc/layout.rst`). The CI run took 48.7 min on 8
cores (spec rows 44.2 min, faults 4.0 min); the machines' speed has varied twofold within an hour,
and commits 2905181 and 1c51cac, whose model ran its coarse flash ramp under the clock generator,
took 69.2 and 57.9 min (`doc/cpu.rst`).

## Set-up

The project needs the `signoff` command of this machine, which is its sign-off: only a last line
of `SIGNOFF PASS` is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic
8.3, netgen and KLayout, Yosys and OpenROAD on the PATH, OpenROAD-flow-scripts in `$FLOW_HOME`
and the SKY130 PDK in `$PDK_ROOT`.

```
python3 -m pip install -r requirements.txt
make all test        # DWA for d_cosim and as kit cells, gm/ID tables, int1 layout; pytest
make model           # the main job: the loop model at tt, three mismatch draws, SNDR, DWA gain, budget
signoff sim signoff/field_ear.toml BENCH --corner tt   # one bench at one corner
```

`.ci/run` installs its packages, builds and tests, and runs `signoff run` on
`signoff/field_ear.toml` (kind models, every row of the modulator) and `signoff/int1.toml` (kind
analog: DRC, LVS and extracted settling of the drawn first integrator). What is not met or not
built stands in `signoff/pending`, which CI prints. Longer runs are make targets:
`make fft-long` and `make sweep-amplitude` (model records, written to `doc/long_records/`),
`make crossings` (supply, temperature and passive crossings), `make layout-plot` and `make plots`
(the datasheet's pictures, which need matplotlib).

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | common mode 0.9 V, 0.45 V a side at full scale, behind 1 kOhm differential |
| vrefp, vrefn, vcm | in | 1.35 V, 0.45 V, 0.9 V from the bench reference |
| ibias | in | 2 uA drawn from the node by the bench |
| clk | in | 3.072 MHz, 50 % duty |
| rst_n | in | active low, clears the DWA pointer and the output and empties the first integrator |
| dout2, dout1, dout0 | out | k, updated on p1e rising |

## Blocks

| Block | File | Function |
|---|---|---|
| int1 | `cells/int1.spice`, `layout/int1.tcl` | first integrator with ota1 (cascoded lvt inverter OTA), ota1_bias (replica), ota1_cmfb (SC CMFB), dacdrv and the unit array; drawn |
| int2 | `cells/int2.spice`, `cells/ota2*.spice` | second integrator, folded-cascode OTA with SC CMFB |
| adder | `cells/adder.spice` | passive feed-forward sum onto the comparator inputs |
| quantizer | `cells/quantizer.spice`, `cells/ladder.spice`, `cells/comparator.spice` | res_high_po ladder and seven comparators (cascoded preamplifier, StrongARM, SR latch) |
| clkgen | `cells/clkgen.spice` | phases p1, p1e, p2, p2e and lat |
| dwa | `rtl/dwa.sv` | DWA pointer and output register, in d_cosim (`cells/field_ear.spice`) or as kit cells (`cells/field_ear_gates.spice`) |
| loop model | `model/loop.py`, `model/blocks.py` | the loop's equations with each error that its own block runs measure |

## Benches

| Bench | What it measures |
|---|---|
| convert | mean code of cycles 17 to 128 against a DC input, whole modulator |
| power | supply and reference power over 32 cycles, DWA as kit cells |
| model | three mismatch draws a corner: block runs, then the loop on 3 x 2^15 points, worst of 8 noise seeds, with and without DWA |
| agree | the +0.5 FS modulator on transistors against the model's replay and code prediction |
| spectrum | SNDR found on a synthetic sine of known SNR |
| int1_settle, int1_sample, int1_startup, int1_units | first integrator: settling, p1 sample, start-up, unit weights (extracted) |
| ota1_ac, ota1_window, int1_noise, ota2_ac, int2_impulse | OTA loops, output range, noise estimate, INT2 gain and sign |
| comp_offset, quantizer, clkgen | comparator offset and decision, the seven transitions, clock window and gaps |
| dwa_tb, dwa_reset, dwa_flow | the DWA against a reference model, after reset, and routed for sky130hd |

## Documents

- `doc/datasheet.rst`: ports, conditions, every figure with its view, area, power, noise and SNDR budgets, plots.
- `doc/design_review.rst`: each fault found in the plan, the layout and the model, with the run that covers it.
- `doc/failures.rst`: design failures with their cause and fix; `doc/layout.rst`: the floorplan.
- `doc/cpu.rst`: CPU time of the runs and of whole CI runs; `doc/crossings.rst`: the crossings.

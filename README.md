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

All figures below are from the schematic (every block as transistors, with junction areas and
estimated wire loads), made by one CI run, `.ci/run` (`signoff run signoff/field_ear.toml`) of commit
2693667 in a clean clone on 2026-12-23 (verdict SIGNOFF OPEN: every failed item is on the
pending list). Nothing is drawn or extracted yet, and the model is not built, so no SNDR figure
exists yet. A cell gives the worst of the row's runs at that corner where there are several
(convert: dcin = -0.5, 0 and +0.5 FS; int1_sample_memory: uin = -0.5, 0 and +0.5 FS). Rows marked
stretch are printed and gate nothing; int1_settle_fine misses its 140 ns at ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| convert_tt | <= 1 | 0.2551 (worst of 3) |  |  | %FS |
| convert | <= 1 | 0.2551 (worst of 3) | 0 (worst of 3) | 0.2551 (worst of 3) | %FS |
| ota1_gain | >= 40 | 64.51 | 71.91 | 57.21 | dB |
| ota1_pm_dm | >= 60 | 73.26 | 74.65 | 72.52 | deg |
| ota1_pm_cm | >= 60 | 127 | 116.1 | 119.7 | deg |
| int1_settle | <= 140 | 107.6 | 111.1 | 109.8 | ns |
| int1_settle_fine | <= 140 (stretch) | 129.6 | 137.9 | 142.2 | ns |
| startup_bias | >= 0.7 <= 1.3 | 0.9944 | 0.9152 | 1.04 |  |
| startup_cm | <= 50 | 7.765 | 10.34 | 9.357 | mV |
| int1_noise | <= 15 | 10.44 (temp=85) | 9.995 (temp=85) | 10.98 (temp=85) | uV |
| comp_offset | <= 8 | 4.293 (sigma of 30 samples) | 4.275 (sigma of 30 samples) | 4.352 (sigma of 30 samples) | mV |
| power | <= 380 | 188.7 |  |  | uW |
| ota2_pm_dm | >= 60 | 85 | 85.46 | 79.87 | deg |
| ota2_pm_cm | >= 60 | 75.66 | 75.36 | 76.34 | deg |
| ota1_swing | >= 250 | 391.3 | 506.4 | 287.4 | mV |
| ota1_swing_low_supply | >= 250 |  |  | 255.8 (vdd=1.62) | mV |
| int1_final | <= 2 | 0.2024 | 0.05421 | 0.3306 | % |
| int2_sign | >= 0.99 <= 1.01 | 0.9988 | 0.998 | 0.9989 |  |
| quantizer_gain | >= 0.9 <= 1.1 | 1.028 | 1.049 | 0.9944 |  |
| quantizer_transitions | <= 0.25 | 0.0803 | 0.1482 | 0.03287 | LSB |
| comp_decision | <= 4 | 0.5707 | 0.9374 | 0.4068 | ns |
| clkgen_window | >= 140 | 162.1 | 154.1 | 162.4 | ns |
| clkgen_gap | >= 2 | 3.655 | 4.923 | 2.583 | ns |
| int1_sample_memory | <= 20 | 0.1909 (worst of 3) | 0.0239 (worst of 3) | 0.03602 (worst of 3) | uV |

The convert error of 0.2551 %FS is one step of the mean of 112 codes (2/7 FS / 112). The power
is that of the analog blocks, the ladder and the clock generator at tt; the DWA runs in d_cosim,
so the logic power is not in it: the power row as run covers the analog blocks, ladder and
clock generator only, and the DWA's synthesised cells come with its flow (pending `dwa_route`). int1_noise is an estimate from
.noise plus kT/C: ngspice has no periodic noise analysis.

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
| dwa | `rtl/dwa.sv` | DWA pointer and output register |
| field_ear | `cells/field_ear.spice` | top level (parent) |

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
Verilog 13, Magic 8.3 (for the layout), netgen and KLayout (which `signoff` runs for DRC and LVS)
on the PATH, and the SKY130 PDK in `$PDK_ROOT`. On a fresh machine, set up and test
with:

```
python3 -m pip install -r requirements.txt
make all test
```

`make all` builds the DWA for d_cosim (`build/rtl/dwa.vvp`), the gm/ID tables (`build/gmid`)
and the layout of the first integrator (`build/layout/int1.gds`); `make test` runs pytest on the
project's own measurement code. `.ci/run` does all of that, installing its apt and pip packages
first, and then runs `signoff run` on each configuration in `signoff/` side by side:
`signoff/field_ear.toml` (kind models, every row of the modulator) and `signoff/int1.toml` (kind
analog, DRC, LVS and extracted settling of the drawn first integrator, with its layout fault).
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

## CPU time

Measured with `/usr/bin/time` on this machine (8 cores, one thread a ngspice run):

| Run | Wall | CPU |
|---|---|---|
| whole `.ci/run` in a clean clone, commit 2693667 (`signoff run` with -j 8) | 35.2 min | 191 min |
| of it, the spec check (every bench at every corner) | 34.9 min | |
| whole `.ci/run` in a clean clone, commit 51504a7 | 32.5 min | 190 min |
| one convert run (128 cycles) alone, ff_hot, dcin = 0, commit 51504a7 design (`signoff sim signoff/field_ear.toml convert --corner ff_hot --at dcin=0.0`) | 15.2 min | 15.1 min |
| three convert runs at tt in parallel (about 20 CPU minutes each), before the reset of INT1 was added (commit da7c598) | 21.4 min | 60.7 min |
| six convert runs at ss_cold and ff_hot in parallel, commit da7c598 | 21.7 min | 126 min |
| two power runs (ss_cold, ff_hot), commit da7c598 | 8.6 min | 16.6 min |

The nine convert runs take most of CI: about 15 to 21 CPU minutes each, so with eight cores the
spec check is bound by two waves of convert runs.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and the run that covers each.
- `doc/failures.rst` keeps each design failure with its cause and fix.

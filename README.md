# DIALOOP

DIALOOP is a second-order continuous-time sigma-delta modulator for the biopotential and audio channels of a wearable health chip, on IHP SG13G2 with sg13_lv devices only. It runs from one supply of 1.08 to 1.32 V (1.2 V nominal) over 0 to 70 C, samples at 2.56 MHz with OSR 64 for a 20 Hz to 20 kHz band, and hands a one-bit stream to a sinc3 decimator by 32.

The loop is a CIFF chain of two active-RC integrators (rppd resistors, cap_cmim capacitors). A passive resistive sum of the two integrator outputs drives a StrongARM comparator with an SR latch, and the latch drives a resistive NRZ DAC into the first integrator. Full scale, as a peak differential input, is VDD Rin/Rdac = 0.75 VDD. What sets the design apart is how each fully differential OTA holds its output common mode: its pMOS loads sit in an n-well of their own, and a small error amplifier pulls that well below VDD, which forward-biases the loads just enough to balance the tail.

```
                 integ1                         integ2
           ┌─────────────────────┐        ┌─────────────────────┐
 inp/inn ──┤ Rin    OTA1 + C1    ├─ y1 ─┬─┤ R2     OTA2 + C2    ├─ y2 ─┐
           │ Rdac   cmfb1 → well │      │ │        cmfb2 → well │      │
           └──▲──────────────────┘      │ └─────────────────────┘      │
              │                       Rsum1                          Rsum2
              │                         └───────────┬──────────────────┘
              │                                 sum node (Rpus to VDD)
           dacp/dacn                                │
              │            ┌───────────────┐        │
              └──── dac ◄──┤ comparator    │◄───────┘
                       q   │ StrongARM, SR │◄── clk
                           └───────┬───────┘
                                   └── bit ──► sinc3 decimator by 32
```

## Results

All figures are simulated with ngspice through `signoff`, on transistors. ota1, cmfb1 and integ1_rc, the drawn leaves of the first integrator, are simulated in every bench as extracted from their layouts (capacitance only); the other blocks are schematics with junction areas and estimated wire loads. Nothing here comes from the model, which is not built yet.

### Rows of the specification

Each figure is the worst over the corners and conditions that its row names, from `signoff run signoff/dialoop.toml` as `make test` runs it, on a clean clone of commit ad51e34 with an empty HOME (`.ci/run`, exit 0, 36 minutes on 8 cores shared with one spectrum run; last lines `SIGNOFF PASS core` and `SIGNOFF OPEN dialoop`, open only for the pending rows of the model and decimator). The core row of `signoff/core.toml` is the last line of the table and is extracted. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors wcs) and ff (1.32 V, 70 C, bcs), and the rows add the supply and temperature ends where the specification asks for them. Mismatch rows use 20 fixed-seed samples. The margin is to the limit, in dB for gains, degrees for phase and percent of the limit otherwise.

| Row | Limit | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|
| function_tt: Ones-density error, typical corner (transistors) | ≤ 2 %FS | 0.1332 | tt vin_fs=0.5 | 1.87 (93%) | tran |
| density_error: Ones-density error, untrimmed, DC input at +/- half scale (transistors) | ≤ 2 %FS | 0.2301 | ss vin_fs=0.5 | 1.77 (88%) | tran |
| power: Analog power at 1.2 V, bias current included (transistors) | ≤ 95 uW | 88.4187 | tt vin_fs=-0.5 | 6.58 (7%) | tran |
| ota1_cm: OTA1 output common mode from mid-supply (transistors) | ≤ 30 mV | 0.0470233 | ss vin_fs=-0.5 | 30 (100%) | tran |
| ota2_cm: OTA2 output common mode from mid-supply (transistors) | ≤ 30 mV | 0.234681 | ss vin_fs=0.5 | 29.8 (99%) | tran |
| ota1_well: OTA1 load n-well below VDD (transistors) | ≤ 350 mV | 101.905 | ff vin_fs=0.5 | 248 (71%) | tran |
| ota2_well: OTA2 load n-well below VDD (transistors) | ≤ 350 mV | 176.509 | ss vin_fs=-0.5 | 173 (50%) | tran |
| ota1_tail: OTA1 tail VDS minus VDSAT (transistors) | ≥ 0 mV | 97.4344 | ss vin_fs=-0.5 | 97.4 (nan%) | tran |
| ota2_tail: OTA2 tail VDS minus VDSAT (transistors) | ≥ 0 mV | 34.6605 | ss vin_fs=0.5 | 34.7 (nan%) | tran |
| ota1_cm_mc: OTA1 output common mode from mid-supply, mismatch (transistors) | ≤ 30 mV | 3.66592 | tt sample 17 | 26.3 (88%) | startup |
| ota2_cm_mc: OTA2 output common mode from mid-supply, mismatch (transistors) | ≤ 30 mV | 3.56672 | tt sample 4 | 26.4 (88%) | startup |
| ota1_well_mc: OTA1 load n-well below VDD, mismatch (transistors) | ≤ 350 mV | 126.524 | tt sample 7 | 223 (64%) | startup |
| ota2_well_mc: OTA2 load n-well below VDD, mismatch (transistors) | ≤ 350 mV | 174.799 | tt sample 12 | 175 (50%) | startup |
| ota1_tail_mc: OTA1 tail VDS minus VDSAT, mismatch (transistors) | ≥ 0 mV | 177.74 | tt sample 20 | 178 (nan%) | startup |
| ota2_tail_mc: OTA2 tail VDS minus VDSAT, mismatch (transistors) | ≥ 0 mV | 158.065 | tt sample 2 | 158 (nan%) | startup |
| ota1_startup: OTA1 common mode within 30 mV after the supply ramp (transistors) | ≤ 10 us | 1.17118 | ss temp=0 | 8.83 (88%) | startup |
| ota2_startup: OTA2 common mode within 30 mV after the supply ramp (transistors) | ≤ 10 us | 3.15031 | ss temp=0 | 6.85 (68%) | startup |
| cm1_pm: OTA1 common-mode loop phase margin (transistors) | ≥ 45 deg | 57.4909 | ff temp=0 vdd=1.32 | 12.5 (28%) | cm_loop |
| cm2_pm: OTA2 common-mode loop phase margin (transistors) | ≥ 45 deg | 77.1027 | ss temp=0 vdd=1.32 | 32.1 (71%) | cm_loop |
| ota1_gain: OTA1 open-loop DC gain with its resistive loads | ≥ 30 dB | 33.1989 | ff temp=70 vdd=1.32 | 3.2 (11%) | ota1_ac |
| ota1_gbw: OTA1 unity-gain bandwidth with its loads | ≥ 13 MHz | 16.0469 | ss temp=70 vdd=1.08 | 3.05 (23%) | ota1_ac |
| ota1_pm: OTA1 phase margin in its feedback network | ≥ 55 deg | 68.9498 | ss temp=0 vdd=1.32 | 13.9 (25%) | ota1_ac |
| ota2_pm: OTA2 phase margin in its feedback network | ≥ 45 deg | 86.3732 | ff temp=0 vdd=1.32 | 41.4 (92%) | ota2_ac |
| noise: Input-referred noise, 20 Hz to 20 kHz, estimated from .noise | ≤ 25 uVrms | 21.8628 | ss temp=70 vdd=1.08 | 3.14 (13%) | noise |
| Ones-density, model against transistors | | fail there is no [[bench]] named agree yet | | | |
| SNDR at -6.02 dBFS, 64k-point FFT (model) | | fail there is no [[bench]] named sndr yet | | | |
| Dynamic range (model) | | fail there is no [[bench]] named sndr yet | | | |
| Decimator bench mismatches against its model | | fail there is no [[bench]] named decim_tb yet | | | |
| Decimator outputs unknown after reset (Icarus) | | fail there is no [[bench]] named decim_tb yet | | | |
| Decimator setup slack, slow corner, 5% derate | | fail there is no [[bench]] named decim_flow yet | | | |
| Decimator hold slack, slow corner, 5% derate | | fail there is no [[bench]] named decim_flow yet | | | |
| Decimator setup slack, fast corner, 5% derate | | fail there is no [[bench]] named decim_flow yet | | | |
| Decimator hold slack, fast corner, 5% derate | | fail there is no [[bench]] named decim_flow yet | | | |
| Decimator detailed-route violations | | fail there is no [[bench]] named decim_flow yet | | | |
| dac_timing: Sigma of the clock-to-DAC delay over the last 256 clocks (transistors) | ≤ 50 ps | 9.38 | ss vin_fs=0.5 | 40.6 (81%) | tran |
| ota1_pair_tone: OTA1 input pair VDS at the peaks of a -6.02 dBFS tone (transistors) | ≥ 100 mV | 202.414 | ff cmp_offset=-0.02 | 102 (102%) | tone |
| ota2_pair_tone: OTA2 input pair VDS at the peaks of a -6.02 dBFS tone (transistors) | ≥ 100 mV | 216.119 | ff cmp_offset=0.02 | 116 (116%) | tone |
| ota1_compression: OTA1 gain change from rest to the y1 peak of a -6.02 dBFS tone (transistors) | ≤ 1 dB | 0.819 | ff temp=70 vdd=1.32 | 0.181 (18%) | ota1_swing |
| ota1_gain_mc: OTA1 open-loop DC gain with its loads, mismatch (transistors) | ≥ 30 dB | 34.4166 | tt sample 9 | 4.42 (15%) | ota1_ac |
| ota2_tail_cm1_low: OTA2 tail VDS minus VDSAT with OTA1's output CM 34 mV low (transistors) | ≥ 0 mV | 63.6217 | ss temp=0 vdd=1.08 | 63.6 (nan%) | cm_low |
| ota2_gain: OTA2 open-loop DC gain with its loads (transistors) | ≥ 30 dB | 33.9033 | ss temp=70 vdd=1.32 | 3.9 (13%) | ota2_ac |
| 1.3e+03: OTA1 common-mode loop DC gain, | T | at 100 Hz (transistors) | ≥ 30 | 1330.12 | ff temp=70 vdd=1.08 |
| 782: OTA2 common-mode loop DC gain, | T | at 100 Hz (transistors) | ≥ 30 | 811.569 | ff temp=70 vdd=1.08 |
| ota1_well_startup: OTA1 deepest n-well drop after the supply ramp (transistors) | ≤ 350 mV | 270.705 | ff temp=70 | 79.3 (23%) | startup |
| ota2_well_startup: OTA2 deepest n-well drop after the supply ramp (transistors) | ≤ 350 mV | 212.065 | ff temp=70 | 138 (39%) | startup |
| ota1_well_overload: OTA1 deepest n-well drop, input at +/-1.25 FS (transistors) | ≤ 350 mV | 153.171 | ff temp=0 | 197 (56%) | overload |
| ota2_well_overload: OTA2 deepest n-well drop, input at +/-1.25 FS (transistors) | ≤ 350 mV | 183.671 | ss temp=70 | 166 (48%) | overload |
| ota1_well_limit: OTA1 n-well drop with its error amplifier at its limit (transistors) | ≤ 350 mV | 291.825 | ss temp=70 vdd=1.32 | 58.2 (17%) | cm_loop |
| ota2_well_limit: OTA2 n-well drop with its error amplifier at its limit (transistors) | ≤ 350 mV | 290.785 | ss temp=70 vdd=1.32 | 59.2 (17%) | cm_loop |
| ota1_cm_mc_hot: OTA1 output common mode from mid-supply, mismatch, 70 C (transistors) | ≤ 30 mV | 3.5378 | ss temp=70 sample 16 | 26.5 (88%) | cm_op |
| ota2_cm_mc_hot: OTA2 output common mode from mid-supply, mismatch, 70 C (transistors) | ≤ 30 mV | 4.81213 | ff temp=70 sample 7 | 25.2 (84%) | cm_op |
| ota1_gain: OTA1 open-loop DC gain with its resistive loads, extracted integ1 | ≥ 30 dB | 33.14 | ff temp=70 vdd=1.32 | 3.14 (10%) | integ1_ac |

Power is the row with the least margin: 88.4 uW at tt against 95 uW (7%), up from 81.7 uW before OTA1's cross-pair sinks became six unit fingers and the core was extracted; it misses the 20% aim. The noise figure is an estimate from .noise of the integrator with the DAC static, because ngspice has no periodic noise analysis. The rows at the crossings of the ranges that the corners leave out (ss at 70 C, ff at 1.08 V, and the passives against the transistors) are in `doc/crossings.rst` (`make crossings`): every row is met there, and OTA1's gain keeps 2.64 dB at ff transistors with wcs passives, 70 C, 1.32 V.

### The drawn core

integ1 (OTA1, its CM loop, Rin, Rdac, the pull-downs, the zero resistors and C1) is drawn in Magic Tcl from the kit's sg13_lv devices, rppd and cap_cmim, and judged by `make core` (`signoff run signoff/core.toml`). All figures in this table are extracted.

| Figure (extracted) | Value |
|---|---|
| integ1 area | 200,360 um2 (568.3 x 352.6 um) |
| Leaf areas: integ1_rc, cmfb1, ota1 | 114,603, 20,158 and 6,156 um2 |
| KLayout DRC with the kit's deck | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| OTA1 DC gain on the extracted integ1, kit resistors of R2 and the sum path as loads (at least 30 dB) | 33.14 dB worst, ff, 70 C, 1.32 V, margin 3.14 dB |
| Wiring capacitance: integ1_rc, cmfb1, ota1 | 1975, 1002 and 448 fF |
| Planted layout fault (two drain strips of the input pair swapped) | refused by LVS |

![integ1 layout](doc/layout/integ1.png)

`doc/layout.rst` describes the leaves, their matching and how the extraction moved each figure. The benches of the modulator simulate the three leaves, not the routes between them at integ1's level, which add about 60 fF to each output.

### Transistor spectrum

`make spectrum` runs the whole modulator on transistors with a -6.02 dBFS tone over 64 + 4096 clocks, beside an ideal loop of the same values at the same settings (the floor), outside CI. `doc/spectrum.rst` has the method and the runs. One record at tone phase 0, ss (1.08 V, 0 C, wcs passives), with ota1, cmfb1 and integ1_rc extracted (`signoff sim signoff/dialoop.toml spectrum spectrum_floor -j 2 --corner ss --at vdd=1.08 --at temp=0`, the command of `make spectrum CORNER=ss`, post script run by hand after the bench's time-out of the time):

| Figure | Transistors, extracted core | Floor, the ideal loop |
|---|---|---|
| SNDR (specification at least 66 dB, judged on the model) | 75.33 dB | 68.36 dB |
| SNR | 79.79 dB | 69.25 dB |
| HD2 / HD3 | -89.1 / -77.5 dBc | -79.5 / -78.0 dBc |
| SFDR | 77.54 dB | 69.76 dB |

A single record scatters by about 1.8 dB (the ideal discrete-time loop gives 64.9 to 75.6 dB over 64 tone phases, 69.5 dB as a power mean), and this one sits at the top of that spread, so its margin of 9.3 dB over 66 dB is partly the record's noise. HD3 at -77.5 dBc is the design's own. The same corner before ota1 and cmfb1 were drawn gave 67.9 dB (HD3 -74.8 dBc). At tt the run reached the bench's time-out and at ff it stopped with "timestep too small" as the comparator's hold fell, so neither has a result yet (`signoff/pending`).

### Comparator and DAC

The comparator and DAC benches have no rows of the specification. `signoff sim signoff/dialoop.toml comparator dac --corner tt,ss,ff`, on the schematic:

| Corner | Clock to q at 1 mV | Kickback left at T/4 | Comparator and drivers | DAC driver on-resistance |
|---|---|---|---|---|
| tt | 8.45 ns | 0.04 mV | 0.75 uA | 492 ohm |
| ss | 10.11 ns | 0.13 mV | 0.61 uA | 649 ohm |
| ff | 8.02 ns | 0.13 mV | 0.99 uA | 427 ohm |

The SR latch changes a fixed delay after the clock, once the StrongARM has resolved, so clock to q hardly depends on the overdrive. The comparator's offset over 100 fixed-seed samples at tt (`signoff sim signoff/dialoop.toml comparator --corner tt --samples 100`, run before the gating NOR's pMOS were reordered, which leaves the StrongARM and its loads as they were) has a sigma of 6.23 mV (-16 to +21 mV), against the plan's 8 mV. `resistor_noise` checks that one rhigh and one rppd unit make exactly their 4kTR thermal noise in .noise (ratio 1.000 at tt and ff).

Rows not met yet, parts not built yet and the open simulator stop are listed in `signoff/pending`, which `make test` prints.

## Set-up and use

The project needs these tools, all present on the project's machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic 8.3 for the layouts, Tcl 8.6 with tcllib, and GNU make. signoff runs KLayout and netgen itself, and `make pictures` needs the klayout Python module (`$PYTHON_EXE`). Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

From a fresh clone, two commands do the set-up and the work:

```
make tran CORNER=tt VDD=1.2 TEMP=27    # whole modulator at +/- half scale
make test                              # tcltest cases, then signoff run
```

`make test` runs the tcltest cases, prints `signoff/pending` and runs `signoff run` on `signoff/dialoop.toml` (the modulator) and `signoff/core.toml` (the drawn integ1). `.ci/run` installs what is missing and calls `make test`.

`make tran` accepts the corners tt, ss and ff, VDD from 1.08 to 1.32 V and TEMP from 0 to 70 C, and refuses anything else. The other targets take the same settings:

| Target | What it does | Time |
|---|---|---|
| `make startup` | power-up bench at one corner | a few minutes |
| `make tone` | tone bench with the comparator offset cases | about 30 minutes on one core |
| `make layout` | draws the leaves ota1, cmfb1 and integ1_rc into `build/layout/` (every target that simulates builds them first) | seconds |
| `make core` | draws the leaves and integ1 and runs `signoff run signoff/core.toml` | under a minute |
| `make pictures` | the layout pictures in `doc/layout/` | seconds |
| `make spectrum CORNER=ss` | transistor spectrum at a -6.02 dBFS tone beside its ideal floor, outside CI (`doc/spectrum.rst`) | 1 to 3 hours on one core |
| `make crossings` | block benches, start-up and DC transient at the crossings of the ranges, outside CI (`doc/crossings.rst`) | about 2 hours on 3 cores |

The targets `blocks`, `sndr` and `datasheet` are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file a block; `integ1`, `integ2` and `dialoop` are levels above the leaf cells |
| `benches/` | plain ngspice decks, one a bench, and the shared integrator fixture |
| `scripts/` | Tcl measurements (ones-density, loop gain, input pins) and their front ends |
| `tests/` | tcltest cases; `tests/cases/` holds the generator of the project's own inputs, `tests/faults/` the planted faults |
| `layout/` | Magic Tcl scripts of the drawn leaves, their helpers in `layout/lib/`, and the script of the layout pictures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the layout (`doc/layout.rst`, pictures in `doc/layout/`), the transistor spectrum (`doc/spectrum.rst`), the crossings (`doc/crossings.rst`) and short notes on each design failure (`doc/failures/`) |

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

Each figure is the worst over the corners and conditions that its row names, from `signoff run signoff/dialoop.toml` as `make test` runs it, CI_RUN_NOTE The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors wcs) and ff (1.32 V, 70 C, bcs), and the rows add the supply and temperature ends where the specification asks for them. Mismatch rows use 20 fixed-seed samples. The margin is to the limit, in dB for gains, degrees for phase and percent of the limit otherwise.

CI_TABLE

The noise figure is an estimate from .noise of the integrator with the DAC static, because ngspice has no periodic noise analysis. The rows at the crossings of the ranges that the corners leave out (ss at 70 C, ff at 1.08 V, and the passives against the transistors) are in `doc/crossings.rst` (`make crossings`): every row is met there, and OTA1's gain keeps 2.64 dB at ff transistors with wcs passives, 70 C, 1.32 V.

### The drawn core

integ1 (OTA1, its CM loop, Rin, Rdac, the pull-downs, the zero resistors and C1) is drawn in Magic Tcl from the kit's sg13_lv devices, rppd and cap_cmim, and judged by `make core` (`signoff run signoff/core.toml`). All figures in this table are extracted.

| Figure | Value |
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

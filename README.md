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

All figures below are simulated with ngspice through `signoff`. The blocks are schematics (transistors with junction areas and estimated wire loads), except integ1_rc (the resistors and C1 around OTA1) and OTA1 itself, which are drawn and simulated as extracted from their layouts. None is from the model yet.

Each figure is the worst over the corners and conditions that its row names, from `signoff run signoff/dialoop.toml` as `make test` runs it (benches `tran`, `startup`, `ota1_ac`, `ota2_ac`, `cm_loop`, `noise` and `tone`). The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors wcs) and ff (1.32 V, 70 C, bcs), and the rows add the supply and temperature ends where the specification asks for them. Mismatch rows use 20 fixed-seed samples at tt.

The tran, startup and tone rows are from the whole run made before integ1_rc was drawn, on its schematic. The cm_loop, ota1_ac, ota2_ac and noise rows were run again on the extracted integ1_rc with `signoff sim signoff/dialoop.toml BENCH --corner C`, one corner at a time, over the same supply and temperature ends.

| Figure | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| Ones-density error, +/- half scale | at most 2 %FS | 0.13 %FS | ss, -0.5 FS | tran | schematic |
| Ones-density error, typical corner | at most 2 %FS | 0.12 %FS | tt, -0.5 FS | tran | schematic |
| Analog power, 1.2 V | at most 95 uW | 81.7 uW | tt | tran | schematic |
| OTA1 / OTA2 output CM from mid-supply | at most 30 mV | 7.4 / 21.0 mV | ss / ff | tran | schematic |
| OTA1 / OTA2 n-well below VDD | at most 350 mV | 87 / 144 mV | ss | tran | schematic |
| OTA1 / OTA2 tail VDS - VDSAT | at least 0 mV | 86 / 77 mV | ss | tran | schematic |
| OTA1 / OTA2 output CM, mismatch | at most 30 mV | 17.5 / 18.3 mV | tt, 20 samples | startup | schematic |
| OTA1 / OTA2 CM settling after the supply ramp | at most 10 us | 7.0 / 2.8 us | ss, 70 C / ss, 0 C | startup | schematic |
| OTA1 / OTA2 CM loop phase margin | at least 45 deg | 137 / 125 deg | ff / ss, 0 C, 1.32 V | cm_loop | schematic, integ1_rc extracted |
| OTA1 DC gain with its loads | at least 30 dB | 32.1 dB | ff, 70 C, 1.08 V | ota1_ac | schematic, integ1_rc extracted |
| OTA1 GBW with its loads | at least 13 MHz | 31.0 MHz | ss, 70 C, 1.08 V | ota1_ac | schematic, integ1_rc extracted |
| OTA1 phase margin | at least 55 deg | 88.6 deg | tt, 0 C, 1.32 V | ota1_ac | schematic, integ1_rc extracted |
| OTA2 phase margin | at least 45 deg | 91.8 deg | ss, 0 C, 1.32 V | ota2_ac | schematic, integ1_rc extracted |
| Input-referred noise, 20 Hz to 20 kHz | at most 25 uVrms | 22.3 uVrms | ss, 70 C, 1.08 V | noise | schematic, integ1_rc extracted, an estimate from .noise |
| OTA1 / OTA2 pair VDS at a -6.02 dBFS tone | at least 100 mV (own row) | 122 / 113 mV | ff | tone | schematic |
| SNDR at a -6.02 dBFS tone, one 4096-clock record (no row) | | 58.9 dB (HD3 -63.4 dBc) | tt | spectrum, `make spectrum` | schematic |
| SNDR, DR, SFDR, model agreement | | not built yet | | | model |

The noise figure is an estimate from .noise of the integrator with the DAC static, because ngspice has no periodic noise analysis. On the schematic integ1_rc, OTA1's GBW was 35.1 MHz and its phase margin 86.8 deg. The extracted wiring loads OTA1 more than the schematic's estimate did (50 fF between the virtual grounds, 31 fF between the outputs and about 20 fF more on each virtual ground), which takes 12 to 16% off the GBW at every corner (`doc/layout.rst`). OTA1's phase margin rose by about 2 deg, and its gain and the noise moved by less than 0.1%. A tran run at tt on the extracted integ1_rc (`make tran CORNER=tt`) gave a ones-density error of 0.073 %FS at +0.5 FS and 0.036 %FS at -0.5 FS, and 81.7 uW.

The bench clock's input node clk_a carries a 0.5 pF pad load since the runs above. At tt it moved the density error at +0.5 FS from 0.12 to 0.06 %FS and left -0.5 FS at 0.12 %FS (`make tran CORNER=tt`); the ss and ff figures predate it.

Since the table, OTA1 is drawn (its sinks are now six unit fingers of the bias diode) and simulated as extracted. On the extracted OTA1 and integ1_rc, `signoff sim signoff/dialoop.toml ota1_ac ota2_ac cm_loop noise ota1_swing --corner tt,ss,ff -j 2` gives an OTA1 gain of 33.20 dB (ff, 70 C, 1.32 V), a GBW of 16.23 MHz (ss, 70 C, 1.08 V), a phase margin of 68.7 deg, 21.86 uVrms of noise, a compression of 0.82 dB and a CM loop phase margin of 59.2 deg (ff, 0 C, 1.32 V); `doc/layout.rst` compares them with the schematic. The drawn first integrator, integ1, is checked by `make core`, whose row holds OTA1's gain on the extracted integ1 at 33.14 dB at worst.

The single-thread CPU time of one 288-clock transient at tt is 2 min 36 s (`time signoff sim signoff/dialoop.toml tran --corner tt --at vin_fs=0.5`, post script included), against the 4 minutes that the plan allows. The start-up run takes about 1 minute.

The comparator and DAC benches have no rows of the specification. They were run by hand with `signoff sim signoff/dialoop.toml comparator dac --corner tt,ss,ff`, on the schematic:

| Corner | Clock to q at 1 mV | Kickback left at T/4 | Comparator and drivers | DAC driver on-resistance |
|---|---|---|---|---|
| tt | 1.50 ns | 0.04 mV | 0.52 uA | 492 ohm |
| ss | 2.36 ns | 0.13 mV | 0.43 uA | 649 ohm |
| ff | 1.22 ns | 0.13 mV | 0.67 uA | 427 ohm |

The comparator's offset over 20 fixed-seed samples at tt (`signoff sim signoff/dialoop.toml comparator --corner tt --samples 20`) has a sigma of 6.9 mV, against the plan's 8 mV. `resistor_noise` checks that one rhigh and one rppd unit make exactly their 4kTR thermal noise in .noise (ratio 1.000 at tt and ff).

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which `make test` prints.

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

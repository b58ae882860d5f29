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

All figures are simulated with ngspice through `signoff`, on transistors. ota1, cmfb1 and integ1_rc, the drawn leaves of the first integrator, are simulated in every bench as extracted from their layouts (capacitance only); the other blocks are schematics with junction areas and estimated wire loads. The rows marked (model) come from the real-number model on parameters that the block benches measure at the same corner, and the decimator's from its RTL and its routed layout. `doc/datasheet.md` (`make datasheet`) holds the same table with each figure's source.

### Rows of the specification

Each figure is the worst over the corners and conditions that its row names, from `signoff run signoff/dialoop.toml` as `make test` runs it, on a clean clone of commit 9ffb856 with an empty HOME (`.ci/run`, exit status 0, 49 minutes on 8 cores with the ff transistor spectrum running on two more threads beside it; the same run of commit 4066cb8, before the comparator's wire loads and alone on the machine, took 44 minutes). That run ended `SIGNOFF PASS core` and `SIGNOFF OPEN dialoop`: every row held except model_pulse_response, which is missed and pending. The stretch row sfdr, which does not gate, came out 0.34 dB short at 79.66 dB; the run of 4066cb8 gave 80.72 dB. The core row of `signoff/core.toml` is the last line of the table and is extracted. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors and capacitors wcs) and ff (1.32 V, 70 C, bcs), and the rows add the supply and temperature ends where the specification asks for them. Mismatch rows use 20 fixed-seed samples. The margin is to the limit, in dB for gains, degrees for phase and percent of the limit otherwise. The planted faults (the swapped CM sense gates, the seven-unit Rsum1 and the decimator's early strobe in signoff/dialoop.toml, the swapped pair drains in signoff/core.toml) were all caught.

| Row | Limit | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|
| function_tt: Ones-density error, typical corner (transistors) | ≤ 2 %FS | 0.1332 | tt vin_fs=0.5 | 1.87 (93%) | tran |
| density_error: Ones-density error, untrimmed, DC input at +/- half scale (transistors) | ≤ 2 %FS | 0.2301 | ss vin_fs=0.5 | 1.77 (88%) | tran |
| power: Analog power at 1.2 V, bias current included (transistors) | ≤ 95 uW | 88.4525 | tt vin_fs=-0.5 | 6.55 (7%) | tran |
| ota1_cm: OTA1 output common mode from mid-supply (transistors) | ≤ 30 mV | 0.0470053 | ss vin_fs=-0.5 | 30 (100%) | tran |
| ota2_cm: OTA2 output common mode from mid-supply (transistors) | ≤ 30 mV | 0.234682 | ss vin_fs=0.5 | 29.8 (99%) | tran |
| ota1_well: OTA1 load n-well below VDD (transistors) | ≤ 350 mV | 101.905 | ff vin_fs=0.5 | 248 (71%) | tran |
| ota2_well: OTA2 load n-well below VDD (transistors) | ≤ 350 mV | 176.509 | ss vin_fs=-0.5 | 173 (50%) | tran |
| ota1_tail: OTA1 tail VDS minus VDSAT (transistors) | ≥ 0 mV | 97.41316 | ss vin_fs=-0.5 | 97.4 | tran |
| ota2_tail: OTA2 tail VDS minus VDSAT (transistors) | ≥ 0 mV | 34.60621 | ss vin_fs=0.5 | 34.6 | tran |
| ota1_cm_mc: OTA1 output common mode from mid-supply, mismatch (transistors) | ≤ 30 mV | 3.64731 | tt sample 17 | 26.4 (88%) | startup |
| ota2_cm_mc: OTA2 output common mode from mid-supply, mismatch (transistors) | ≤ 30 mV | 3.59689 | tt sample 4 | 26.4 (88%) | startup |
| ota1_well_mc: OTA1 load n-well below VDD, mismatch (transistors) | ≤ 350 mV | 126.966 | tt sample 7 | 223 (64%) | startup |
| ota2_well_mc: OTA2 load n-well below VDD, mismatch (transistors) | ≤ 350 mV | 174.804 | tt sample 12 | 175 (50%) | startup |
| ota1_tail_mc: OTA1 tail VDS minus VDSAT, mismatch (transistors) | ≥ 0 mV | 177.8791 | tt sample 20 | 178 | startup |
| ota2_tail_mc: OTA2 tail VDS minus VDSAT, mismatch (transistors) | ≥ 0 mV | 158.0764 | tt sample 2 | 158 | startup |
| ota1_startup: OTA1 common mode within 30 mV after the supply ramp (transistors) | ≤ 10 us | 1.170698 | ss temp=0 | 8.83 (88%) | startup |
| ota2_startup: OTA2 common mode within 30 mV after the supply ramp (transistors) | ≤ 10 us | 3.151762 | ss temp=0 | 6.85 (68%) | startup |
| cm1_pm: OTA1 common-mode loop phase margin (transistors) | ≥ 45 deg | 57.4909 | ff temp=0 vdd=1.32 | 12.5 deg | cm_loop |
| cm2_pm: OTA2 common-mode loop phase margin (transistors) | ≥ 45 deg | 77.1027 | ss temp=0 vdd=1.32 | 32.1 deg | cm_loop |
| ota1_gain: OTA1 open-loop DC gain with its resistive loads | ≥ 30 dB | 33.1989 | ff temp=70 vdd=1.32 | 3.2 dB | ota1_ac |
| ota1_gbw: OTA1 unity-gain bandwidth with its loads | ≥ 13 MHz | 16.0469 | ss temp=70 vdd=1.08 | 3.05 (23%) | ota1_ac |
| ota1_pm: OTA1 phase margin in its feedback network | ≥ 55 deg | 68.9498 | ss temp=0 vdd=1.32 | 13.9 deg | ota1_ac |
| ota2_pm: OTA2 phase margin in its feedback network | ≥ 45 deg | 86.3732 | ff temp=0 vdd=1.32 | 41.4 deg | ota2_ac |
| noise: Input-referred noise, 20 Hz to 20 kHz, estimated from .noise | ≤ 25 uVrms | 21.86276 | ss temp=70 vdd=1.08 | 3.14 (13%) | noise |
| model_agree: Ones-density, model against transistors | ≤ 1 %FS | 0.3756 | ss vin_fs=0.5 | 0.624 (62%) | agree |
| sndr: SNDR at -6.02 dBFS, 64k-point FFT (model) | ≥ 66 dB | 68.5631 | ss | 2.56 dB | sndr |
| dr: Dynamic range (model) | ≥ 72 dB | 82.5519 | ss | 10.6 dB | sndr |
| sfdr: SFDR at -6.02 dBFS (model) (stretch) | ≥ 80 dB | 79.6645 (missed) | ss | -0.335 dB | sndr |
| decim_bench: Decimator bench mismatches against its model | ≤ 0 | 0 | tt | 0 | decim_tb |
| decim_reset: Decimator outputs unknown after reset (Icarus) | ≤ 0 | 0 | tt | 0 | decim_tb |
| decim_setup_slow: Decimator setup slack, slow corner, 5% derate | ≥ 0 ns | 19.076 | tt | 19.1 | decim_flow |
| decim_hold_slow: Decimator hold slack, slow corner, 5% derate | ≥ 0 ns | 0.523 | tt | 0.523 | decim_flow |
| decim_setup_fast: Decimator setup slack, fast corner, 5% derate | ≥ 0 ns | 19.609 | tt | 19.6 | decim_flow |
| decim_hold_fast: Decimator hold slack, fast corner, 5% derate | ≥ 0 ns | 0.192 | tt | 0.192 | decim_flow |
| decim_route: Decimator detailed-route violations | ≤ 0 | 0 | tt | 0 | decim_flow |
| dac_timing: Sigma of the clock-to-DAC delay over the last 256 clocks (transistors) | ≤ 50 ps | 6.23 | ff vin_fs=0.5 | 43.8 (88%) | tran |
| ota1_pair_tone: OTA1 input pair VDS at the peaks of a -6.02 dBFS tone (transistors) | ≥ 100 mV | 198.2745 | ff cmp_offset=0 | 98.3 (98%) | tone |
| ota2_pair_tone: OTA2 input pair VDS at the peaks of a -6.02 dBFS tone (transistors) | ≥ 100 mV | 212.3109 | ff cmp_offset=0.02 | 112 (112%) | tone |
| ota1_compression: OTA1 gain change from rest to the y1 peak of a -6.02 dBFS tone (transistors) | ≤ 1 dB | 0.819 | ff temp=70 vdd=1.32 | 0.181 dB | ota1_swing |
| ota1_gain_mc: OTA1 open-loop DC gain with its loads, mismatch (transistors) | ≥ 30 dB | 34.4166 | tt sample 9 | 4.42 dB | ota1_ac |
| ota2_tail_cm1_low: OTA2 tail VDS minus VDSAT with OTA1's output CM 34 mV low (transistors) | ≥ 0 mV | 63.62177 | ss temp=0 vdd=1.08 | 63.6 | cm_low |
| ota2_gain: OTA2 open-loop DC gain with its loads (transistors) | ≥ 30 dB | 33.9033 | ss temp=70 vdd=1.32 | 3.9 dB | ota2_ac |
| cm1_gain: OTA1 common-mode loop DC gain, \|T\| at 100 Hz (transistors) | ≥ 30  | 1330.117 | ff temp=70 vdd=1.08 | 1.3e+03 (4334%) | cm_loop |
| cm2_gain: OTA2 common-mode loop DC gain, \|T\| at 100 Hz (transistors) | ≥ 30  | 811.5688 | ff temp=70 vdd=1.08 | 782 (2605%) | cm_loop |
| ota1_well_startup: OTA1 deepest n-well drop after the supply ramp (transistors) | ≤ 350 mV | 270.705 | ff temp=70 | 79.3 (23%) | startup |
| ota2_well_startup: OTA2 deepest n-well drop after the supply ramp (transistors) | ≤ 350 mV | 212.0616 | ff temp=70 | 138 (39%) | startup |
| ota1_well_overload: OTA1 deepest n-well drop, input at +/-1.25 FS (transistors) | ≤ 350 mV | 153.1229 | ff temp=0 | 197 (56%) | overload |
| ota2_well_overload: OTA2 deepest n-well drop, input at +/-1.25 FS (transistors) | ≤ 350 mV | 183.6724 | ss temp=70 | 166 (48%) | overload |
| ota1_well_limit: OTA1 n-well drop with its error amplifier at its limit (transistors) | ≤ 350 mV | 291.8247 | ss temp=70 vdd=1.32 | 58.2 (17%) | cm_loop |
| ota2_well_limit: OTA2 n-well drop with its error amplifier at its limit (transistors) | ≤ 350 mV | 290.7852 | ss temp=70 vdd=1.32 | 59.2 (17%) | cm_loop |
| ota1_cm_mc_hot: OTA1 output common mode from mid-supply, mismatch, 70 C (transistors) | ≤ 30 mV | 3.537801 | ss temp=70 sample 16 | 26.5 (88%) | cm_op |
| ota2_cm_mc_hot: OTA2 output common mode from mid-supply, mismatch, 70 C (transistors) | ≤ 30 mV | 4.812144 | ff temp=70 sample 7 | 25.2 (84%) | cm_op |
| model_pulse_response: Sampled pulse response against (1 - z^-1)^2, worst of the first six taps (model) | ≤ 5 % | 28.0708 (missed) | ss | -23.1 (-461%) | pulse |
| ota1_gain: OTA1 open-loop DC gain with its resistive loads, extracted integ1 | ≥ 30 dB | 33.14 | ff temp=70 vdd=1.32 | 3.14 dB | integ1_ac |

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

`make spectrum` runs the whole modulator on transistors with a -6.02 dBFS tone over 64 + 4096 clocks, beside an ideal loop of the same values at the same settings (the floor), outside CI. `doc/spectrum.rst` has the method and the runs, and `doc/records/` the figures. The three records are at tone phase 0, with ota1, cmfb1 and integ1_rc extracted:

| Figure | tt, transistors | tt, floor | ss, transistors | ss, floor | ff, transistors | ff, floor |
|---|---|---|---|---|---|---|
| SNDR | 70.22 dB | 68.49 dB | 75.33 dB | 68.36 dB | 69.39 dB | 69.84 dB |
| SNR | 71.93 dB | 69.39 dB | 79.79 dB | 69.25 dB | 73.83 dB | 71.34 dB |
| HD2 / HD3 | -79.6 / -77.0 dBc | -79.9 / -77.9 dBc | -89.1 / -77.5 dBc | -79.5 / -78.0 dBc | -75.8 / -73.3 dBc | -79.6 / -77.1 dBc |
| SFDR | 72.38 dB | 70.10 dB | 77.54 dB | 69.76 dB | 73.27 dB | 72.77 dB |

The tt record is `make spectrum CORNER=tt` (113 minutes on one thread). The ss record is the command of `make spectrum CORNER=ss` with its post script run by hand after the bench's time-out of the time. A single record of 4096 clocks scatters by about 1.8 dB (the ideal discrete-time loop gives 64.9 to 75.6 dB over 64 tone phases, 69.5 dB as a power mean), and both harmonics lie within 1 dB of the floor's, so these records do not resolve a distortion of the design's own below about -78 dBc. The ff record is `make spectrum CORNER=ff` on commit 9ffb856, after the comparator's local nets gained wire loads (130 minutes on one thread beside a CI run); before that the ff run stopped with "timestep too small" as the comparator's hold fell (`signoff/pending`). The tt and ss records predate those wire loads. At ff, HD2 and HD3 stand 3.8 and 3.9 dB above the floor's, a first sign of the design's own distortion there, while SNDR is 0.45 dB under the floor's, within the scatter of one record.

### The model

The real-number model (`model/`, one SystemVerilog module a block, `doc/model.rst`) runs in Icarus on parameters that `scripts/blocks.tcl` measures from the transistor block benches at the same corner, with the leaves of integ1 extracted (`doc/model_parameters.rst`). The thermal noise it injects as a seeded sequence is an estimate from .noise. In CI, the agree bench runs the model and the tran deck side by side at +/-0.5 FS at every corner, the sndr bench runs a -6.02 dBFS tone into a 64k-point FFT at ss, and the pulse bench compares the model's sampled pulse response with that of NTF = (1 - z^-1)^2.

Model against transistors, each a single record at its own length:

| Figure at tt | Model, 64k points, noise (`make sndr CORNER=tt`) | Transistors, 4096 points (`make spectrum CORNER=tt`) |
|---|---|---|
| SNDR | 70.29 dB | 70.22 dB |
| HD3 | -79.3 dBc | -77.0 dBc (at the record's floor) |

The model first put OTA1's gm 35% too high, because it fitted gm to the loop gain's crossing, and its HD3 at ss was then 7 dB worse than the transistors'. OTA1's gm is now fitted to the first integrator's step, measured on the extracted transistors (`doc/failures/integrator-step-gm.rst`). On a 4096-point record under the transistor spectrum's conditions (bin 7, 64 settling clocks, no noise), run on the model through the runner's library by a script outside the project and not committed, the model now gives HD3 -77.8 dBc at ss against the transistors' -77.5 dBc, and SNDR 71.1 dB against 75.3 dB, a difference within the scatter of one record (model figures; `doc/failures/integrator-step-gm.rst`).

Long runs on the model at ss, outside CI, recorded in `doc/records/` by the targets that made them:

| Run | Figures |
|---|---|
| `make sndr CORNER=ss` | SNDR 68.41 dB, SNR 68.72 dB, SFDR 80.72 dB, HD3 -80.7 dBc, DR 85.6 dB |
| `make linearity CORNER=ss` | density error at most 0.208 %FS from -0.8 to +0.8 FS, a gain error (the DAC drivers and the source), integral nonlinearity 0.0002 %FS |
| `make twotone CORNER=ss` | tones at 18.01 and 18.95 kHz, -12 dBFS each: IM2 -94.6 dBc, IM3 -71.0 dBc |

The pulse row is missed after three recorded attempts: 28.1% at ss, 11.8% at tt and 3.5% at ff as drawn (CI run of 9ffb856). The zero resistor in series with C1 was sized near 1/gm of OTA1 at ff, and at the other corners it leaves a proportional term in y1 that bends the first taps. A zero resistor centred on tt meets the row there but costs 4.7 dB of model SNDR at ff, and a sum ratio that meets it at tt misses it further at ff. The ideal loop with nothing but the corner's RC product (+20% at ss, -18% at ff) already gives 8.8% at ss and ff, so the row can hold at those corners only with an RC trim, which the design does not have (model figures, `doc/failures/pulse-response-zero.rst`).

### Decimator

The sinc3 decimator by 32 (`rtl/decimator.sv`, `doc/decimator.rst`) maps each bit to +1 or -1 and gives 17-bit samples at 80 kHz with a valid strobe, exactly +/-32768 at full scale. `make decim` runs its two benches. decim_tb checks it in Icarus against a behavioural model with constant, alternating and pseudo-random streams and a reset in the middle of a run. decim_flow takes it through the kit's stock OpenROAD flow (1360 cells without fillers, 145 registers, about 2 minutes on 2 cores, from the routed layout of `make decim`) and times the routed layout at the slow and fast corners, each alone, with a 5% derate. The planted logic fault moves the decimation strobe by one clock.

### Comparator and DAC

The comparator and DAC benches have no rows of the specification. `signoff sim signoff/dialoop.toml comparator dac --corner tt,ss,ff`, on the schematic:

| Corner | Clock to q at 1 mV | Kickback left at T/4 | Comparator and drivers | DAC driver on-resistance |
|---|---|---|---|---|
| tt | 9.04 ns | 0.04 mV | 0.78 uA | 492 ohm |
| ss | 10.97 ns | 0.13 mV | 0.64 uA | 649 ohm |
| ff | 8.46 ns | 0.13 mV | 1.01 uA | 427 ohm |

The SR latch changes a fixed delay after the clock, once the StrongARM has resolved, so clock to q hardly depends on the overdrive. The comparator's offset over 100 fixed-seed samples at tt (`signoff sim signoff/dialoop.toml comparator --corner tt --samples 100`, run before the gating NOR's pMOS were reordered, which leaves the StrongARM and its loads as they were) has a sigma of 6.23 mV (-16 to +21 mV), against the plan's 8 mV. `resistor_noise` checks that one rhigh and one rppd unit make exactly their 4kTR thermal noise in .noise (ratio 1.000 at tt and ff).

Rows not met yet, the CI time and the open simulator stop are listed in `signoff/pending`, which `make test` prints.

## Set-up and use

The project needs these tools, all present on the project's machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic 8.3 for the layouts, Icarus Verilog 13 for the model and the decimator's bench, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` for the decimator's flow, Tcl 8.6 with tcllib, and GNU make. signoff runs KLayout and netgen itself, `make pictures` needs the klayout Python module (`$PYTHON_EXE`), and `make datasheet` draws its curves with ImageMagick's `convert`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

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
| `make blocks CORNER=ss` | block benches at one corner and the model's parameter file, printed with its path | about a minute on one core |
| `make sndr CORNER=ss` | the model at a -6.02 dBFS tone, 64k points, with its DR sweep, recorded in `doc/records/` | about 3 minutes on one core |
| `make linearity CORNER=ss` | the model's density error over DC inputs from -1 to +1 FS, recorded | about 2 minutes on one core |
| `make twotone CORNER=ss` | the model with two tones near the band edge, recorded | about 2 minutes on one core |
| `make decim` | the decimator's Icarus bench and its stock flow | about 2 minutes on 2 cores |
| `make datasheet` | `doc/datasheet.md` and its curves from the last signoff runs and the records (from a clean clone it runs both signoff configurations first) | seconds |

`make blocks` runs at the corner's own supply and temperature only.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file a block; `integ1`, `integ2` and `dialoop` are levels above the leaf cells |
| `benches/` | plain ngspice decks, one a bench, and the shared integrator fixture |
| `scripts/` | Tcl measurements (ones-density, loop gain, spectrum, block parameters), the model's runner and benches, the datasheet and its plots |
| `model/` | the real-number SystemVerilog model, one module a block |
| `rtl/`, `flow/decimator/` | the sinc3 decimator and its stock-flow settings; its bench and behavioural model are in `benches/decim/` |
| `tests/` | tcltest cases; `tests/cases/` holds the generator of the project's own inputs, `tests/faults/` the planted faults |
| `layout/` | Magic Tcl scripts of the drawn leaves, their helpers in `layout/lib/`, and the script of the layout pictures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`doc/datasheet.md`, generated), the design review, the layout (`doc/layout.rst`, pictures in `doc/layout/`), the transistor spectrum (`doc/spectrum.rst`), the crossings (`doc/crossings.rst`), the model and its parameters, the decimator, the recorded long runs (`doc/records/`) and short notes on each design failure (`doc/failures/`) |

# DIALOOP

DIALOOP is a second-order continuous-time sigma-delta modulator for the biopotential and audio channels of a wearable health chip, on IHP SG13G2 with sg13_lv devices only. It runs from one supply of 1.08 to 1.32 V (1.2 V nominal) over 0 to 70 C, samples at 2.56 MHz with OSR 64 for a 20 Hz to 20 kHz band, and hands a one-bit stream to a sinc3 decimator by 32.

The loop is a CIFF chain of two active-RC integrators (rppd resistors, cap_cmim capacitors). A passive resistive sum of the two integrator outputs drives a StrongARM comparator with an SR latch, and the latch drives a resistive NRZ DAC into the first integrator. Full scale, as a peak differential input, is VDD Rin/Rdac = 0.75 VDD. What sets the design apart is how each fully differential OTA holds its output common mode: its pMOS loads sit in an n-well of their own, and a small error amplifier pulls that well below VDD, which forward-biases the loads just enough to balance the tail.

```
            integ1                      integ2
 inp ──Rin──┬──[OTA1]──┬── y1 ──R2──┬──[OTA2]──┬── y2
 inn ──Rin──┤  C1 ║    │            │  C2 ║    │
            │ cmfb1 → n-well        │ cmfb2 → n-well
 dacp/n ─Rdac┘         │            │          │
    ▲                  └─Rsum1─┐    └──────────┴─Rsum2─┐
    │                          └──────── sum ──────────┘
   dac ◄── q ◄── comparator ◄──────────────┘      (clk)
                    │
                    └── bit ──► sinc3 decimator by 32
```

## Results

All figures below are from the schematic (transistors with junction areas and estimated wire loads), simulated with ngspice through `signoff`. None is from the model or an extracted layout yet.

RESULTS_TABLE

The single-thread CPU time of one 288-clock transient is RESULTS_CPU (the plan allows 4 minutes).

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which `make test` prints.

## Set-up and use

The project needs these tools, all present on the project's machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 and GNU make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

From a fresh clone, two commands do the set-up and the work:

```
make tran CORNER=tt VDD=1.2 TEMP=27    # whole modulator at +/- half scale
make test                              # tcltest cases, then signoff run
```

`make tran` accepts the corners tt, ss and ff, VDD from 1.08 to 1.32 V and TEMP from 0 to 70 C, and refuses anything else. `make startup` runs the power-up bench at one corner. The targets `blocks`, `core`, `sndr` and `datasheet` are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file a block; `integ1`, `integ2` and `dialoop` are levels above the leaf cells |
| `benches/` | plain ngspice decks, one a bench, and the shared integrator fixture |
| `scripts/` | Tcl measurements (ones-density, loop gain, input pins) and their front ends |
| `tests/` | tcltest cases; `tests/cases/` holds the generator of the project's own inputs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and short notes on each design failure |

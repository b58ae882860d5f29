Real-number model
=================

The model is the whole modulator in SystemVerilog with real numbers, one
module a block, in ``model/``. It runs in Icarus (``iverilog -g2012``) and
takes every value from the parameter file that ``scripts/blocks.tcl`` writes
from the transistor block benches at one corner, so that the long records
that the transistors cannot afford (64k-point spectra, the dynamic range,
linearity and two-tone runs) are taken at that corner. Every figure on this
page comes from the model, and every figure in the last section from the
hand-written nominal set ``tests/cases/parameters_nominal.txt``, which is
not a measurement.

Every quantity is differential: y1 = v(y1p) - v(y1n) and so on, with the
signs of ``cells/dialoop.spice``. Both integrators are written in their own
orientation and the top crosses them as the netlist does, so y1 rises with
u - v, y2 integrates y1, and q is high when the sum node is above the
comparator's threshold.

Running it
----------

``scripts/model.tcl`` reads and checks the parameter file, compiles the
model into the run folder, runs it with every value as a ``+name=value``
argument, reads the bits back and prints figures as ``name = number``
lines. Notes go to stderr, and any failure exits non-zero.

::

   tclsh scripts/model.tcl sndr -parameters build/blocks/ss/parameters.txt -dir build/model/ss

.. list-table::
   :header-rows: 1

   * - Command
     - Run
     - Figures
   * - ``density -vin_fs X``
     - DC input at X of full scale, 288 clocks, no noise, the triangular
       window of ``scripts/lib/density.tcl`` over the last 256
     - density_model, density_error_pct
   * - ``sndr``
     - -6.02 dBFS tone at bin 137 of 65536 (5.35 kHz) after 512 clocks,
       noise on, ``spectrum::bits`` with the 4-term Blackman-Harris window
       and OSR 64; then the sweep from -100 to -10 dBFS in 10 dB steps on
       records of 16384 points (bin 35), written to ``sndr_sweep.txt``
     - sndr_db, snr_db, sfdr_db, hd2_dbc, hd3_dbc, signal_dbfs, dr_db
   * - ``pulse``
     - loop opened after the comparator, one clock of DAC pulse, the sum
       node at the next eight clock edges, written to ``pulse_taps.txt``
     - tap_1 to tap_8 (V at the sum node for a unit DAC step),
       tap_error_pct
   * - ``linearity``
     - 41 DC inputs from -1 to +1 of full scale, 4128 clocks each, the
       window over the last 4096, written to ``linearity.txt``
     - linearity_error_pct (worst within +/-0.8), linearity_vin_fs, inl_pct
   * - ``twotone``
     - -12 dBFS tones at bins 461 and 485 of 65536 (18.01 and 18.95 kHz,
       where bin 487 at 19.02 kHz would put 2 f2 - f1 out of band), noise on
     - tone1_dbfs, tone2_dbfs, im2_dbc, im3_dbc
   * - ``integrator``
     - one clock of DAC pulse into integ1 at 256 sub-steps, y1 read as
       ``benches/model_step.sp`` reads it, written to ``integrator.txt``
     - integ1_step_model, integ1_step_error_pct against integ1_step
   * - ``steps``
     - the sndr tone at the sub-step and at half of it, four seeds each
     - sndr_db at both, step_change_db

Every command takes ``-substeps N`` (32), and the closed-loop ones take
``-noise on|off`` and ``-seed N`` (1). The figures of a closed loop depend on
its bits, so the density runs leave the noise off as the transistor
transient has none, and the tone runs switch it on.

Time steps
----------

Each clock is cut into 32 equal sub-steps, and the comparator decides on
the boundary between clocks. Each integrator takes a backward-Euler step
with its inputs averaged over the sub-step. The DAC's average is exact
(the area under its ramps), so every edge delivers its charge at the right
time whatever the step, and integ2 takes the mean of y1 at the two ends of
the step, which makes its integral trapezoidal. The sum node's pole is
integrated exactly for an input that moves linearly over the step. Backward
Euler keeps the mean delay of a fast pole, which is what the loop sees of
the OTAs' and the sum node's time constants.

Halving the step moves little: ``tclsh scripts/model.tcl steps -parameters
tests/cases/parameters_nominal.txt -dir build/model/steps`` gives a power
mean SNDR of 69.55 dB over four seeds at 32 sub-steps and 69.62 dB at 64, a
change of 0.07 dB against a scatter of 0.26 to 0.59 dB between the seeds
of one step. The ideal set's pulse response is the same to five digits at
16, 32 and 64 sub-steps.

Blocks
------

First integrator (``integ1.sv``)
  The virtual ground vg carries Cvg and the pull-downs, Rin sees the
  source's resistance in series, and each DAC leg drives Rdac through its
  driver's on-resistance. Because Rdac is crossed, the DAC subtracts. C1
  sits behind the zero resistor between the output and vg:

  ::

     cvg dvg/dt = (vin - vg)/(rsrc + rin) - (dac + vg)/(rdac + ron) - vg/rpd1 + i1
     c1 dvc/dt  = i1,   i1 = (out - vc - vg)/rzero1
     co dout/dt = -gm1 vg - i(out) - i1

  OTA1 is a transconductance gm1 into its output capacitance co1 and the
  conductance of everything at its output, gm1/a1_gain at rest, so its DC
  gain is a1_gain with the loads that the bench has. The
  transconductance matters beyond the gain, because the integrator is
  -(1/(s C1) + rzero1 - 1/gm1) and the zero resistor is set against 1/gm1
  (``doc/failures/integrator-feedthrough.rst``). The runner therefore fits
  gm1 to the step that the transistors' integrator leaves in y1 at a DAC
  edge (integ1_step). Well after OTA1 settles, the network gives a step of

  ::

     w = (rzero1 - k/(a gm1)) c1/T,   k = (1 + co1/c1)(1 + cvg1/c1),   a = 1 + (1 + cvg1/c1)/a1_gain

  and co1 then puts the loop gain, broken at the OTA output as ota1_ac
  breaks it, at unity at gbw1_hz. The loop gain is gm1 b/(gm1/a1 + j w
  co1 + Yb), with b the divider from the output through C1 and rzero1 to vg
  and Yb that branch's admittance. co1 enters k, so the two are solved in
  turn. A weight above rzero1 c1/T, or a crossing that the network cannot
  reach, stops the run with a message. pm1_deg is not used. The margin that
  the fit leaves is printed beside it and comes out 7 to 8 degrees above the
  measured one, because the model's only second pole is rzero1 against the
  series of co1 and cvg1.

  An earlier runner fitted gm1 and co1 to gbw1_hz and pm1_deg together.
  That put gm1 35% above the input pair's own gm at ss, and the step nearly
  doubled (``doc/failures/integrator-step-gm.rst``).

  The incremental gain a1_gain/g(y1) follows the output. g is a polynomial
  that meets the swing bench's ratios, 1/ota1_gain_up at y1 = +ota1_peak_v
  and 1/ota1_gain_down at -ota1_peak_v, and whose even part reaches 2 (gain
  down 6 dB) at +/-ota1_swing_v:

  ::

     g(y1) = 1 + c1 y1 + c2 y1^2 + c8 y1^8,   di/dout = (gm1/a1_gain) g(-out)

  Beyond the swing the y1^8 term makes the gain collapse, which is the clip.
  A shape that loses more gain at the peak than the clip allows, or turns
  over inside twice the swing, stops the run.

Second integrator (``integ2.sv``)
  R2 into vg, the pull-down, and C2 from the output. OTA2 is a voltage
  amplifier with one pole at its unity-gain frequency gbw2_hz, because
  integ2 has no zero resistor and its feedthrough weighs only about 0.04 of
  y1 (``doc/failures/integrator-feedthrough.rst``):

  ::

     0 = (vin - vg)/r2 - vg/rpd2 + c2 d(out - vg)/dt
     tau2 dout/dt = -a2 vg - f(out),   tau2 = a2/(2 pi gbw2),   f' = 1 + (out/ota2_swing_v)^8

Sum node (``sum.sv``)
  sum = sum_k1 y1 + sum_k2 y2 through one pole of sum_tau_s. The ratios are
  the bench's, loaded by the comparator, so they include Rpus.

Comparator (``comparator.sv``)
  On each rising edge q goes high when the sum node is above cmp_offset_v,
  moved by half of cmp_hysteresis_v towards the side that q is not on
  (positive hysteresis favours the last decision). q then changes a delay
  after the edge that the hold chain sets. The delay is interpolated in
  log overdrive between the bench's points at 1, 10 and 100 mV and held
  beyond them, so it hardly depends on the overdrive.

DAC (``dac.sv``)
  dacp follows q and dacn follows qb, each switching between 0 and VDD. A
  rising leg crosses mid-supply dac_delay_rise_s after the q edge and a
  falling one dac_delay_fall_s after it, as a linear ramp whose 10-90% time
  is dac_edge_s. Every change of q moves one leg up and the other down, so
  the difference of the two delays shapes each differential edge as two
  half steps, while its charge equals that of one step at their mean
  delay. dac_ron_ohm is in series with Rdac.

Top and testbench (``dialoop.sv``, ``bench.sv``)
  The input is u times 0.75 VDD, the full scale of 3 Rin units to 4 Rdac
  units that the transistor benches use, so a measured ratio other than
  0.75 shows as gain error. The input-referred noise is added to the input
  as a Gaussian sample a sub-step from Icarus' ``$dist_normal`` with the
  seed of ``-seed``, of sigma = noise_vin_vrms/sqrt(2 h noise_band_hz), so
  that the held samples have the one-sided density that gives
  noise_vin_vrms over the band. ngspice's trnoise cannot be seeded, so the
  model draws its own. The value is an estimate from .noise, with the DAC
  static, so the noise of the switching DAC and the comparator is not in it.
  In pulse mode the testbench runs two copies of the loop filter, one with
  the pulse and one without, with the input set to cancel the DAC's current,
  and reports half their difference.

Parameters
----------

The file holds one ``name = value`` a line in SI units, with ``#``
comments and blank lines. The reader (``model::read_parameters``) stops on
a missing, repeated, unknown or garbled entry, a value that is not a
number, a negative resistance or capacitance, or a file without its last
line end. No value has a default.

.. list-table::
   :header-rows: 1

   * - Name
     - Used for
     - Measured by
   * - vdd_v, temp_c, tclk_s
     - DAC rails and full scale, the clock (temp_c is not used)
     - the corner, the bench clock
   * - rsrc_ohm
     - in series with Rin
     - the bench fixture (100 ohm a side)
   * - rin_ohm, rdac_ohm, rpd1_ohm, rzero1_ohm
     - integ1's resistors
     - DC deck on integ1_rc
   * - c1_f, cvg1_f
     - C1 and the virtual ground's capacitance
     - AC deck on integ1_rc
   * - r2_ohm, rpd2_ohm, c2_f
     - integ2's resistors and C2
     - DC and AC decks on integ2's resistors and C2
   * - a1_gain, gbw1_hz, pm1_deg
     - OTA1's gain, and co1 through the fit (pm1_deg is not used)
     - ota1_ac
   * - integ1_step
     - gm1 through the fit
     - model_step
   * - ota1_gain_up, ota1_gain_down, ota1_peak_v
     - OTA1's gain shape
     - ota1_swing
   * - ota1_swing_v, ota2_swing_v
     - clip levels (gain down 6 dB)
     - DC sweep deck
   * - a2_gain, gbw2_hz, pm2_deg
     - OTA2's gain and pole (pm2_deg is not used)
     - ota2_ac
   * - sum_k1, sum_k2, sum_tau_s
     - sum node
     - deck on sum
   * - cmp_delay_s, cmp_delay_10mv_s, cmp_delay_100mv_s
     - clock edge to q at 1, 10 and 100 mV
     - comparator deck
   * - cmp_offset_v, cmp_hysteresis_v
     - threshold
     - comparator deck
   * - dac_delay_rise_s, dac_delay_fall_s, dac_edge_s, dac_ron_ohm
     - DAC legs, delays from the q edge
     - dac
   * - noise_vin_vrms, noise_band_hz
     - input noise
     - noise (.noise estimate), the band 19980 Hz

Measurements
------------

The pulse figure checks the loop filter's coefficients (the sum ratio of
the design review's first finding). The ideal loop of NTF = (1 - z^-1)^2
with an NRZ DAC samples to taps 2, 3, 4, 5, ... of L(z) = (2 z^-1 -
z^-2)/(1 - z^-1)^2. tap_error_pct is the largest |h[n]/(s h_ideal[n]) - 1|
over the first six taps, where s is the least-squares scale over them. A
single-bit quantiser does not see a positive scale of its loop filter, and
the least-squares scale uses every tap instead of hiding the error of the
one it is taken from. A scale that is not positive is an error, because the
loop then feeds back with the wrong sign. The ideal set gives 0.08%. With
sum_k1/sum_k2 changed by 12/7 it gives 27%, and with the 12 and 7 units of
the sum swapped (the ratio changed by (12/7)^2) 57%.

The dynamic range is minus the input level where SNDR crosses 0 dB,
interpolated between the two sweep levels around the lowest crossing. The
sweep's SNDR is the tone's kernel over the rest of the band at its known
bin, since at low levels the tone is not the largest component. Where even
-100 dBFS is above 0 dB the crossing is extrapolated along 1 dB/dB and
stderr says so. The -6.02 dBFS point comes from the main record.

The linearity error is the density error against (1 + u)/2 at each input.
inl_pct is the largest distance of 2 density - 1 from its least-squares
line within +/-0.8, which leaves out the gain error of the resistors. A
second-order one-bit loop overloads beyond about 0.8 of full scale, so the
worst figure is taken within +/-0.8 and the table keeps the rest with the
peaks of y1 and y2, which show the overload.

The two-tone products are the larger of each order in band (IM2 at f2 - f1,
IM3 at 2 f1 - f2 and 2 f2 - f1), each a seven-bin kernel in dBc under the
weaker tone. Near 19 kHz the shaped quantisation noise is high, so stderr
gives the noise floor of the kernels beside each product.

What the model leaves out
-------------------------

* Common mode: the CM loops, the wells, the outputs' CM and the virtual
  grounds' lift, and the common-mode step of the DAC's unequal leg delays.
* OTA1's input stage as a large signal: the pair's current limit at the
  tail, and its slew. OTA1 is linear in its input and bends only with its
  output. OTA2 has only its clip.
* OTA2's second pole and feedthrough zero, and the distributed delay of the
  resistors beyond cvg1_f.
* The comparator's kickback, its metastability below 1 mV (the 1 mV delay
  holds there), and the noise of the comparator and the switching DAC.
* The DAC legs' on-resistance in each state separately, and supply and
  clock noise and jitter.
* Mismatch beyond what the parameter file carries (the comparator's offset
  of a sample).

Figures with the nominal set
----------------------------

Model figures from the hand-written nominal set, not from the block
benches, run one after the other on one core, for example ``tclsh
scripts/model.tcl sndr -parameters tests/cases/parameters_nominal.txt -dir
build/model/sndr``. The set's integ1_step of 0.324 gives gm1 = 390 uS and co1
= 1.75 pF.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
     - Run time
   * - ``density -vin_fs 0.5``, ``-0.5``
     - density 0.750484 and 0.249516, error 0.097 %FS at both
     - 0.2 s each
   * - ``sndr``
     - SNDR 69.14 dB, SNR 69.28 dB, SFDR 78.0 dB, HD2 -89.7 dBc, HD3
       -85.3 dBc, DR 84.2 dB (crossing between -90 and -80 dBFS)
     - 111 s
   * - ``pulse``
     - taps 19.37, 23.52, 30.52, 37.45, 44.31, 51.10 mV, tap_error_pct
       29.2 (tap 1)
     - 0.1 s
   * - ``linearity``
     - worst 0.153 %FS at -0.8 within +/-0.8, INL 0.0025 %FS, 0.174 %FS at
       +0.95 beyond the range
     - 70 s
   * - ``twotone``
     - tones -11.94 and -11.94 dBFS, IM2 -95.8 dBc, IM3 -71.2 dBc at 2 f2 -
       f1 (noise floor beside it -76.9 dBc)
     - 32 s

The density error is the gain error of the DAC driver and the source,
490/180 k - 100/135 k = 0.198%, which is 0.099 %FS at half scale. The
sweep's SNDR is not monotonic at low levels (11.3 dB at -70 dBFS and 11.2 dB
at -60 dBFS), because the in-band quantisation noise of a one-bit loop
changes with the input level. Near full scale y2 climbs from 0.12 V at 0.8
to 0.93 V at 1.0, where the loop holds one state and the density error
reads 0.

The pulse figure misses 5% by a wide margin with this set, and the cause
is the first integrator's zero, not the sum ratio. With gm1 = 390 uS, the
zero resistor of 5.2 k leaves rzero1 - 1/gm1 = 2.6 k, which over-compensates
the feedthrough on purpose (``doc/failures/integrator-feedthrough.rst``).
The integrator becomes (1 + s tau)/(s tau1) with tau = 131 ns, so with x =
tau/T = 0.34 the ideal taps turn into 2 + 2.5 x, 3 + x, 4 + x, and so on. y1
carries the pulse's current through tau while the pulse lasts, and y2
keeps what it integrated of it. The model reproduces that pattern exactly
for the ideal set with the zero resistor alone (tests/model.test). The
SNDR is hardly touched (69.1 dB against 69.5 dB for the ideal
discrete-time loop at bin 137), so the figure measures a coefficient that
the design moved on purpose. With the block benches' parameters, the
figure follows the measured gm1 through gbw1_hz, pm1_deg and cvg1_f.

Figures at tt and ss
--------------------

Model figures from the parameter files of ``make blocks CORNER=tt`` and
``CORNER=ss`` (ota1, cmfb1 and integ1_rc extracted). The tone row is a
4096-point record of the -6.02 dBFS tone at bin 7 after 64 clocks without
noise, the conditions of the transistor spectrum (``doc/spectrum.rst``),
taken with ``model::tone_figures`` and ``-bin 7 -points 4096 -settle 64
-noise off``. The other rows come from ``scripts/model.tcl`` with its
defaults.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - integ1_step, transistors (``make blocks``)
     - 0.143
     - 0.221
   * - integ1_step_model (``integrator``)
     - 0.134
     - 0.211
   * - 4096-point tone, SNDR and HD3
     - 73.2 dB, -78.2 dBc
     - 71.1 dB, -77.8 dBc
   * - ``sndr``: sndr_db, hd3_dbc, dr_db
     - 70.3 dB, -79.3 dBc, 80.8 dB
     - 68.4 dB, -80.7 dBc, 85.6 dB
   * - ``pulse``: tap_error_pct
     - 12.0
     - 28.3
   * - ``density`` at +0.5 and -0.5: density_error_pct
     - 0.097, 0.097
     - 0.133, 0.121

The transistor spectrum at ss gave 75.3 dB SNDR and -77.5 dBc HD3 on the
same record. The fit of gm1 that this page describes moved the model from
67.6 dB and -70.9 dBc to the figures above
(``doc/failures/integrator-step-gm.rst``).

Model parameters
================

The real-number model takes every parameter from the block benches at the
corner it runs. ``make blocks`` runs those benches at one corner and writes
the parameter file that the model reads::

    make blocks CORNER=ss

The target checks the corner like ``make tran`` does, builds the drawn
leaves, and runs ``signoff sim signoff/dialoop.toml blocks --corner ss --out
build/blocks/ss``. The blocks bench is a command bench, ``tclsh
scripts/blocks.tcl``, over the nine leaf cells, so ota1, cmfb1 and integ1_rc
are simulated as extracted from their layouts and the other leaves as
schematics. It prints every figure as ``name = number`` and writes
``build/blocks/ss/spec/blocks/ss/parameters.txt``. No row of the
specification judges it.

Benches
-------

Where a bench of the project already measures a figure, the script runs that
deck's own body under the corner's header and the cells, as signoff runs it,
each in its own folder under the run folder. Four new decks measure the
rest: ``benches/model_rc.sp`` (the resistors and capacitors of both
integrators at the corner and temperature), ``benches/model_step.sp`` (the
first integrator's response to one clock of DAC pulse),
``benches/model_swing.sp`` (the OTAs' clip levels) and
``benches/model_sum.sp`` (the sum node loaded by the comparator).

====================================  ===================  ========================================================
Parameter                             Deck                 How
====================================  ===================  ========================================================
vdd_v, temp_c                         the corner           signoff's supply and temperature
tclk_s                                comparator.sp        its ``per`` parameter
rsrc_ohm                              integrators.spice    its source resistors rsp and rsn, which must agree
rin_ohm                               model_rc.sp          chord of V over I with the input end swept over
                                                           VDD/2 +/- FS/2 and the virtual ground clamped at its
                                                           level, the mean of both sides
rdac_ohm                              model_rc.sp          the same with the DAC end swept from 0 to VDD
rpd1_ohm, rpd2_ohm                    model_rc.sp          virtual-ground voltage over the pull-down current at
                                                           the operating point
rzero1_ohm, c1_f                      model_rc.sp          real part and reactance of the output to
                                                           virtual-ground impedance at 100 kHz
cvg1_f                                model_rc.sp          a second integ1_rc with OTA1 on its virtual grounds,
                                                           virtual grounds and outputs driven together and
                                                           differentially, so C1's branch carries nothing and
                                                           the pair's tail stays put; imaginary part of the
                                                           virtual ground's admittance at 100 kHz over omega
r2_ohm                                model_rc.sp          chord with the input end swept over 0.4 to 0.6 VDD
c2_f                                  model_rc.sp          output to virtual-ground admittance at 100 kHz
a1_gain, gbw1_hz, pm1_deg             ota1_ac.sp           gain_db as V/V, GBW and phase margin at the loop
                                                           gain's falling crossing (``scripts/lib/loopgain.tcl``)
integ1_step                           model_step.sp        y1's step at the pulse's start over its integral,
                                                           see below
ota1_gain_up, ota1_gain_down          ota1_swing.sp        gain_up_db and gain_down_db against gain0_db, as ratios
ota1_peak_v                           ota1_swing.sp        mean of output_up_mv and -output_down_mv
ota1_swing_v, ota2_swing_v            model_swing.sp       DC sweep of each OTA's output offset in its integrator,
                                                           see below
a2_gain, gbw2_hz, pm2_deg             ota2_ac.sp           as for OTA1
sum_k1, sum_k2, sum_tau_s             model_sum.sp         100 mV steps of y1, then y2, see below
cmp_delay_s                           comparator.sp        mean of the rising and falling clock-to-q delays at
                                                           ``od`` = 1 mV
cmp_delay_10mv_s, cmp_delay_100mv_s   comparator.sp        the same at ``od`` = 10 mV and 100 mV
cmp_offset_v, cmp_hysteresis_v        comparator.sp        offset_mv and hysteresis_mv of its input ramp
dac_delay_rise_s, dac_delay_fall_s    dac.sp               t_p - t_q and t_n - t_q, from q rising through VDD/2
dac_edge_s                            dac.sp               mean of the 10-90% edges of dacp rising and dacn
                                                           falling at that q edge, measured by lines appended
                                                           to the deck
dac_ron_ohm                           dac.sp               ron_ohm, the highest of the four last-stage devices
noise_vin_vrms                        noise.sp             vin_uvrms, an estimate from .noise
noise_band_hz                         constant             20 kHz - 20 Hz
====================================  ===================  ========================================================

The clip level is read from the OTA's own DC gain, d(output)/d(input)
between neighbouring points of a sweep in steps of 0.01 VDD. Each virtual
ground is held at its output plus the lift and half the swept offset, so the
OTA holds the offset itself, with every load of the modulator on its
output. Going out from rest in each direction, the clip level is the first
output where the gain has fallen to half (6 dB), a gain of the wrong sign
included, and ``ota*_swing_v`` is the smaller of the two magnitudes.

The sum deck steps y1 by 100 mV at 10 ns and y2 at 110 ns, each through
100 ohm with 1 ns edges and its estimated wire. The comparator is the load,
its clock held low through a kit inverter as just before a decision. Each
ratio is the settled change of the sum node over the change of its input,
and each time constant is the Elmore delay from the input node to the sum
node, so the source's own edge drops out. ``sum_tau_s`` is the larger of the
two, which is y1's, because y1's 12 rhigh units carry more capacitance than
y2's 7.

The step deck wires integ1 as the modulator does, with integ2, the sum and
the comparator's input devices as its loads and the DAC driver fed by two
kit inverters, as in ``dac.sp``. The input sits at +FS through 100 ohm a
side, which cancels the DAC current with q high, and q then falls for one
clock. Well after OTA1 settles, y1 follows a ramp plus a step that the zero
resistor leaves, of weight (Rz - 1/gm) C1/T for an ideal OTA1
(``doc/failures/pulse-response-zero.rst``). ``integ1_step`` is that step
over the pulse's whole integral. It is read on the straight line through
y1 at a quarter and three quarters of the clock after q falls through
VDD/2, against y1 2 ns before that edge, and the integral is read 150 ns
after the pulse ends. The slope of the line must come within 20% of the
integral. The deck takes 7.5 s at ss.

Without mismatch the comparator's ramp is cut to +/-4.5 mV (``span`` 4.5m,
``nramp`` 9), and that run gives the 1 mV delay as well. The 10 and 100 mV
runs keep the shortest ramp (``nramp`` 1). With a mismatch seed the ramp
keeps its +/-40.5 mV, and each toggle is widened by the offset found, so
both directions see at least the named overdrive. The decks of the
integrators run with ``.options klu noopiter``. KLU factors the extracted
netlists about three times faster than the default solver, and noopiter
skips the first plain Newton attempt, which failed at the operating points
we looked at and at ff sent the noise deck's last one to source stepping for
a minute.
The noise deck keeps its own sparse solver, because KLU breaks .noise.
Every figure of the reused benches came out as the benches print them under
signoff at tt, ss and ff (``signoff sim signoff/dialoop.toml ota1_ac ota2_ac
ota1_swing noise comparator dac`` at each corner's own supply and
temperature).

The parameter file
------------------

The file is plain text with one ``name = value`` a line in SI units. Its
first line names the script, the corner, the supply and the temperature,
and comment lines follow with the cells that were extracted and the
conventions: q is high when v(sump) - v(sumn) exceeds ``cmp_offset_v``, the
DAC delays run from q rising, and the noise is an estimate. For example, at
ss::

    # generated by scripts/blocks.tcl at corner ss, VDD 1.08 V, 0 C
    # Cells extracted from their layouts: ota1, cmfb1, integ1_rc; the others are schematics.
    ...
    vdd_v              = 1.08
    temp_c             = 0
    tclk_s             = 3.90625e-07
    rsrc_ohm           = 100
    rin_ohm            = 147103

``scripts/blocks.tcl`` writes the file only when every name of the list in
``scripts/lib/blocks.tcl`` has a finite number. It exits non-zero when a deck
fails, when ngspice reports any error other than a failed measure, when a
figure is missing or not a number, and when an operating-point check of a
reused bench fails.

Results
-------

From ``make blocks CORNER=tt``, ``CORNER=ss`` and ``CORNER=ff``, run one
after the other, with ota1, cmfb1 and integ1_rc extracted. The corners are
tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs
passives).

=====================  ================  ================  ================
Parameter              tt                ss                ff
=====================  ================  ================  ================
rin_ohm                134.3 k           147.1 k           121.9 k
rdac_ohm               179.1 k           196.1 k           162.5 k
rpd1_ohm               890.6 k           975.3 k           808.0 k
rzero1_ohm             5.215 k           5.706 k           4.735 k
c1_f                   49.53 p           54.47 p           44.60 p
cvg1_f                 1.191 p           1.145 p           1.241 p
r2_ohm                 497.7 k           545.1 k           451.5 k
rpd2_ohm               6.464 M           8.593 M           4.387 M
c2_f                   2.004 p           2.204 p           1.805 p
a1_gain (dB)           54.08 (34.66)     63.24 (36.02)     45.70 (33.20)
gbw1_hz                19.03 M           18.90 M           18.24 M
pm1_deg                71.22             70.25             73.09
integ1_step            0.1432            0.2207            0.0548
ota1_gain_up           0.9863            0.9863            0.9100
ota1_gain_down         0.9924            0.9920            0.9166
ota1_peak_v            0.1344            0.1213            0.1474
ota1_swing_v           0.3183            0.4935            0.2409
a2_gain (dB)           59.00 (35.42)     62.27 (35.89)     52.12 (34.34)
gbw2_hz                22.35 M           22.15 M           21.25 M
pm2_deg                87.01             87.08             87.26
ota2_swing_v           0.2517            0.2956            0.1905
sum_k1                 0.2258            0.2258            0.2259
sum_k2                 0.3871            0.3871            0.3871
sum_tau_s (y2's)       3.36 n (2.79 n)   4.58 n (3.82 n)   2.23 n (1.84 n)
cmp_delay_s            8.322 n           9.873 n           7.940 n
cmp_delay_10mv_s       8.326 n           9.872 n           7.940 n
cmp_delay_100mv_s      8.329 n           9.867 n           7.939 n
cmp_offset_v           0                 0                 0
cmp_hysteresis_v       0                 0                 0
dac_delay_rise_s       226.9 p           381.5 p           154.5 p
dac_delay_fall_s       258.6 p           421.1 p           193.9 p
dac_edge_s             95.9 p            142.9 p           73.5 p
dac_ron_ohm            492.1             648.8             427.2
noise_vin_vrms         19.13 u           18.89 u           19.89 u
=====================  ================  ================  ================

The offset and hysteresis print as -8.7e-19 V, the rounding of a flip
between the same two ramp steps either way, so both are zero to the ramp's
1 mV resolution. The whole script took 56 s at tt, 59 s at ss and 35 s at
ff on one core (ngspice time, ``blocks:`` lines of the run's log), and
``make blocks`` 59, 61 and 37 s. With the step deck added the script takes
67.7 s at ss and 52.0 s at ff, and ``integ1_step`` comes from those later
runs, which left every other figure as the table gives it.

Two figures deserve a look. The comparator's delay hardly depends on the
overdrive: from 1 to 100 mV it moves by under 0.1%, because the SR latch
only changes once the hold chain releases it, a fixed time after the clock.
OTA1's own gain is not monotonic at ss: the cross pair makes it rise from
36 dB at rest to about 55 dB near 0.41 V of output before it collapses, and
the clip level of 0.49 V lies past that peak. At tt and ff the gain falls
from rest, and at ff it has already lost 0.8 dB at the 0.15 V peak of a
-6.02 dBFS tone, which ``ota1_gain_up`` and ``ota1_gain_down`` carry.

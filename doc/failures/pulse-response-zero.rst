Pulse response bent by the zero resistor
========================================

The pulse bench opens the model's loop after the comparator, feeds one
clock of DAC pulse and samples the sum node at the following clock edges.
For NTF = (1 - z^-1)^2 with an NRZ DAC those samples must follow 2, 3, 4,
5, ... after one common scale. On the parameters that the block benches
measure, the first six taps first missed that line by 17% at ff, 29% at tt
and 46% at ss, always worst at the first tap. With OTA1's gm fitted to the
integrator's measured step (last paragraph) they miss it by 3.5% at ff, 12%
at tt and 28% at ss, so the row of 5% per tap is missed at tt and ss.

The cause is the zero resistor in series with C1. It was sized near 1/gm
of OTA1 at its lowest gm (ff, 70 C) to cancel the feedthrough of the
single-stage OTA, and at the other corners it over-compensates. The first
integrator then carries a proportional term of weight w = (Rz - 1/gm) C1 / T
besides its integral, about 0.3 at tt and 0.4 at ss. While the DAC pulse
lasts, y1 carries w on top of its ramp, and integ2 integrates it, so the
taps become 2 + 2.5 w, then n + 1 + w. Rescaling the sum's two resistors
can take up the constant w of the later taps but not the extra 1.5 w of
the first, which leaves about 20% at tt.

With the first fit the model put the SNDR at 69.3 dB at tt (69.7 dB for the
ideal loop) and at 66.4 dB at ss, where its HD3 rose to -70 dBc. With the
measured step it gives 70.3 dB at tt and 68.4 dB at ss (HD3 -80.7 dBc),
``make sndr``. A direct path from
the DAC to the sum node could take out the first tap's excess at one
corner, but w follows 1/gm, which no rppd resistor tracks, so the row
would still be missed at the other corners until the zero tracks OTA1's gm
(for instance a resistor set by a replica of OTA1's bias). Nothing in the
design was changed for this note.

The weights of 0.3 and 0.4 came from gm1 as the model then fitted it. The
transistors' integrator measures 0.14 at tt and 0.22 at ss, and with gm1
fitted to that the pulse figure reads 12% at tt and 28% at ss
(``doc/failures/integrator-step-gm.rst``).

Second and third attempts, and the floor that the RC spread sets
---------------------------------------------------------------

Both attempts are studies on the model alone, on the parameter files of
``make blocks CORNER=tt``, ``ss`` and ``ff`` (extracted ota1, cmfb1 and
integ1_rc), with one parameter changed by hand and the model run by
``tclsh scripts/model.tcl pulse -parameters FILE -dir DIR`` and
``tclsh scripts/model.tcl sndr ...``. No transistor bench was run for them,
and nothing in the design was changed.

Second attempt, the zero resistor centred on tt. Rz was scaled at every
corner by the same factor, as a change of the rppd resistor's length
would scale it, and OTA1's effective 1/gm was held at the value that the
measured step gives (Rz - integ1_step T/C1, 4.09 k at tt, 4.12 k at ss and
4.26 k at ff), so the new weight is integ1_step + (Rz' - Rz) C1/T.

.. list-table::
   :header-rows: 1

   * - Rz scale
     - weight tt / ss / ff
     - tap error tt / ss / ff
     - model SNDR tt / ss / ff
   * - 1.00 (as drawn)
     - 0.143 / 0.221 / 0.055
     - 12.0 / 28.3 / 3.5 %
     - 70.3 / 68.4 / 69.6 dB
   * - 0.90
     - 0.077 / 0.141 / 0.001
     - 5.5 / 20.2 / 7.4 %
     - 69.7 / 69.2 / 67.8 dB
   * - 0.85
     - 0.044 / 0.101 / -0.026
     - 2.1 / 16.0 / 10.2 %
     - 70.9 / 69.1 / 66.6 dB
   * - 0.80
     - 0.011 / 0.062 / -0.053
     - 1.3 / 11.8 / 13.1 %
     - 70.2 / 69.3 / 64.9 dB
   * - 0.70
     - -0.055 / -0.018 / -0.107
     - 8.2 / 4.3 / 18.8 %
     - not run

At 0.8 the tt tap error meets the row, but ff under-compensates OTA1's
feedthrough and loses 4.7 dB of SNDR (HD3 -79 dBc, SFDR 73.5 dB). At 0.9
ff loses 1.7 dB, while the gain of 0.7 dB at ss lies within the scatter of
one record (the tt figures of the four settings spread over 1.2 dB with no
trend). The zero resistor stays as
drawn: a weight of zero or above at the lowest gm is the safe side.

Third attempt, the sum ratio. With Rz as drawn, the units of the sum node
(12 of y1, 7 of y2, 7 of pull-up, 33.4 k each) were changed in the model's
sum_k1 and sum_k2.

.. list-table::
   :header-rows: 1

   * - Units y1 : y2 : pull-up
     - tap error tt / ss / ff
   * - 12 : 7 : 7 (as drawn)
     - 12.0 / 28.3 / 3.5 %
   * - 13 : 7 : 7
     - 8.0 / 23.9 / 5.4 %
   * - 14 : 7 : 7
     - 4.5 / 19.8 / 8.5 %
   * - 15 : 7 : 7
     - 1.9 / 16.2 / 11.3 %
   * - 13 : 6 : 7
     - 2.1 / 15.6 / 11.7 %
   * - 11 : 7 : 7
     - 16.5 / 33.3 / 4.1 %

Each ratio that meets the row at tt misses it further at ff, and none comes
near it at ss. Their SNDR was not run.

The floor. The ideal set of ``tests/cases/parameters_ideal.txt`` with only
its R and C scaled by the corner's measured factors (R x 1.095 and C x 1.100
at ss, R x 0.907 and C x 0.901 at ff, from ``make blocks``) gives a tap
error of 8.83% at ss and 8.86% at ff, worst at tap 1. The loop filter's
first term goes as 1/(R C) and its second as 1/(R C)^2, so a spread of
the RC product of +20% or -18% moves the loop zero, and no fixed ratio or
zero resistor takes that out at both ends. Only a tuning of R C at each
part (a trimmed capacitor bank) would hold 5% per tap at ss and ff. The
DIALOOP architecture names no trim in any section, and the DIALOOP
specification states the density rows untrimmed. The row stays pending
after these three attempts, with its best figures 3.5% at ff, 12.0% at tt
and 28.3% at ss for the drawn design. With the comparator's wire loads, the
CI run of commit 9ffb856 gives 3.5%, 11.8% and 28.1%.

Bit fed back through the first integrator's zero
================================================

The first transistor spectra sat near 59 dB SNDR at tt, 10 dB under the
ideal loop, whatever was swapped for an ideal part: an ideal comparator,
a linear OTA1, a linear OTA2 or a tighter reltol each moved it by 1 to
4 dB. Three figures of the runs pointed elsewhere. The bitstream changed
state on 31% of the clocks against 59% for the ideal loop, y1 and y2 ran
1.7 to 1.9 times their ideal rms, and doubling C1 (which a one-bit loop
should not notice) took the SNDR down to 47 dB.

The cause is the integrator itself. With a single-stage OTA the input
current reaches the output through C1 before the OTA can take it, so
the integrator is -(1/(s C1) - 1/gm) rather than -1/(s C1). The zero
sits at gm/C1, near 1.3 MHz with 276 uS and 33 pF, below the clock.
Referred to the loop, y1 carries a term C1/(gm T) (u - v), about 0.3 to
0.45 of the state's own scale, and the v in it is the bit now held. The
comparator therefore sees its own last decision with positive weight,
which acts like hysteresis: fewer transitions, larger states and a
noise floor that no part swap removes. A behavioural loop with the
same term gives 59 dB and 33% transitions at a weight of 0.45.

We put about 5 k of rppd (near 1/gm) in series with C1 on each side.
Over-compensation is harmless in the behavioural loop (69.4 dB at a
weight of -0.3) while under-compensation is not (65 dB at +0.2), so the
resistor is sized for the lowest gm, at ff, 70 C. With it and the final
49 pF, a 320-clock tone run toggles on 62% of the clocks at tt and ff and
66% at ss, and y1 sits at or a little under its ideal rms. Because the zero no longer moves the loop, C1
could then go up to 49 pF a side, which cuts the y1 peak at ff to
123 mV. Before the fix, the tone bench's case with 20 mV on a
comparator input had left OTA2's pair only 57 mV of drain room at ff;
it now keeps 216 mV. OTA2 has the same zero, but at 1/(gm2 R2) it
weighs only about 0.04 of y1, so integ2 has no zero resistor.

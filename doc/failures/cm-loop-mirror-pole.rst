Phase margin of the two-stage CM loop
=====================================

The two-stage loop first had 52 to 65 degrees of phase margin. The second
stage's pair was 64/4 um, and its gate, about 2.5 pF, sat on the first
stage's mirror node, whose resistance is 1/gm of a 0.25 uA diode. That put
a pole near 450 kHz, below the loop's crossover. A 16/1 um pair (its offset
is divided by the first stage's gain) moved the pole above 2 MHz and gave
58 to 75 degrees.

A zero resistor in series with the 1.2 pF compensation capacitor adds phase
at the crossover. At 450 k the zero sat at 300 kHz, the loop's gain above
the zero stayed above one up to 3.5 MHz, and the margin fell to 6 degrees
for OTA2 at ss. With 100 k (zero near 1.3 MHz) the margin is 71 to 97
degrees at every corner and end. A resistor 60% longer still left
51 degrees at ss, so the rhigh spread is covered.

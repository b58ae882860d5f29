Phase margin of OTA1's CM loop with the core extracted
======================================================

On the schematic, OTA1's CM loop had 71.5 degrees of phase margin at its
worst end (ff, 0 C, 1.32 V, cm_loop). With ota1, cmfb1 and integ1_rc all
simulated as extracted, it fell to 52.6 degrees at the same end, which
meets the 45-degree row with only 7.6 degrees to spare. The crossover moved
from 1039 to 866 kHz.

Each leaf extracted on its own, with the other two as schematics, took a
share: ota1 9.4 degrees, cmfb1 7.7 and integ1_rc 3.2. No single node
explains it. Adding the extracted capacitances of cmfb1's mirror, its
mirror base, its sense and reference nodes, or ota1's well and outputs, one
group at a time to the schematic moved the margin by 2 degrees at most
(30 fF on the mirror node). About 4 degrees of ota1's share come from the
junction areas that Magic lumps onto shorted dummies
(``magic-dummy-junctions.rst``), and the rest from the wiring.

The fix is in cmfb1's compensation. The plate went from 28 to 30 um, the
largest the kit's generator draws without raising its limits, and the zero
resistor from 37 to 44 um of rhigh, which puts the zero near 0.95 MHz. A
48 um resistor on the old plate gave only 53.6 degrees. With the new values
the extracted loop has 57.5 degrees at ff, 0 C, 1.32 V and 72.6 at best
(``signoff sim signoff/dialoop.toml cm_loop -j 8``). A longer zero resistor
is not the way to more margin, because at wcs rhigh the zero drops towards
the crossover (``cm-loop-mirror-pole.rst``).

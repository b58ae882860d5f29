Comparator memory from late regeneration at ss
==============================================

To bring the offset sigma down from 6.9 mV we lengthened the latch devices
of the StrongARM to 2 um2 each. At ss, 1.08 V, 0 C the comparator then
decided against its previous output for inputs within about 1 mV of zero,
and a slow ramp showed -7 mV of hysteresis and a 2.5 mV offset. The larger
latch regenerates so late that the buffer inverters already switch while
the decision is still small, and their Miller capacitance, loaded by the SR
latch in its held state, feeds the last decision back into the latch nodes.

We went back to 0.5 um2 latch devices (1/0.5 um), which resolve well before
the inverters switch. The ramp again flips within one 1 mV step in both
directions at tt, ss and ff. The offset sigma stays near 7 mV, inside the
8 mV target but with little margin. A further cut has to come from the pair
and the latch together, for example a longer pair with the latch kept short.

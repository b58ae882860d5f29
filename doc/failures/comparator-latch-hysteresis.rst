Comparator hysteresis from the SR latch load
============================================

In the first cut the StrongARM outputs drove a NAND SR latch directly. At
tt the comparator then kept its previous decision against 1 mV of the
opposite sign, and a slow ramp flipped it only at about +16 mV. The NAND
inputs load the two latch outputs differently in the two held states (one
series nMOS has its source floating, the other grounded, and one output
rises against the Miller capacitance of its gate), so the latch carried a
hysteresis that depends on the last decision. In the loop that is an error
that follows the data.

We placed an identical inverter on each StrongARM output and moved to a
NOR SR latch on the inverted signals. Both inverters are in the same state
at every decision, so the two outputs see equal loads. Their pMOS are weak
(0.3/0.3 um) to keep the threshold low, so the common dip of both outputs
at the start of evaluation sets neither side. The ramp now flips within
one 0.5 mV step in both directions at tt, ss and ff.

Start-up run stopped on one mismatch sample
===========================================

With the two-stage error amplifiers, sample 11 of the start-up bench at tt
stopped at 33.4 us with "timestep too small" (trouble reported at node
inp), just after a clock edge. The same sample ran through with the first
cut, and nothing in the waveforms up to the stop looked wrong, so it is a
solver stall and not a circuit fault.

The start-up and overload decks now set ``rshunt=1e12``, a 1 T resistor from
every node to ground. It adds about 1 pA a node and lets the sample run to
the end. The tran bench has no such option and did not stall in the runs
made here.

Transient started from railed integrators
=========================================

The tran bench first started from ngspice's operating point. With no DC
feedback around the integrators, that point leaves both OTAs railed, and the
loop needed about 100 clocks to recover. Since the density window starts at
clock 32, the recovery fell into the window. At ss it showed up as a tail
margin of -37 mV on OTA2 and a pair VDS of 5 mV, and at ff, -0.5 of full scale
one run stopped with "timestep too small" during the recovery.

The deck now starts both integrators at mid-supply with .ic, as after a
reset. The loop settles within a few clocks, the ss run shows 77 mV of tail
margin on OTA2, and the ff run completes. Power-up from zero stays the job of
the start-up bench.

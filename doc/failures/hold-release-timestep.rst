Runs stopped as the comparator's hold fell
==========================================

After the comparator was retimed, long and medium runs stopped with
"timestep too small" about 8 ns after a rising edge of the bench clock,
with the step down to 1e-20 s:

- ``make spectrum CORNER=ff`` three times, at 313, 535 and 261 us (clocks
  801, 1369 and 667 of 4160), with ngspice naming ibias,
- ``make spectrum CORNER=tt`` once, at 1.56 ms, at ibias,
- the start-up bench at ss, 70 C, 1.32 V at 7.63 us, at inp,
- the tone bench at ff with the comparator centred, at 1.375 us, at inp.

The nodes named are only where Newton gave up. A copy of the start-up deck
with the comparator's nodes saved showed what happens at the stop: the
StrongARM has resolved (a low), and hold has just begun to fall. In the
gating NOR, the hold pMOS sat at vdd and the a pMOS next to the output, so
the node between them had been pulled towards setp's 0 V through the a
pMOS and hung at 0.27 V behind a pMOS in subthreshold, while the other
side's node floated at 1.1 V. Both were charged afresh the moment hold fell.

Raising Newton's iteration limit (itl4 = 100) did not move the stops, and a
1 ns largest step got past them at five times the CPU time, as a 1% change
of reltol does, which only moves the numbers. A 1 pF pad on ibias did not
help either, but it stays as the pin's real load.

The NOR now has its hold pMOS next to the output and the a (or b) pMOS at
vdd. hold is the input that arrives last, so this is the usual order, and
on the side that resolved low the stack node already sits at vdd when hold
falls. The start-up case and the tone case then ran through, and the
comparator bench's delay at tt moved from 8.47 to 8.45 ns.

That did not end the stops. With the new order, ``make spectrum
CORNER=ff`` still stopped at 1.285 ms (clock 3290 of 4160, ibias), and the
comparator bench alone at ff, 70 C, 1.08 V stopped 9 ns after a clock edge
(at clk), again just as hold began to fall. In that run the third inverter
of the hold chain (hold3) swings 0.15 V below ground as hold2 falls, from
the channel charge of its 4 um nMOS. A 16 fF gate load on hold3 let that
case through but left the undershoot at 0.14 V, so it is no more a shown
cure than a 0.5 ns largest step, which also lets the case through. Neither
is in the design. The stops stay open: the comparator bench's figures at
that crossing come from the 0.5 ns step (``doc/crossings.rst``), and the
transistor spectrum at ff has no result (``doc/spectrum.rst``).

The comparator's schematic then had wire loads only on clki, a, b, q and
qb. Its other local nets (clkb, the hold chain, the gating NORs' outputs
and stack nodes, the StrongARM's xp, xn and tail, and the SR latch's stack
nodes) now carry estimated wire loads of 0.3 to 1 fF, about 0.1 fF per um
of minimum metal1 over their spans. With them the comparator bench at ff,
70 C, 1.08 V runs through at the bench's own step (``signoff sim
signoff/dialoop.toml comparator --corner ff --at temp=70 --at vdd=1.08``),
where without them it still stops at 51.3 us (node clk). A copy with 1 fF
on hold3 alone also ran through, so this case turns on small changes, and
only a long run shows whether the stop has gone. The clock-to-q delay rose
from 8.45 to 9.04 ns at tt, 10.11 to 10.97 ns at ss and 8.02 to 8.46 ns at
ff, inside the loop's delay budget of 0.1 T.

``make spectrum CORNER=ff`` on commit 9ffb856 then ran all 4160 clocks
(130 minutes on one thread, beside a CI run) and gave 69.39 dB SNDR
(``doc/records/spectrum_ff.txt``). That is one long run past the earlier
stop, not a proof that the stall has gone, so the pending row stays until
``make crossings`` and further long runs have been through with the wire
loads.

Modulator runs stopped at a clock edge
======================================

With the two-stage error amplifiers, three modulator runs stopped with
"timestep too small": sample 11 of the start-up bench at tt (33.4 us), and
the tran runs at ss and ff with the input at -0.5 FS (61.9 us and 6.4 us).
Each stop fell exactly on a rising edge of the bench clock source, and
ngspice named the input pin (inp or inn) as the node that would not
converge. More Newton iterations (itl4 = 100) did not help. A 1% change of
reltol, gmin = 1e-13 or a 1 T shunt on every node each let the runs through,
so the stop is a solver stall at the clock breakpoint and not a circuit
fault. The same runs went through with the first-cut cmfb cells, and 40 runs
of 40 clocks at other inputs went through with both.

The modulator fixture now sets ``rshunt=1e12``, which adds about 1 pA to
each node, so every bench that includes it (tran, start-up, tone and
overload) runs with the shunt. All three runs now complete. The tran figures
at tt moved by less than 0.1 %FS in density and 0.02 uW in power.

The shunt does not cure every stop. One start-up sample at ff (sample 3, in
a mismatch run by hand, since CI runs the start-up samples at tt only) still
stopped at a rising clock edge at 14.6 us, at the bench clock driver's node
clk_b. That is the stall of the long runs, which is left to the clock
driver.

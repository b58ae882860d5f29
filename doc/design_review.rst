Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and worked from the specification and the plan alone. A second reading of
the plan later added two more cases (13 and 14). Each row gives the failing
case, its severity, the fix that is now in the design or the reason for none,
and the bench figure, test or run that covers it. Where the covering part is
not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sum conductances were set to g1/g2 = 1.5 tau2/T (1 M and 3.84 M),
       which moves the loop zero from 0.106 fs to 0.016 fs, so the noise
       transfer function is no longer (1 - z^-1)^2.
     - high
     - Rsum1/Rsum2 = tau2/(1.5 T) = 1.71 with the larger resistor on y1,
       built as 12 and 7 units of one 33.4 k rhigh resistor.
     - ``tran.density_error_pct`` at both DC inputs (rows function_tt and
       density_error). The pulse response of the model against
       (1 - z^-1)^2 comes with the model (pending).
   * - 2
     - With megohm sum resistors the resistors' own capacitance puts 40 to
       85 ns on the sum node, beyond the whole 0.1 T delay budget.
     - high
     - 400 k and 234 k rhigh with a 233 k pull-up, about 90 k and 20 fF at
       the node.
     - ``tran.density_error_pct`` at every corner, and the comparator
       bench's delay from the sum node. The measured sum-node pole feeds the
       model once it is built (pending).
   * - 3
     - With the loads at 45% of the tail the balancing well drop is only 12 to
       70 mV, but a resistively loaded error amplifier balances at half its
       range and leaves 40 to 110 mV of CM error.
     - high
     - A pMOS current source of about 0.45 Ie beside the well resistor, so
       zero error gives about 30 mV of drop and the largest drop stays under
       0.35 V.
     - ``tran.cm1_error_mv`` and ``tran.cm2_error_mv`` at every corner,
       ``startup.cm1_error_mv`` and ``startup.cm2_error_mv`` over the
       mismatch run.
   * - 4
     - The CM load of OTA1 is 2 C1, and the well and sense poles both sit
       below the loop's unity gain, so the CM loop has almost no phase
       margin.
     - high
     - Sense resistors bypassed with small MIM capacitors, the error
       amplifier sized for a well pole above the crossover, loop gain read by
       Tian's method at the well.
     - ``cm_loop.pm1_deg`` and ``cm_loop.pm2_deg`` at both temperature and
       supply ends, and the start-up rows.
   * - 5
     - An integrator has no DC feedback, so .ac and .noise linearise a
       saturated OTA.
     - medium
     - A 1 GH bench inductor across each integrating capacitor.
     - The operating-point check of ``ota1_ac``, ``ota2_ac``, ``cm_loop`` and
       ``noise``, which fails the bench before any figure is read.
   * - 6
     - y1 clips OTA1 at ff with C1 = 8 pF.
     - medium
     - C1 raised, first to 20 pF and then to 33 pF (case 13).
     - The smallest pair VDS printed by ``tran``, and the crossing run at ff,
       70 C, 1.08 V.
   * - 7
     - OTA2's input CM is OTA1's output CM, which may sit 30 mV low, leaving
       OTA2's tail no margin at ss, 1.08 V, 0 C.
     - medium
     - Both integrators' virtual grounds and the error amplifiers' inputs are
       lifted to about 0.56 VDD.
     - ``tran.tail1_margin_mv`` and ``tran.tail2_margin_mv`` at every corner
       and over the mismatch run. The run with OTA1's CM forced 30 mV low is
       not built yet (pending).
   * - 8
     - The pull-ups raise OTA1's noise gain to about 2, which eats most of the
       noise margin.
     - low
     - OTA1 sized for about 6 uV at its own input.
     - ``noise.vin_uvrms`` at both temperature and supply ends.
   * - 9
     - Read as planned, the AC bench takes the integrator's loop gain (which
       crosses unity twice) as the OTA's gain.
     - medium
     - The gain is the OTA's own output over its own input between 100 Hz
       and 1 kHz, and GBW and phase margin come from the last falling
       crossing above 1 MHz.
     - ``ota1_ac`` and ``ota2_ac`` figures, and the loop-gain reader's
       tcltest case with two crossings.
   * - 10
     - The bench inductor ties each virtual ground to an output at VDD/2,
       which removes the lift, so AC figures are read at another operating
       point.
     - medium
     - A DC source equal to the lift in series with each bench inductor, and
       a check of the virtual grounds and the well.
     - The operating-point checks of the AC and noise benches.
   * - 11
     - The static DAC current unbalances OTA1's pair in the noise bench.
     - low
     - The DC input cancels the static DAC current, and the bench checks the
       pair currents within 2%.
     - The noise bench's operating-point check.
   * - 12
     - "vin_fs x FS/2" read as a differential input gives u = 0.25.
     - low
     - The input is set per pin, inp = VDD/2 + vin_fs FS/2 and
       inn = VDD/2 - vin_fs FS/2.
     - function_tt, the tran bench's check of its applied pins against the
       input wrapper, and the wrapper's tcltest case.
   * - 13
     - At ff, 1.32 V, 70 C and a -6 dBFS tone, y1 swings an output of OTA1
       down to about 0.47 V with the pair's sources near 0.44 V, so the pair
       leaves saturation. DC benches and balanced AC benches never show it.
     - medium
     - C1 raised to 33 pF a side, which keeps the y1 peak near 0.12 V.
     - The smallest pair VDS printed by ``tran``. A transistor run with a
       -6 dBFS tone at ff, 70 C is not built yet (pending).
   * - 14
     - A density error printed as 100 x the density difference reads half
       the error referred to the defined full scale, so a 3% error passes the
       2% limit.
     - medium
     - ``density_error_pct`` = 100 x abs(2 d - 1 - vin_fs), and the model
       agreement uses 200 x the density difference.
     - The density measurement's tcltest cases (a density of 0.76 against
       vin_fs = 0.5 must give exactly 2.0).

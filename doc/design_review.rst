Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and worked from the specification and the plan alone (findings 1 to 12).
A second reading of the plan added two more cases (13 and 14). The first
transistor cut then changed the plan in three places: the virtual grounds
are pulled down to 0.46 VDD instead of lifted to 0.56 VDD, each OTA has a
cross-coupled pair for gain, and C1 is 33 pF. Those changes were reviewed
the same way, by reading and arithmetic (findings 15 to 18).

Each row gives the failing case, its severity, the fix that is now in the
design or the reason for none, and the bench figure, test or run that covers
it. Where the covering part is not built yet, the row says so and the part
stands in ``signoff/pending``.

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
     - The plan lifted the virtual grounds to 0.56 VDD. The kit's lv nMOS
       needs only 0.18 V of VGS at ff, 70 C, so the lift would push the pair
       out of saturation there. The virtual grounds are set by the input and
       DAC resistors against pull-downs (0.46 VDD), and the pairs are sized
       for 86 mV of tail margin at ss, 1.08 V, 0 C.
     - ``tran.tail1_margin_mv`` and ``tran.tail2_margin_mv`` at every corner
       and over the mismatch run. The run with OTA1's CM forced 30 mV low is
       not built yet (pending).
   * - 8
     - The pull-ups raise OTA1's noise gain to about 2, which eats most of the
       noise margin.
     - low
     - OTA1 sized for about 6 uV at its own input. With pull-downs in place
       of the pull-ups the added noise gain is Rin/Rpd = 0.15.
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
     - A DC source in series with each bench inductor, set from the operating
       point to the offset between the virtual-ground level and mid-supply,
       and a check of the virtual grounds and the well.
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
     - C1 raised to 33 pF a side, which keeps the y1 peak near 0.12 V, and the
       virtual grounds lowered to 0.46 VDD (finding 7).
     - The ``tone`` bench, a -6.02 dBFS tone on transistors at ff, 1.32 V,
       70 C, which prints the smallest VDS of each pair.
   * - 14
     - A density error printed as 100 x the density difference reads half
       the error referred to the defined full scale, so a 3% error passes the
       2% limit.
     - medium
     - ``density_error_pct`` = 100 x abs(2 d - 1 - vin_fs), and the model
       agreement uses 200 x the density difference.
     - The density measurement's tcltest cases (a density of 0.76 against
       vin_fs = 0.5 must give exactly 2.0).
   * - 15
     - The cross-coupled pair that boosts OTA1's gain is a differential pair
       with a 1 uA tail, driven by y1 itself. At the y1 swing of a -6 dBFS
       tone (130 to 240 mV differential) it saturates, so OTA1 spends part of
       each period at its unboosted 27 to 29 dB and adds an error current of
       up to 0.5 uA a side that is not noise-shaped. The small-signal gain row
       and the DC density rows cannot see it.
     - high
     - Not fixed yet. Degenerating the cross pair and raising its tail keeps
       it linear to the real swing; the model must carry OTA1's large-signal
       transfer.
     - The SNDR of the model with OTA1's measured large-signal transfer, and
       a long transistor run with a tone outside CI (both pending).
   * - 16
     - The sum pull-ups inject about 1 uA into each y2 node (0.6 uA into y1),
       which tracks rhigh and VDD while OTA2's tail does not. With rhigh at
       its ends and a low CM loop gain, OTA2's CM error can pass 30 mV at a
       passives-against-transistors crossing.
     - medium
     - Not fixed yet. OTA2's load count may be re-centred on the real
       injection, or its load reference made to track rhigh.
     - ``tran.cm2_error_mv`` (20.9 mV at ff) and the crossing runs with the
       resistors and transistors at opposite corners (pending).
   * - 17
     - The cross pair cancels about 90% of OTA1's output conductance at its
       high-gain corner, so mismatch in its tail can make the net conductance
       negative. In the loop that is harmless, but the AC bench would then
       settle on an unstable balance and report a large, passing gain.
     - low
     - Not fixed yet. Hold the cross pair's gm to about 0.6 of the lowest
       positive conductance, and have ota1_ac check that the OTA's own gain
       is inverting at 100 Hz.
     - ``ota1_ac`` over the mismatch run (pending).
   * - 18
     - The deepest well drop is (Ie - Ic) R = 0.30 V nominal, but with the
       error amplifiers' tails 15% high and R at its high corner it reaches
       about 0.36 to 0.40 V in start-up or overload, beyond the 0.35 V limit.
     - low
     - Not fixed yet. A larger current source beside R, or a clamp.
     - The start-up bench prints the deepest well drop after the ramp
       (``well1_drop_peak_mv``, ``well2_drop_peak_mv``).

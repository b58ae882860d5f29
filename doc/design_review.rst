Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and worked from the specification and the plan alone (findings 1 to 12).
A second reading of the plan added two more cases (13 and 14). The first
transistor cut then changed the plan in three places: the virtual grounds
are pulled down to 0.46 VDD instead of lifted to 0.56 VDD, each OTA has a
cross-coupled pair for gain, and C1 is 33 pF. Those changes were reviewed
the same way, by reading and arithmetic (findings 15 to 18). The whole
transistor modulator then met cases that no block bench showed, from a tone
run, the CM loops' gain and the retiming of the comparator (findings 19 to
25). Once the core was drawn, a review that had no part in the design read
the changed blocks, the layout scripts and the benches against the
specification, and ran the block benches at the corners, at the passive
crossings and over the mismatch run (findings 26 to 31).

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
     - Rsum1/Rsum2 = tau2/(1.5 T) = 1.71 with the larger resistor on y1, built
       as 12 and 7 units of one 33.4 k rhigh resistor.
     - ``tran.density_error_pct`` at both DC inputs (rows function_tt and
       density_error), the row model_pulse_response (missed at tt and ss
       because of the zero resistor, pending), and the planted fault of a
       seven-unit Rsum1, which the model's SNDR row catches.
   * - 2
     - With megohm sum resistors the resistors' own capacitance puts 40 to 85
       ns on the sum node, beyond the whole 0.1 T delay budget.
     - high
     - 400 k and 234 k rhigh with a 233 k pull-up, about 90 k and 20 fF at the
       node.
     - ``tran.density_error_pct`` at every corner, and the comparator bench's
       delay from the sum node. The measured sum-node pole feeds the model once
       it is built (pending).
   * - 3
     - With the loads at 45% of the tail the balancing well drop is only 12 to
       70 mV, but a resistively loaded error amplifier balances at half its
       range and leaves 40 to 110 mV of CM error.
     - high
     - A two-stage error amplifier: a pMOS pair into stacked nMOS mirrors, then
       an nMOS pair that steers a fixed tail between VDD and the well resistor.
       The CM loop gain at 100 Hz is above 800 at every corner and end, so the
       CM error no longer depends on where the balance falls in the well's
       range.
     - ``tran.cm1_error_mv`` and ``tran.cm2_error_mv`` at every corner,
       ``startup.cm1_error_mv`` and ``startup.cm2_error_mv`` over the mismatch
       run at tt, and ``cm_op.cm1_error_mv`` and ``cm_op.cm2_error_mv`` over 20
       samples at ss and ff, 70 C (rows ota1_cm_mc_hot, ota2_cm_mc_hot).
   * - 4
     - The CM load of OTA1 is 2 C1, and the well and sense poles both sit below
       the loop's unity gain, so the CM loop has almost no phase margin.
     - high
     - Sense resistors bypassed with MIM capacitors. The error amplifier's
       first stage sets the dominant pole (1.2 pF with a 100 k zero resistor in
       cmfb1, 3.5 pF with about 35 k in cmfb2, whose well carries OTA2's larger
       loads), and a short second-stage pair keeps the mirror pole above 2 MHz.
       The loop gain is read by Tian's method at the well.
     - ``cm_loop.pm1_deg`` and ``cm_loop.pm2_deg`` at both temperature and
       supply ends (70 and 78 deg at the worst case), and the start-up rows.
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
     - The plan lifted the virtual grounds to 0.56 VDD. The kit's lv nMOS needs
       only 0.18 V of VGS at ff, 70 C, so the lift would push the pair out of
       saturation there. The virtual grounds are set by the input and DAC
       resistors against pull-downs (0.46 VDD), and the pairs are sized for 86
       mV of tail margin at ss, 1.08 V, 0 C.
     - ``tran.tail1_margin_mv`` and ``tran.tail2_margin_mv`` at every corner
       and over the mismatch run, and ``cm_low.tail2_margin_mv`` with OTA1's CM
       forced low (row ota2_tail_cm1_low).
   * - 8
     - The pull-ups raise OTA1's noise gain to about 2, which eats most of the
       noise margin.
     - low
     - OTA1 sized for about 6 uV at its own input. With pull-downs in place of
       the pull-ups the added noise gain is Rin/Rpd = 0.15.
     - ``noise.vin_uvrms`` at both temperature and supply ends.
   * - 9
     - Read as planned, the AC bench takes the integrator's loop gain (which
       crosses unity twice) as the OTA's gain.
     - medium
     - The gain is the OTA's own output over its own input between 100 Hz and 1
       kHz, and GBW and phase margin come from the last falling crossing above
       1 MHz.
     - ``ota1_ac`` and ``ota2_ac`` figures, and the loop-gain reader's tcltest
       case with two crossings.
   * - 10
     - The bench inductor ties each virtual ground to an output at VDD/2, which
       removes the lift, so AC figures are read at another operating point.
     - medium
     - A DC source in series with each bench inductor, set from the operating
       point to the offset between the virtual-ground level and mid-supply, and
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
     - The input is set per pin, inp = VDD/2 + vin_fs FS/2 and inn = VDD/2 -
       vin_fs FS/2.
     - function_tt, the tran bench's check of its applied pins against the
       input wrapper, and the wrapper's tcltest case.
   * - 13
     - At ff, 1.32 V, 70 C and a -6 dBFS tone, y1 swings an output of OTA1 down
       to about 0.47 V with the pair's sources near 0.44 V, so the pair leaves
       saturation. DC benches and balanced AC benches never show it.
     - medium
     - C1 raised to 33 pF a side, which keeps the y1 peak near 0.12 V, and the
       virtual grounds lowered to 0.46 VDD (finding 7).
     - The ``tone`` bench, a -6.02 dBFS tone on transistors at ff, 1.32 V, 70
       C, which prints the smallest VDS of each pair.
   * - 14
     - A density error printed as 100 x the density difference reads half the
       error referred to the defined full scale, so a 3% error passes the 2%
       limit.
     - medium
     - ``density_error_pct`` = 100 x abs(2 d - 1 - vin_fs), and the model
       agreement uses 200 x the density difference.
     - The density measurement's tcltest cases (a density of 0.76 against
       vin_fs = 0.5 must give exactly 2.0).
   * - 15
     - The cross-coupled pair that boosts OTA1's gain is a differential pair
       with a 1 uA tail, driven by y1 itself. At the y1 swing of a -6 dBFS tone
       (130 to 240 mV differential) it saturates, so OTA1 spends part of each
       period at its unboosted 27 to 29 dB and adds an error current of up to
       0.5 uA a side that is not noise-shaped. The small-signal gain row and
       the DC density rows cannot see it.
     - high
     - The cross pair is degenerated by rhigh between its sources and fed by
       two 3 uA sinks, so it cancels only about half of the output conductance
       and stays linear over the y1 swing. The zero resistors of finding 19
       bring the y1 peak back to the ideal loop's, and C1 is 49 pF, so y1 peaks
       at 123 mV at ff.
     - ``ota1_swing.compression_db``, OTA1's own gain at rest against its gain
       at the steady y1 peak (150 mV at 1.32 V, scaled with VDD), at most 1 dB
       at every corner and end (row ota1_compression, 0.74 dB at ff, 70 C, 1.32
       V), and the transistor spectrum (``make spectrum``).
   * - 16
     - The sum pull-ups inject about 1 uA into each y2 node (0.6 uA into y1),
       which tracks rhigh and VDD while OTA2's tail does not. With rhigh at its
       ends and a low CM loop gain, OTA2's CM error can pass 30 mV at a
       passives-against-transistors crossing.
     - medium
     - The CM loops now have a DC gain above 800, so the sum path's injection
       into y1 and y2 moves the well and not the CM.
     - ``tran.cm2_error_mv`` at every corner (under 0.1 mV) and the crossing
       runs with the passives and transistors at opposite corners
       (``doc/crossings.rst``).
   * - 17
     - The cross pair cancels about 90% of OTA1's output conductance at its
       high-gain corner, so mismatch in its tail can make the net conductance
       negative. In the loop that is harmless, but the AC bench would then
       settle on an unstable balance and report a large, passing gain.
     - low
     - The degenerated cross pair cancels about half of the output conductance.
       ota1_ac fails a run whose gain at 100 Hz is not inverting.
     - ``ota1_ac.gain_db`` over 20 mismatch samples at tt (row ota1_gain_mc,
       33.4 dB at the worst sample) with the sign check in the bench.
   * - 18
     - The deepest well drop is (Ie - Ic) R = 0.30 V nominal, but with the
       error amplifiers' tails 15% high and R at its high corner it reaches
       about 0.36 to 0.40 V in start-up or overload, beyond the 0.35 V limit.
     - low
     - The second stage of each error amplifier steers a fixed tail (4 and 2
       uA) into R (51 k and 103 k rppd), so the deepest drop is the tail
       current times R whatever the first stage does. The tail copies the bias
       diode at the same VDS.
     - ``cm_loop.well1_drop_limit_mv`` and ``well2_drop_limit_mv`` with each
       amplifier driven to its limit (rows ota1_well_limit, ota2_well_limit,
       291 mV at the worst case), ``startup`` and ``overload`` deepest drops at
       both temperature ends.
   * - 19
     - A -6.02 dBFS tone on the whole modulator at tt gave 61.3 dB SNDR and
       -62.5 dBc HD3 against 71.2 dB for the ideal loop; the transistor
       bitstream changed state on 31% of the clocks against 59%.
     - high
     - Two causes were found. The single-stage OTA passes the integrator's
       input current to its output through C1, a zero at gm/C1 near 1.3 MHz, so
       the comparator saw its own last bit with a weight of 0.3 to 0.45
       (``doc/failures/integrator-feedthrough.rst``). About 5 k of rppd (1/gm
       at ff, 70 C) now sits in series with C1 on each side. OTA1's plain cross
       pair lost 9 to 18 dB of gain at a 200 mV y1; it is now degenerated
       (finding 15), and C1 is 49 pF.
     - ``make spectrum CORNER=ss``, recorded in ``doc/spectrum.rst`` (67.9 dB
       SNDR and -74.8 dBc HD3 at ss against 68.4 dB for the ideal loop's
       record, before ota1 and cmfb1 were drawn; 75.3 dB and -77.5 dBc on
       the final design with the core extracted), and row ota1_compression.
       tt gives 70.2 dB and ff 69.4 dB (HD3 -73.3 dBc, the ff record on
       the comparator with its wire loads), ``doc/records/``.
   * - 20
     - The CM loops' DC gain was 2 to 15, so the CM error was set by open-loop
       balance and would pass 30 mV in some mismatch samples at the hot
       corners.
     - high
     - The two-stage error amplifier of finding 3, with a loop gain of 800 or
       more at 100 Hz at every corner and end.
     - ``cm_loop.gain1`` and ``cm_loop.gain2`` at both temperature and supply
       ends (rows cm1_gain, cm2_gain), and the CM rows over 20 samples at ss
       and ff, 70 C, from ``cm_op``.
   * - 21
     - Clock to bit at ss followed the comparator's overdrive (1.9 to 3.4 ns,
       sigma near 0.2 ns), and the NRZ DAC's timing error is not shaped.
     - medium
     - The SR latch's set inputs are NOR gates that also take a hold signal,
       the clock delayed by a chain of long inverters (9.0 ns at tt, 11 ns at
       ss, with the local nets' wire loads). The latch changes at that fixed time, after the StrongARM has
       resolved, and keeps the NOR latch's mirrored legs. The loop delay stays
       under 0.03 T.
     - ``tran.dac_delay_sigma_ps`` at both DC inputs at every corner (row
       dac_timing, at most 50 ps; 2 to 3 ps at tt), and the comparator bench's
       delay at 10 uV, 1 mV and 20 mV of overdrive.
   * - 22
     - The tone rows read the start-up recovery: .ic pinned y1 and y2 but not
       the virtual grounds, and every minimum fell at clocks 32 to 37. The
       comparator's offset, which shifts y2, was in no row.
     - medium
     - The tone bench starts from a reset state with the virtual grounds pinned
       too, reads its window from clock 64 and fails a run whose minimum falls
       in the window's first 4 clocks. It adds cases with 20 mV on one
       comparator input either way, as a threshold shift of the input device.
     - Rows ota1_pair_tone and ota2_pair_tone at ff with the comparator offset
       at -20, 0 and +20 mV (202 and 216 mV of drain room at the worst case).
   * - 23
     - OTA2's gain with its loads was 22.4 to 27.8 dB, which put integ2's leak
       pole near 15 kHz at ff.
     - low
     - OTA2 has a 9 uA tail, an 18/3 um pair and a cross pair degenerated by
       260 k of rhigh, whose sinks carry rhigh in their sources so its current
       follows the rhigh loads over corners and temperature. The gain is 33.6
       to 37.0 dB at every corner and end; the leak pole sits near 3.8 kHz at
       ff. A cascode does not fit the pair's drain room at ff.
     - Row ota2_gain (``ota2_ac.gain_db`` at least 30 dB at every corner and
       end). ota2_ac fails a gain that is not inverting at 100 Hz and prints
       the gain at +/-60 mV of y2.
   * - 24
     - A long tone run stopped with 'timestep too small' at the bench clock
       node clk_a; later runs stopped the same way at inp, clk_b and ibias, the
       nodes where a bench source meets the circuit.
     - low
     - The fixture gives clk_a a 0.5 pF pad load and each input pin 1 pF, and
       runs with a 1 T shunt on every node and a gmin of 10 pS. None of it is
       in the IP.
     - The tran, start-up and tone benches of CI. Later stops at the
       comparator's hold release are finding 27 and stand in
       ``signoff/pending``.
   * - 25
     - At the benches' options an ideal loop built of ideal elements seemed to
       give only 68.1 dB against 71.2 dB for the discrete loop, so no
       transistor spectrum could show 66 dB with margin.
     - high
     - Those figures were single records, which scatter by about 1.8 dB. Over
       64 tone phases the ideal fixture comes within 0.3 dB of the
       discrete-time loop (69.2 against 69.5 dB) with gear, reltol=1e-4 and a
       10 ns largest step, which the spectrum decks use.
     - ``make spectrum`` prints the ideal fixture's figures beside the
       transistors' at the same corner and options; ``doc/spectrum.rst`` holds
       the table of settings.
   * - 26
     - With OTA1 drawn and extracted, the cm_low bench still read OTA1's tail
       by its schematic device name and stopped, so row ota2_tail_cm1_low had
       no value.
     - high
     - cm_low reads the tail's VDSAT from the fixture's sensing copy, as the
       other benches do. The figures are unchanged (63.6 mV at ss, 0 C,
       1.08 V).
     - Row ota2_tail_cm1_low at the four ss ends.
   * - 27
     - The tone bench at ff with the comparator centred stopped with
       'timestep too small' 8 ns after a rising clock edge, where the
       retimed comparator's hold falls, so the tone rows had no value.
     - high
     - The gating NOR gates have their hold pMOS next to the output, so the
       stack node on the side that resolved is at vdd when hold falls
       (``doc/failures/hold-release-timestep.rst``). The tone and start-up
       cases then ran through, but the spectrum at ff and the comparator
       bench at ff, 70 C, 1.08 V still stopped there, so the stop stays open
       in ``signoff/pending``.
     - Rows ota1_pair_tone and ota2_pair_tone at ff and the start-up rows.
       The tone bench's window also had to move off the tone's peak
       (``doc/failures/tone-window-peak.rst``).
   * - 28
     - The planted fault that swaps cmfb1's sense and reference gates patched
       only the schematic, but the benches simulate cmfb1 as extracted from
       its layout, so the fault no longer reached the simulation.
     - medium
     - The patch swaps the two gate nets in ``layout/cmfb1.tcl`` as well, and
       the fault rebuilds cmfb1's GDS. LVS still matches, and ota1_startup
       fails (37 us against at most 10 us at tt).
     - The fault run of ``signoff run signoff/dialoop.toml``.
   * - 29
     - integ1_ac read OTA1's gain as a magnitude, so a cross pair that
       cancels more than the output conductance would pass.
     - low
     - integ1_ac stops when the real part of the gain at 100 Hz is not
       positive, as ota1_ac does (59.9 at tt, 0 C, 1.08 V).
     - Row ota1_gain of the core.
   * - 30
     - At the passive crossings OTA1's gain is 32.64 dB (ff transistors, wcs
       passives, 70 C, 1.32 V) and the well drop at the error amplifier's limit
       303.5 mV, below the house aim of 3 dB and 20% margin.
     - low
     - None; every row is met there. The crossings are recorded with their
       margins.
     - ``make crossings``, ``doc/crossings.rst``.
   * - 31
     - Comments and documents gave stale figures: the hold delay, the
       comparator's clock to q, the CM loop's phase margin, the tone rows,
       and integ1_rc's plate count and area.
     - low
     - Brought up to the current cells and layout.
     - The README's results table and ``doc/layout.rst``, each figure with its
       run.

CI over its aim of 30 minutes
=============================

The clean-clone CI run of commit 7ad7bdf took 65 minutes on 8 cores
(409 CPU minutes), against the DIALOOP specification's aim of 30 (its
section on CI). Single runs, one thread each with eight side by side, at
tt unless named (``signoff sim signoff/dialoop.toml BENCH -j 1 --corner
... --at ...``):

.. list-table::
   :header-rows: 1

   * - Bench
     - One run
     - Runs in CI
   * - tran (288 clocks)
     - 592 s
     - 6
   * - agree (blocks, model, then the tran deck)
     - 660 s
     - 6
   * - tone (320 clocks, ff)
     - 676 s
     - 3
   * - startup (100 clocks)
     - 218 s
     - 26, and the planted CM fault's runs
   * - overload (40 clocks)
     - 87 s
     - 6
   * - ota1_ac, ota2_ac, cm_loop, ota1_swing, cm_low, noise (two supplies)
     - 21 to 52 s
     - 12 each (ota1_ac 32, cm_low 4)

The modulator's transients take about 300 of the 409 minutes. The same
tran run on the schematics (``--schematic``) took 265 s, so the extracted
leaves make a transient 2.2 times slower: Magic extracts every finger as
its own device, and ota1 and cmfb1 have about 100 devices each against
about 20 instances with ``ng`` in their schematics. On a 64-clock copy of
the tran deck at tt (sparse solver, gear, reltol 1e-4, 2 ns step: 114 s),
KLU took 103 s, trap 104 s, reltol 2e-4 96 s, and no largest step 145 s.
None of these is worth a tolerance that the rows were met at.

Two changes were made.

- The start-up bench runs 64 clocks instead of 100 and reads its CM,
  well and tail figures over clocks 44 to 64 instead of 80 to 100. In one
  run of all 20 mismatch samples at tt with both windows measured, the
  two windows agreed within 0.05 mV in CM, 0.5 mV in well drop (the early
  window the larger) and 0.3 mV in tail margin. The settling and peak
  figures do not depend on the window, and a loop that never settles still
  gives the whole run after the ramp, 23 us against the 10 us limit. The
  run at tt, 27 C takes 24,571 time points against 38,667.
- The AC and DC benches of the integrators (ota1_ac, ota2_ac, cm_loop,
  ota1_swing, cm_low, cm_op) set ``.options klu noopiter`` and the noise
  bench ``noopiter``, as the model's block benches already did. At tt
  their runs took 14 to 20 s instead of 35 to 52 s (noise 10 against
  21 s), and every row printed the same figure to five digits (cm_low
  66.82856 against 66.82859 mV; cm_op at ss over two samples to 0.01 uV).

The agreement bench has to run the tran deck itself, because each bench
runs on its own and the rows of both are locked, so the six transistor
transients of tran appear twice.

With both changes, ``.ci/run`` on a clean clone of commit 4066cb8 with an
empty HOME took 44 minutes (2626 s) and passed: the spec check of the
modulator took 2207 s, its planted faults, which signoff runs after every
other check, 380 s, and the drawn core under a minute. The aim is still
missed by 14 minutes. By an estimate from the single runs above, about 255
CPU minutes remain in the modulator's transients, so 30 minutes on 8 cores
needs cheaper transients of the extracted leaves, for example ota1 and
cmfb1 drawn with fewer and wider fingers; that is a change of the layout
that has not been made.

The next CI run, of commit 9ffb856 (the comparator with its wire loads),
took 49 minutes (2963 s, spec check 2520 s, faults 407 s) with the ff
transistor spectrum running on two more threads beside it, so it is no
measure of CI alone.

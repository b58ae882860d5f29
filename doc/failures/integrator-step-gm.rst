OTA1's transconductance fitted from the loop gain
=================================================

With the ss parameters the model gave 67.6 dB SNDR and -70.9 dBc HD3 on a
4096-point tone (-6.02 dBFS at bin 7, 64 settling clocks, no noise), where
the extracted transistor spectrum at ss gave 75.3 dB and -77.5 dBc
(``doc/spectrum.rst``). Putting the ss passives into the ideal set moved the
model's HD3 little, and adding OTA1's measured gain, GBW, margin, virtual
ground capacitance and zero resistor moved it to -71 dBc, so we looked at
the first integrator.

The model used to find gm1 and its output capacitance from gbw1_hz and
pm1_deg, on a network whose only second pole is the zero resistor against
the virtual ground. That fit gave 362 uS at ss and 384 uS at tt. A copy of
the input pair at the extracted bench's operating point gives 269 uS at ss,
so the fit had put into gm what the real loop gain owes to poles and delay
that the network does not have. The zero resistor is set against 1/gm, and
the step it leaves in y1 weighs (Rz - 1/gm) C1/T, so a gm 35% high nearly
doubled that weight.

``benches/model_step.sp`` now measures the weight on the transistors, with
one clock of DAC pulse through the real driver into the extracted
integrator and its loads. The model fits gm1 to that weight and the output
capacitance to the unity crossing at gbw1_hz, and leaves the margin to its
network.

.. list-table::
   :header-rows: 1

   * - Step weight
     - tt
     - ss
   * - extracted transistors, ``make blocks``
     - 0.143
     - 0.221
   * - model, fit to gbw1_hz and pm1_deg
     - 0.312
     - 0.391
   * - model, fit to integ1_step
     - 0.134
     - 0.211

The model's weights come from ``tclsh scripts/model.tcl integrator``, which
reads them as the bench does. They fall short of the transistors' by
about 0.01 at every weight, 4% at ss and 7% at tt. At ff, where the
transistors give 0.055 and the model 0.045, the same 0.01 is 18%. We have
not tracked down that offset. The fit leaves out the movement of the
virtual ground, and one output pole does not follow all of the real
integrator's settling. The fitted model's phase margin is 77 to 79 degrees against the
measured 70 to 71.

Model figures before and after the new fit, from the parameter files of
``make blocks`` (the tone as in ``doc/model.rst``, the rest from
``scripts/model.tcl sndr``, ``pulse`` and ``density -vin_fs 0.5``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - 4096-point tone, SNDR, HD3
     - 70.3 dB, -73.6 dBc
     - 73.2 dB, -78.2 dBc
     - 67.6 dB, -70.9 dBc
     - 71.1 dB, -77.8 dBc
   * - sndr_db, hd3_dbc
     - 69.3 dB, -86.3 dBc
     - 70.3 dB, -79.3 dBc
     - 66.4 dB, -69.9 dBc
     - 68.4 dB, -80.7 dBc
   * - dr_db
     - 79.7 dB
     - 80.8 dB
     - 82.5 dB
     - 85.6 dB
   * - tap_error_pct
     - 28.8
     - 12.0
     - 45.7
     - 28.3
   * - density_error_pct at +0.5, -0.5
     - 0.085, 0.097
     - 0.097, 0.097
     - 0.133, 0.121
     - 0.133, 0.121

The 64k HD3 at tt got worse by 7 dB while the 4096-point one improved,
so that figure is not settled by this change alone.

With the new fit the 4096-point ss tone gives 71.1 dB SNDR and -77.8 dBc
HD3, against 75.3 dB and -77.5 dBc for the transistors. HD3 now agrees, and
the model's SNDR stays below the transistors', whose record is short and
has no noise. Nothing in the circuit was changed for this note.

Transistor spectrum
===================

``make spectrum`` runs the whole modulator on transistors with a -6.02 dBFS
tone and takes the spectrum of its bitstream. Beside it, the same deck runs
an ideal loop of the same resistors and capacitors, which shows how much the
transient itself costs, and the ideal discrete-time loop gives the yardstick
that both are held to. None of this is in CI, and no row of the
specification judges it; the SNDR row belongs to the model.

Bench
-----

``benches/spectrum.sp`` and ``benches/spectrum_floor.sp`` differ only in
the fixture that they include. The transistor deck includes the shared
modulator fixture of the tran, start-up and tone benches, and the floor deck
includes ``benches/ideal_modulator.spice``. Both take the tone, the supplies,
the run length and the integration settings from
``benches/spectrum_run.spice``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Tone
     - u = 0.5 (0.5 FS/2 a pin, FS = 0.75 VDD), at fs 7/4096 = 4.375 kHz
   * - Run
     - 64 settling clocks, then 4096 analysed, from integrators reset to
       mid-supply
   * - Integration
     - gear, reltol=1e-4, 10 ns largest step (parameters ``rel_tol``,
       ``abs_tol``, ``volt_tol``, ``charge_tol``, ``max_step``)
   * - Saved
     - time, v(clk) and v(bit), written with 12 digits
   * - Tone phase
     - parameter ``phase`` in degrees, 0 by default

The ideal loop has the IP's values (Rin 135 k, Rdac 180 k, R2 500 k, C2
2 pF, Rsum1 400 k, Rsum2 233 k, Rpus 233 k) around VCVS
amplifiers with a gain of 10^6, a flop behind a threshold at zero on the sum
node, and a two-level DAC of dac_bridge outputs. It keeps the first cut's C1
of 33 pF and has no zero resistors. The IP's C1 is 49.7 pF a side, but
with ideal amplifiers and a threshold at zero the scale of C1 moves y1, y2
and the sum node together and leaves every bit as it is. The zero
resistors cancel the feedthrough of a finite gm, which the ideal amplifiers
do not have. The XSPICE parts keep their
1 ns delays, so the DAC edges are centred 2.0 ns after clk crosses
mid-supply. The transistor loop's comparator now holds its decision for a
fixed delay, and its bit follows clk by about 8.5 ns at tt (8.0 ns at ff,
10.1 ns at ss), so the floor's loop delay is 6.5 ns (1.7% of T) shorter
than the transistors'. Those delays are of the comparator before its
local nets carried wire loads, which the tt and ss records were run on;
with them the comparator bench gives 9.0 ns at tt, 8.5 ns at ff and
11.0 ns at ss. The flop runs
from a d_pwm clock that crosses together with clk, because a threshold on
clk would put up to a time step of jitter on the DAC edges.

Measurement
-----------

``scripts/spectrum.tcl`` samples the bit at each falling clock edge, as the
density measurement does, drops the 64 settling clocks and maps the next
4096 bits to +1 and -1. A periodic 4-term Blackman-Harris window puts a
coherent tone into exactly seven bins. The band runs from bin 4 (bins 0 to
3 hold the window's DC) to bin 32 (20 kHz, fs/128), so the tone occupies
bins 4 to 10, HD2 bins 11 to 17 and HD3 bins 18 to 24.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - sndr_db
     - tone over every other in-band bin
   * - snr_db
     - the same without the HD2 and HD3 bins
   * - hd2_dbc, hd3_dbc
     - each harmonic's seven bins over the tone
   * - sfdr_db
     - tone over the largest other in-band component, taken as its peak bin
       and three on either side
   * - signal_dbfs
     - tone level against a full-scale sine (-6.02 dBFS for u = 0.5)
   * - density
     - share of ones over the 4096 analysed clocks

The same procedure takes a plain file of bits, one a line, as the model
writes them. ``tclsh scripts/spectrum.tcl reference -phases K`` runs the
ideal discrete-time loop (two delaying integrators, gains 2 and 1 into a
sign quantiser, NTF = (1 - z^-1)^2) with the same tone and analysis.

Scatter of one record
---------------------

One record of 4096 clocks leaves 22 noise bins in band, and most of the
noise sits in the top few. A single record's SNDR therefore scatters
widely. The discrete-time loop alone gives 64.9 to 75.6 dB over 64 tone
phases, with a deviation of 1.8 dB and a power mean of 69.5 dB. Any change
of settings, fixture or corner moves the bits and draws another record. The
floor is therefore compared as a power mean over tone phases, and a single
SNDR of either deck is known to about 2 dB unless distortion dominates it.
Several waveforms or phases given to ``scripts/spectrum.tcl`` give the power
means and the scatter.

Floor of the transient
----------------------

Each setting ran the floor deck at 64 tone phases over half a tone period,
one thread, for example:

::

   P=$(tclsh <<< 'puts [join [lmap k [lsearch -all [lrepeat 64 x] x] {expr {180.0*$k/64}}] ,]')
   signoff sim signoff/dialoop.toml spectrum_floor --corner tt -j 1 \
       --at phase=$P --at rel_tol=1e-4 --at max_step=10n
   tclsh scripts/spectrum.tcl wave \
       build/signoff/dialoop.sim.spectrum_floor/spec/spectrum_floor/*/spectrum.txt -vdd 1.2
   tclsh scripts/spectrum.tcl reference -phases 64

The discrete-time loop gives 69.52 dB over the same 64 phases. The CPU
time is that of 200 clocks of the transistor deck at tt on one thread
(``time signoff sim CONFIG BENCH --corner tt --at run_clocks=200 ...``, with
a copy of the spectrum bench that has no post script).

.. list-table::
   :header-rows: 1

   * - gear settings
     - Floor SNDR, 64 phases
     - Against the discrete-time loop
     - Transistors, 200 clocks
   * - reltol=1e-4, 2 ns
     - 69.46 dB
     - -0.06 dB
     - 105 s
   * - reltol=1e-4, 5 ns
     - 69.61 dB
     - +0.09 dB
     - 86 s
   * - reltol=1e-4, 10 ns (chosen)
     - 69.22 dB
     - -0.30 dB
     - 73 s
   * - reltol=1e-5, 2 ns
     - 68.82 dB (63 phases)
     - -0.70 dB
     - not run
   * - reltol=1e-6, 2 ns
     - 69.28 dB
     - -0.24 dB
     - not run
   * - reltol=1e-3, 2 ns
     - not run
     -
     - 66 s
   * - reltol=1e-3, 10 ns
     - 69.64 dB
     - +0.12 dB
     - 40 s, but the full run stopped
   * - reltol=1e-3, 20 ns
     - 69.18 dB
     - -0.34 dB
     - 36 s
   * - reltol=1e-3, 40 ns
     - 67.10 dB
     - -2.42 dB
     - 37 s

abstol, vntol and chgtol were left at ngspice's defaults (1e-12, 1e-6,
1e-14), because tightening them (abstol=1e-15, vntol=1e-8 or 1e-9,
chgtol=1e-16) changed no floor figure in the first single-record runs. The
ensemble resolves about 0.4 dB, so every setting up to a 20 ns step lies
within 1 dB of the discrete-time loop, and only the 40 ns step falls out.
One phase of the reltol=1e-5 ensemble lost its waveform, so that row has 63.

reltol=1e-3 would be cheapest, but the first full run there stopped with
"timestep too small" at ibias after 1,266 clocks
(``doc/failures/spectrum-loose-tolerance.rst``). The decks therefore keep
reltol=1e-4 and take a 10 ns step. Over 200 clocks that step looked 30%
cheaper than the 2 ns step of the other transient benches, but over the
whole run it saved only 3% (34.6 against 35.7 minutes at tt), because the
devices set the step for most of the run. Both full runs give the same
figures within the scatter of one record (below).

The earlier floor figures of 68.1 dB (reltol=1e-4, 2 ns) to 72.5 dB were
single records of a fixture whose flop was clocked through a threshold. Over
64 phases, that fixture gives 69.22 dB at reltol=1e-4 and 2 ns, so at the
benches' settings neither its clock nor the tolerance sets a floor within
the ensemble's resolution; the spread of those figures was the scatter of
one record.

Results
-------

The first transistor spectra, of the first cut at tt, gave 58.9 dB SNDR
(HD3 -63.4 dBc) against 68.5 dB for the floor, and the bitstream changed
state on 30% of the clocks against 59% for the ideal loops. The cause was
the first integrator's feedthrough zero, and the zero resistors in series
with C1 removed it (``doc/failures/integrator-feedthrough.rst``).

``make spectrum CORNER=ss`` (1.08 V, 0 C, wcs passives) on the design
before ota1 and cmfb1 were drawn (integ1_rc extracted, every other block a
schematic) gave one record at tone phase 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Floor, the ideal loop
     - Discrete-time loop, 64 phases
   * - SNDR
     - 67.9 dB
     - 68.4 dB
     - 69.5 dB (sigma 1.8)
   * - SNR
     - 69.1 dB
     -
     -
   * - HD2
     - -81.9 dBc
     -
     -
   * - HD3
     - -74.8 dBc
     -
     -
   * - SFDR
     - 71.0 dB
     -
     -
   * - Density
     - 0.500
     -
     -

That is 1.9 dB above the specification's 66 dB, and 0.5 dB under the
floor's record at the same corner and settings, so the record sits at the
floor within the 1.8 dB scatter of one record. HD3 at -74.8 dBc is the
largest harmonic. The run took 59 minutes of CPU time on one thread.

On the final design, with ota1, cmfb1 and integ1_rc extracted and the
gating NOR reordered, the same corner gave (``signoff sim
signoff/dialoop.toml spectrum spectrum_floor -j 2 --corner ss --at vdd=1.08
--at temp=0 --out build/signoff/spectrum_ss_final``, the command that
``make spectrum CORNER=ss`` runs, with its own run folder). That run
outlasted the bench's time-out of the time, 120 minutes, so signoff's
process was held stopped to let ngspice finish, and the bench's own post
script was then run by hand on the waveforms (``tclsh scripts/spectrum.tcl
wave .../spectrum.txt -vdd 1.08``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, extracted core
     - Floor, the ideal loop
   * - SNDR
     - 75.33 dB
     - 68.36 dB
   * - SNR
     - 79.79 dB
     - 69.25 dB
   * - HD2
     - -89.14 dBc
     - -79.49 dBc
   * - HD3
     - -77.54 dBc
     - -78.00 dBc
   * - SFDR
     - 77.54 dB
     - 69.76 dB
   * - Tone level
     - -6.00 dBFS
     - -6.03 dBFS
   * - Density
     - 0.500000
     - 0.500000

The record meets the specification's 66 dB with 9.3 dB to spare, but its
SNR sits at the top of the spread that the discrete-time loop shows over 64
tone phases (64.9 to 75.6 dB), so most of the difference from the floor's
record is the noise of one record and not the design. HD3 at -77.5 dBc lies
within 0.5 dB of the floor's -78.0 dBc, so this record does not resolve the
design's own HD3 below that. A power mean
over tone phases would settle the noise, but it was not run. The run took
112 minutes of CPU time on one thread.

On the final design, with ota1, cmfb1 and integ1_rc extracted, each
transistor run takes about twice as long. A first ``make spectrum
CORNER=tt`` reached the bench's time-out of the time, 120 minutes. With the
time-out at 240 minutes the same command then ran to its end, in 113
minutes on one thread (figures in ``doc/records/spectrum_tt.txt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, extracted core, tt
     - Floor, the ideal loop
   * - SNDR
     - 70.22 dB
     - 68.49 dB
   * - SNR
     - 71.93 dB
     - 69.39 dB
   * - HD2
     - -79.62 dBc
     - -79.88 dBc
   * - HD3
     - -77.00 dBc
     - -77.91 dBc
   * - SFDR
     - 72.38 dB
     - 70.10 dB

Both harmonics sit within 1 dB of the floor's, so at tt the record does not
resolve a distortion of the design's own below about -78 dBc. ``make
spectrum CORNER=ff`` first stopped with "timestep too small" at 1.285 ms,
clock 3290 of 4160 (``doc/failures/hold-release-timestep.rst``). On commit
9ffb856, with the comparator's local nets carrying wire loads, it ran
through: 69.39 dB SNDR, 73.83 dB SNR, HD2 -75.8 and HD3 -73.3 dBc against
the floor's 69.84 dB, -79.6 and -77.1 dBc (``doc/records/spectrum_ff.txt``,
transistors with the core extracted). The harmonics stand about 4 dB above
the floor's, so at ff the record does show a distortion of the design's
own near -73 dBc, while SNDR stays within the scatter of one record.

Clock input
-----------

A tone run of an earlier cut stopped with "timestep too small" at the bench
clock's RC node clk_a after 5,445 clocks. The node had only the driver's
gates on it, a few ps with the 1 k source, so the fixture now carries a
0.5 pF pad and wire load there. The stop did not recur before the change
either: the tone deck stretched to 5,600 clocks at tt, gear, reltol=1e-4
completed without it in 56 minutes of CPU time. So the pad load is a
precaution and not a shown fix. The tran bench at tt (``signoff sim
signoff/dialoop.toml tran -j 1 --corner tt --at vdd=1.2 --at temp=27 --at
vin_fs=0.5,-0.5``, as ``make tran CORNER=tt`` runs it) gives a density
error of 0.0606 %FS at +0.5 FS (0.1211 %FS before) and 0.1211 %FS at
-0.5 FS (unchanged, the same bits). At +0.5 FS the clock, now 0.43 ns later,
reorders the bits from clock 79 on, and the window's residue moves by a few
low-weight bits. A change of 0.06 %FS is the size of the window's residue. The ss and ff tran
runs predate the pad load.

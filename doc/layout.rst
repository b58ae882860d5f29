Layout
======

The core is integ1, drawn as three leaves that integ1 places and wires: ota1,
cmfb1 and integ1_rc. The loop-gain probes of the benches break the loop
between the OTA and its feedback network, so that break must stay a port of
a leaf. Each leaf has its own script (``layout/integ1_rc.tcl``,
``layout/ota1.tcl``, ``layout/cmfb1.tcl``), and ``layout/integ1.tcl`` reads
the three GDS files as cells and wires them.

Each leaf is a short Magic Tcl script in ``layout/`` that draws from the
kit's own device generators and wires them with explicit paths. The shared
helpers are in ``layout/lib/draw.tcl``, and every script runs through the
same Magic command in the ``Makefile``::

    make layout      # build/layout/CELL.gds for every drawn leaf
    make pictures    # doc/layout/CELL.png from those GDS files
    make core        # the leaves and integ1, then signoff run signoff/core.toml

A drawn leaf gets a ``[[cell]]`` entry with its layout in
``signoff/dialoop.toml``, and its schematic loses its estimated wire loads.
From then on every bench simulates the netlist that signoff extracts from
the GDS. ``make tran``, ``make startup``, ``make tone`` and ``make test``
build the GDS first.

integ1_rc
---------

.. image:: layout/integ1_rc.png

The resistors are one row of rppd units on a 2 um pitch, all 174 um long
(45 k at 1 um wide) or 175.1 um long (the pull-downs, 0.5 um wide). The 14
Rin and Rdac units sit in the middle of the row in the order

    Rdac+ Rin+ Rdac- Rin- Rdac- Rdac+ Rin+ Rin- Rdac+ Rdac- Rin- Rdac- Rin+ Rdac+

so both Rdac chains have their centroid on the row's centre and the two Rin
chains a sixth of a pitch to either side. Each 900 k pull-down is ten units
in series, vgp's on the left of the row and vgn's mirrored on the right.
The Rin and Rdac units have a dummy at each end, and each pull-down a dummy
at the end of the row. Both heads of every dummy go to the substrate ring,
so LVS drops them. LVS also merges the series units, so the
schematic keeps one 1751 um pull-down a side. The heads reach their nets
through Metal1 stubs and Metal2 tracks above and below the row, with the
virtual grounds on the innermost tracks and the ports on the outermost.

The zero resistors, one 20 um rppd unit a side, sit at the right end of the
row with a dummy beside them (rzp1, rzn1, dummy). Each runs from its virtual
ground to the top plates of its side of C1 (ztopp, ztopn).

C1 is twelve 74.1 um plates (8.29 pF each), six a side, in two rows,
A B B A A B over B A A B B A, where A is ztopp over outp and B is ztopn
over outn. Both sides have their centroid on the array's centre. The bottom
plates (Metal5) reach Metal4 buses in the channels above and below the
array, outp on the inner bus joined on the left and outn on the outer bus
joined on the right. The top plates reach TopMetal1 buses in the middle
channel through TopVia2 and TopMetal2 tabs, and ztopp and ztopn rise to
those buses from the zero resistors on Metal3. The plate count a side is
``plates`` at the top of the script.

=====  =======  ===================================================
Port   Layer    Place
=====  =======  ===================================================
vinp   Metal2   outer track above the row, left end
vinn   Metal2   outer track above the row, left end
dacp   Metal2   outer track below the row, left end
dacn   Metal2   outer track below the row, left end
outp   Metal4   riser on the left of the plates
outn   Metal4   riser on the right of the plates
vgp    Metal3   riser between the row and the plates
vgn    Metal3   riser between the row and the plates
vss    Metal1   substrate ring around the resistor row
=====  =======  ===================================================

The Rdac chains are crossed in the layout exactly as in the schematic (dacn
feeds vgp). A copy with them uncrossed was tried and LVS refused it.

ota1
----

.. image:: layout/ota1.png

OTA1 is five rows of fingers from the kit's FET generators, one generator
call a row, with every finger wired on its own. ``layout/lib/fetrow.tcl``
draws a row from two lists, the net of each source/drain strip from the left
and the net of each gate, and takes each gate up to a Metal2 track above the
row and each strip down to a track below it, or to the Metal1 rail beyond
the tracks when the net is the rail's. Rows side by side share one grid of
tracks, and Metal3 risers join a net's tracks from row to row. Nothing is
routed automatically: the lists in ``layout/ota1.tcl`` are the layout.

From the top:

- The loads, 13 fingers of 2 um by 6 um a side in two rows. Along each row
  the sides alternate in pairs of fingers around a shared drain (A B B A A
  ...), and the second row swaps the sides, so that each side has one row
  end in each row. Both rows sit in one n-well with its own tap strip on
  top, which is the ``nwell`` port.
- The load reference, two fingers of the same size beside the lower load
  row, in a well of its own 3 um away, tapped to vdd.
- The input pair, 6 + 6 fingers of 10 um by 3 um in one row, A B B A A B,
  two dummies, B A A B B A, with a dummy at each end (A is xinp, whose drain
  is outn). Both devices have their centroid on the row's centre, and each
  output carries two dummies. To its right, after the risers, the sinks
  (6 + 6 unit fingers of 8 um by 2 um) in the same pattern, then the cross
  pair, one finger a side, both the same way round.
- The bias row of unit fingers under the pair: the diode, the 24 tail
  fingers and the two of the reference sink. Every mirror from the diode is
  a count of this one finger, which matters in this kit
  (``doc/failures/sink-finger-width.rst``).
- The degeneration, 100 um of rhigh as ten 10 um units in series under the
  sinks, on their gate pitch. Its ends rise on Metal3 to the crossp and
  crossn tracks, which run on to the cross pair's sources.

Substrate tap strips run above, between and below the nMOS rows, and they
are the vss rails. A dummy next to a supply or to the diode has all three
terminals on that net and drops out of LVS. A row that ends on a drain has
off dummies with both strips on that drain, and the schematic lists them
(``doc/failures/lvs-drain-dummies.rst``).

=====  =======  ===================================================
Port   Layer    Place
=====  =======  ===================================================
inp    Metal2   pair's gate track, left end
inn    Metal2   pair's gate track, left end
outp   Metal3   riser between the pair and the sinks
outn   Metal3   riser between the pair and the sinks
nwell  Metal1   tap strip on top of the load well, left end
ibias  Metal3   riser between the pair and the sinks
vdd    Metal1   rail above the upper load row, left end
vss    Metal1   tap strip under the bias row, left end
=====  =======  ===================================================

cmfb1
-----

.. image:: layout/cmfb1.png

cmfb1 is three rows of FET fingers over one row of rhigh units, with the
MIM capacitors and the well resistor beside them. Every resistor of the
sense and reference dividers is a count of one 84.575 um rhigh unit: 4 a
side for the sense, 14 for its pull-down and 18 over 14 for the reference.
The units share one row, and the right half of the row mirrors the left,
so every chain has its centroid on the row's centre and sense and ref see
the same gradient.

The transistor rows follow the same scheme as ota1's, with each finger's
gate and strips given as nets:

- The bias row, all 8/4 um nMOS fingers: the diode's two fingers in the
  middle around the first stage's current sink, and the second stage's
  tail in four fingers on each side, with a dummy at each end.
- The mirror row: the stacked mirror of the first stage, its upper devices
  (8/4 um) as two 4 um fingers a side and its lower ones (4/4 um) as two
  2 um fingers a side, each in the pattern A B B A, and the second stage's
  16/1 um pair as two 8 um fingers a side in the same pattern, every group
  between dummies.
- The pair row in its own well (tail1): the first stage's pMOS pair, 16/4
  um a side as two fingers each, A B B A between dummies, and beside it in
  the vdd well the bias diode and tail of the first stage.

The compensation capacitor (30 um) sits at the top right of the channel
with its zero resistor under it and the well resistor (rppd, four units of
49.5 um) under the plate. The two sense bypass capacitors (8.1 um) sit in
the bottom right corner. Nets leave the rows on Metal2 tracks and meet on
Metal3 columns to the right, where sense and ref are kept apart by the
quiet outp and outn columns. The first cut lost Via1 contacts to a
coordinate off the 5 nm grid (``doc/failures/layout-half-grid.rst``).

=====  =======  ===================================================
Port   Layer    Place
=====  =======  ===================================================
outp   Metal3   channel column right of the rows
outn   Metal3   channel column right of the rows
nwell  Metal3   channel column right of the rows
ibias  Metal3   channel column right of the rows
vdd    Metal3   channel column right of the rows
vss    Metal1   substrate ring
=====  =======  ===================================================

integ1
------

.. image:: layout/integ1.png

ota1 sits under integ1_rc with its inn and inp tracks right under integ1_rc's
vgp and vgn pins, so the virtual grounds drop straight down on Metal3, about
35 um each. cmfb1 sits to the right of ota1, upside down, so that its ports
face the channel between the two and integ1_rc. The channel holds five
Metal4 lines, outn, vdd, outp, vss and nwell from the top, with vdd between
the two outputs. outp comes down from integ1_rc's riser left of the plates,
outn from its bus under the plates, tapped where both paths from ota1 are
where the horizontal runs from ota1's two risers are equal (38 um). The vss
of the three leaves meet on Metal1 down the left of ota1 and on the vss line.
The script finds the leaves' ports from the labels in their GDS. The few
numbers it keeps of integ1_rc (where its output riser and bus end, and its
ring) and of ota1 (where its top strips are tapped) are at its top.

=====  =======  ===================================================
Port   Layer    Place
=====  =======  ===================================================
vinp   Metal2   integ1_rc's outer track above its row, left end
vinn   Metal2   integ1_rc's outer track above its row, left end
dacp   Metal2   integ1_rc's outer track below its row, left end
dacn   Metal2   integ1_rc's outer track below its row, left end
outp   Metal4   channel line, under integ1_rc's outp riser
outn   Metal4   channel line, under the tap of integ1_rc's outn bus
ibota  Metal3   ota1's ibias riser, below ota1
ibcm   Metal3   cmfb1's ibias port, in the channel
vdd    Metal4   channel line, over ota1
vss    Metal1   the run from integ1_rc's ring to ota1's bottom rail
=====  =======  ===================================================

Results
-------

From ``make layout`` and ``signoff run signoff/dev_layout.toml`` (a configuration of kind analog with the corners of
core.limits.toml, kept out of git), on the extracted layout:

==========================  =================================================
Check                       Result
==========================  =================================================
KLayout DRC, kit deck       no violation (density and antenna rules not run)
LVS, Magic and netgen       match (Rin, Rdac, pull-down and C1 a side)
Area                        114603 um2 (568.3 x 201.7 um)
Wiring capacitance          1975 fF (integ1_rc.wiring_fF)
==========================  =================================================

Of the 1975 fF, 948 fF sit on the rppd bodies, which Magic extracts as
nodes of their own with no device on them. The kit's rppd model carries its
body capacitance itself, so those nodes only float. The other 1027 fF lie
between real nets, and the ports and the top plates carry most of it:

=============  ==========
Nets           C (fF)
=============  ==========
outp, vss      332
outn, vss      334
ztopp, vss     58
ztopn, vss     58
ztopp, ztopn   71
outp, outn     49
outp, ztopp    40
outn, ztopn    37
vgp, vss       9
vgn, vss       9
=============  ==========

The output loads are mostly the bottom plates over the substrate. With
C1 at 49.7 pF a side the plates are larger than the schematic's estimate of
220 fF assumed. Near OTA1's crossover C1 ties each output to its top plate,
and the zero resistor ties the top plate to the virtual ground, so every
capacitance on these nets loads the OTA, and the couplings across the sides
count twice for the differential signal. That is where the GBW below goes.
On the first drawn cut (33 pF, no zero resistors) a variant with the plates
5 um and the TopMetal1 buses 8 um apart cut the couplings across the sides
by about a third and gave 4% more GBW at tt, for 5% more area. We kept the
compact array because OTA1's GBW has a wide margin.

ota1 went through ``signoff run signoff/dev_layout.toml`` in the same way, and integ1 through ``make core``:

==========================  ==========================  ===========================
Check                       ota1                        integ1
==========================  ==========================  ===========================
KLayout DRC, kit deck       no violation                no violation
LVS, Magic and netgen       19 devices, 8 ports match   74 devices, 10 ports match
Area                        6156 um2 (130.6 x 47.1 um)  200360 um2 (568.3 x 352.6 um)
Wiring capacitance          448 fF (ota1.wiring_fF)     3512 fF (integ1.wiring_fF)
==========================  ==========================  ===========================

integ1's area is set by integ1_rc's width and cmfb1's height under it; the
space right of cmfb1 is empty. integ1's wiring holds 558 fF on outp and 541
fF on outn, against 428 and 424 fF in integ1_rc alone and 68 and 71 fF in
ota1 alone, so cmfb1 and the routes between the leaves add 62 and 46 fF. The
outputs couple to each other by 88 fF (48 fF inside integ1_rc, 31 fF inside
ota1). The benches of ``signoff/dialoop.toml`` simulate the leaves, not this
level, so they do not see these routes.

Benches on the extracted integ1_rc
----------------------------------

These runs are of the first drawn cut of integ1_rc (C1 of 33 pF, no zero
resistors) around the OTA1 of that time, and they show what the extraction
alone moved. ``signoff sim signoff/dialoop.toml ota1_ac noise --corner C``
at each corner, before (schematic integ1_rc with its wire loads) and after
(extracted). Each
value is the worst over the row's four supply and temperature ends at that
corner. The other blocks are schematic in both runs.

=======  ===============  ===============  ===============  ===============
Corner   OTA1 gain (dB)   OTA1 GBW (MHz)   OTA1 PM (deg)    Noise (uVrms)
=======  ===============  ===============  ===============  ===============
tt       33.70 / 33.70    37.6 / 32.4      86.96 / 88.65    21.44 / 21.44
ss       35.06 / 35.06    35.1 / 31.0      87.19 / 88.67    22.35 / 22.34
ff       32.10 / 32.10    40.3 / 33.9      86.79 / 88.71    20.47 / 20.47
=======  ===============  ===============  ===============  ===============

The run's summary line lists one block fewer as schematic once the
``[[cell]]`` entry is in, and the deck's cells file then holds Magic's
netlist of integ1_rc (devices named X0, X1 and so on, with its wiring
capacitors). The CM loop's phase margin moved by less than 0.1 degree.

Benches on the extracted ota1
-----------------------------

``signoff sim signoff/dialoop.toml ota1_ac ota2_ac cm_loop noise ota1_swing
--corner tt,ss,ff -j 2``, three times: the schematic before ota1 was drawn
(sinks of one 24 um finger, estimated wire loads), the schematic as drawn
(sinks of six unit fingers, dummies, no wire loads), both without ota1's
``[[cell]]`` entry, and the extracted ota1 with it. integ1_rc is extracted
in all three runs and the other blocks are schematic. Each figure is the
worst over the corners and the row's supply and temperature ends.

=====================  ============  ============  =========  ========  ==========  ==================
Figure                 Schematic,    Schematic,    Extracted  Limit     Margin      Where (extracted)
                       before        as drawn
=====================  ============  ============  =========  ========  ==========  ==================
OTA1 gain (dB)         32.01         33.30         33.20      >= 30     3.20 dB     ff, 70 C, 1.32 V
OTA1 GBW (MHz)         17.74         17.47         16.23      >= 13     3.23 (25%)  ss, 70 C, 1.08 V
OTA1 PM (deg)          69.03         68.81         68.67      >= 55     13.7 deg    ss, 0 C, 1.32 V
OTA1 compression (dB)  0.740         0.833         0.818      <= 1      0.18 (18%)  ff, 70 C, 1.32 V
Noise (uVrms)          22.18         21.86         21.86      <= 25     3.14 (13%)  ss, 70 C, 1.08 V
CM loop 1 gain         860           1276          1276       >= 30     x 42        ff, 70 C, 1.08 V
CM loop 1 PM (deg)     70.5          67.8          59.2       >= 45     14.2 deg    ff, 0 C, 1.32 V
CM loop 2 PM (deg)     77.6          77.5          77.4       >= 45     32.4 deg    ss, 0 C, 1.32 V
OTA1 well limit (mV)   290.8         290.8         290.8      <= 350    59 (17%)    ss, 70 C, 1.32 V
OTA2 gain (dB)         33.90         33.90         33.90      >= 30     3.90 dB     ss, 70 C, 1.32 V
OTA2 PM (deg)          86.37         86.37         86.37      >= 45     41.4 deg    ff, 0 C, 1.32 V
=====================  ============  ============  =========  ========  ==========  ==================

The gain and the compression moved with the sinks, not with the layout. Six
unit fingers carry about 6.5 uA against 5.8 uA in the single finger, so the
cross pair cancels a little more of the output conductance, and its swing
compresses a little sooner. The well drop now spans 63 to 142 mV over the
corners and ends (60 to 123 mV before). The extraction takes 7% off the GBW,
all of it from ota1's 448 fF of wiring (16.23 MHz with it, 17.46 MHz with the
same netlist and no wiring capacitors, at ss, 70 C, 1.08 V). The largest
shares sit on ibias (94 fF), between the well and the loads' gate line (56
fF), on each input (34 fF) and between the outputs (31 fF). The CM loop's
phase margin at ff, 0 C, 1.32 V fell from 68.0 to 59.2 degrees. 2.7 degrees
come from the wiring and 4.0 from junction areas that Magic gives to the
shorted dummies (``doc/failures/magic-dummy-junctions.rst``). The well's own
junction to the substrate, about 100 fF from its area, is in neither netlist,
because Magic extracts no well capacitance; 100 fF more on the well costs
1.2 degrees.

Benches on the whole extracted core
-----------------------------------

With cmfb1 drawn too, all three leaves are extracted in every bench. ``signoff
sim signoff/dialoop.toml ota1_ac --corner tt,ss,ff`` and ``signoff sim
signoff/dialoop.toml ota1_swing noise cm_loop --samples 0`` give:

=====================  ==========  ========  ==========  ==================
Figure                 Extracted   Limit     Margin      Where
=====================  ==========  ========  ==========  ==================
OTA1 gain (dB)         33.20       >= 30     3.20 dB     ff, 70 C, 1.32 V
OTA1 GBW (MHz)         16.05       >= 13     3.05 (23%)  ss, 70 C, 1.08 V
OTA1 PM (deg)          68.95       >= 55     13.9 deg    ss, 0 C, 1.32 V
OTA1 gain, mismatch    34.41       >= 30     4.41 dB     tt, 20 samples
OTA1 compression (dB)  0.819       <= 1      0.18 (18%)  ff, 70 C, 1.32 V
Noise (uVrms)          21.86       <= 25     3.14 (13%)  ss, 70 C, 1.08 V
CM loop 1 gain         1330        >= 30     x 44        ff, 70 C, 1.08 V
CM loop 1 PM (deg)     57.5        >= 45     12.5 deg    ff, 0 C, 1.32 V
OTA1 well limit (mV)   291.8       <= 350    58 (17%)    ss, 70 C, 1.32 V
=====================  ==========  ========  ==========  ==================

The CM loop's margin first fell to 52.6 degrees with cmfb1 extracted, and
cmfb1's compensation was changed for it
(``doc/failures/cm1-phase-extracted.rst``). The other figures moved by 1.1%
at most from the table above. cmfb1 itself passes DRC and LVS with an area
of 20158 um2 (``signoff run signoff/dev_layout.toml``, the leaves' DRC, LVS
and extraction without rows).

ota1_ac, cm_loop and noise read the tail's VDSAT and the pair's currents
from sensing copies in the fixture, because the extracted netlist has no
devices by the schematic's names (``doc/failures/extracted-device-probes.rst``).

The core row
------------

``make core`` builds the leaves and integ1 and runs ``signoff run
signoff/core.toml``: the kit's KLayout DRC, Magic extraction (capacitance
only) and netgen LVS on integ1, and the row ota1_gain on the extracted
integ1. Its bench, ``benches/integ1_ac.sp``, holds integ1 alone. Its outputs
drive the kit's resistors of the real loads: R2 (500 k of rppd a side) into a
source at integ2's virtual-ground level, and the sum path, Rsum1 (400 k of
rhigh) into a node that Rsum2 (233 k) holds to y2 at mid-supply and Rpus
(233 k) pulls up, with the comparator's input gate on it. The input is at
+FS through 100 ohm against the DAC held high through 500 ohm, so the pair
is balanced, and a 1 GH inductor with a series source across each C1 sets
the operating point. The run stops unless both outputs are within 30 mV of
mid-supply, both virtual grounds within 5 mV of their level and the well
below VDD. The gain is OTA1's differential output over its own differential
input (integ1's nets vgp and vgn), averaged from 100 Hz to 1 kHz.

On the extracted integ1 (``make core``), in dB, worst 33.14 dB at ff, 70 C,
1.32 V against at least 30:

======  ===============  ===============  ===============  ===============
Corner  0 C, 1.08 V      0 C, 1.32 V      70 C, 1.08 V     70 C, 1.32 V
======  ===============  ===============  ===============  ===============
tt      35.55            35.18            33.52            33.25
ss      35.97            35.65            33.90            33.63
ff      35.37            34.99            33.38            33.14
======  ===============  ===============  ===============  ===============

The same bench on integ1's schematic (``signoff sim signoff/core.toml
integ1_ac --corner tt,ss,ff --schematic``) gives 33.24 dB at the same end.

The planted layout fault, ``tests/faults/ota1_pair_drains.patch``, swaps two
drain strips of the input pair in ``layout/ota1.tcl``. In the fault run of
``signoff run signoff/core.toml`` the copy rebuilds integ1 and LVS refuses it
(26 nMOS in the layout against 24 in the schematic, and vgp, vgn and the
tail unmatched).

Transistors
-----------

A trial cell outside the project first took the FET generators through the
kit's DRC and LVS in signoff: one
sg13_lv_nmos, one sg13_lv_pmos in a well of its own whose tap goes to a
port, and one sg13_lv_pmos in a well at vdd, each with two fingers of
2 um by 1 um. What worked:

- ``draw::device sg13_lv_nmos w 2 l 1 nf 2 guard 0 topc 1 botc 0 doports 0
  viasrc 0 viadrn 0 viagate 0``. The generator's w is per finger, while the
  schematic's w is the total over ng fingers. With ``botc 0`` the shared
  source leaves downwards on Metal1, the gates are strapped over their top
  contacts, and the drains are joined on Metal2.
- The pMOS generator draws an n-well around its device even with
  ``guard 0``. The tap is our own nsd strip with an nsc contact in an nwell
  rectangle painted against that well, so the two merge. Magic extracts the
  well as the net of the tap's Metal1, here the port well, apart from vdd.
  Wells of different nets 2.56 um apart passed DRC.
- Magic extracts each finger as a device with its own drain and source
  areas, and LVS merges them into the schematic's one device. The pMOS body
  is compared: the same layout against a schematic with that body on vdd
  failed LVS ("port vdd lacks 1 sg13_lv_pmos body").
- The generator's guard ring (``guard 1``) leaves no room inside it: gates
  and drains can only leave on Metal2, and the 0.16 um gate contact stripe
  needs extra Metal1 under a Via1.
- ota1's rows use the same call with ``nf`` fingers and the gate contacts
  left apart, so that ``layout/lib/fetrow.tcl`` can give every gate and
  every strip its own net. The contacts repeat every l + 0.38 um, and the
  drawn extent reaches 0.18 um below the diffusion, 0.37 um above it and,
  for a pMOS, 0.31 um beside it (the well).

Traps of the kit's generators
-----------------------------

The notes in ``doc/failures/`` give the details. In short:

- Magic writes rppd and rhigh without EXTBlock (and rhigh without nSD), so
  ``layout/lib/gds.tcl`` copies each generated resistor's pSD onto them.
- Resistors are drawn with ``bar 0``, because the generator's bar contacts
  fail CntB.h1, and with ``guard 0``, ``vias 0`` and ``doports 0``. The
  wiring and the substrate ring are our own.
- cap_cmim is clamped to 30 um unless ``wmax`` and ``lmax`` are raised, and
  ``guard 1`` would turn it into a cap_rfcmim.
- Magic leaves a failed batch script with status 0, so ``draw::run`` exits
  with 1 on any error.
- Stacked vias need their own Metal3 to Metal5 pads, because Magic's contact
  areas carry only the minimum enclosure on each side.
- In weak inversion the kit's nMOS carries more current per um the wider
  its finger (0.136 uA/um at 8 um, 0.26 uA/um at 24 um), so a mirror ratio
  holds only as a count of equal fingers.
- LVS drops a dummy only when its gate, source and drain share one net.
  Off dummies that share a drain are devices, and the schematic lists them.
- The extracted netlist names its devices X0, X1 and so on, so a bench
  reads a device quantity (@n...[vdss]) from a copy held at the device's
  terminal voltages.
- Magic gives one shorted dummy on a net the whole diffusion of that net as
  its source area, and extracts no capacitance of a well to the substrate.

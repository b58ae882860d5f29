Layout
======

The core is integ1, drawn as three leaves that integ1 places and wires: ota1,
cmfb1 and integ1_rc. The loop-gain probes of the benches break the loop
between the OTA and its feedback network, so that break must stay a port of
a leaf. integ1_rc, the passive part, is drawn. ota1 and cmfb1 are not drawn
yet, and neither is integ1.

Each leaf is a short Magic Tcl script in ``layout/`` that draws from the
kit's own device generators and wires them with explicit paths. The shared
helpers are in ``layout/lib/draw.tcl``, and every script runs through the
same Magic command in the ``Makefile``::

    make layout      # build/layout/CELL.gds for every drawn leaf
    make pictures    # doc/layout/CELL.png from those GDS files
    make core        # the leaves, then signoff run signoff/core.toml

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
Every group has a dummy at its outer end, with both heads tied to the
substrate ring, so LVS drops them. LVS also merges the series units, so the
schematic keeps one 1751 um pull-down a side. The heads reach their nets
through Metal1 stubs and Metal2 tracks above and below the row, with the
virtual grounds on the innermost tracks and the ports on the outermost.

C1 is eight 74.1 um plates (8.29 pF each) in two rows, A B B A over B A A B,
where A is vgp over outp and B is vgn over outn. The bottom plates (Metal5)
reach Metal4 buses in the channels above and below the array, outp on the
inner bus joined on the left and outn on the outer bus joined on the right.
The top plates reach TopMetal1 buses in the middle channel through TopVia2
and TopMetal2 tabs, and the virtual grounds rise to those buses from the
resistor row on Metal3. The plate count is ``plates`` at the top of the
script. Counts of 3 and 5 also pass DRC, and with an even count the
pattern stays common centroid.

=====  =======  ===================================================
Port   Layer    Place
=====  =======  ===================================================
vinp   Metal2   top outer track, left end
vinn   Metal2   top outer track, left end
dacp   Metal2   bottom outer track, left end
dacn   Metal2   bottom outer track, left end
outp   Metal4   riser on the left of the plates
outn   Metal4   riser on the right of the plates
vgp    Metal3   riser between the row and the plates
vgn    Metal3   riser between the row and the plates
vss    Metal1   substrate ring around the resistor row
=====  =======  ===================================================

The Rdac chains are crossed in the layout exactly as in the schematic (dacn
feeds vgp). A copy with them uncrossed was tried and LVS refused it.

Results
-------

From ``make layout`` and ``signoff run signoff/dev_layout.toml --only
drc,lvs,pex`` (a configuration of kind analog with the corners of
core.limits.toml, kept out of git), on the extracted layout:

==========================  =================================================
Check                       Result
==========================  =================================================
KLayout DRC, kit deck       no violation (density and antenna rules not run)
LVS, Magic and netgen       match (Rin, Rdac, pull-down and C1 a side)
Area                        80586 um2 (407.7 x 197.7 um)
Wiring capacitance          1629 fF (integ1_rc.wiring_fF)
==========================  =================================================

Of the 1629 fF, 911 fF sit on the 38 rppd bodies, which Magic extracts as
nodes of their own with no device on them. The kit's rppd model carries its
body capacitance itself, so those nodes only float. The rest, between real
nets:

=============  ==========  =============================================
Nets           C (fF)      Mostly
=============  ==========  =============================================
outp, vss      226         bottom plates to substrate
outn, vss      228         bottom plates to substrate
vgp, vss       41          TopMetal1 bus and Metal3 riser
vgn, vss       40          TopMetal1 bus and Metal3 riser
vgp, vgn       50          the two TopMetal1 buses, 2 um apart
outp, outn     31          neighbouring bottom plates, 2 um apart
outp, vgp      26          beside C1, adds to it
outn, vgn      25          beside C1, adds to it
=============  ==========  =============================================

The schematic's estimate was 220 fF on each output and 20 fF on each
virtual ground, with nothing between the two sides. The couplings across
the sides are what move OTA1's bandwidth: they load the pair's gates and
the outputs differentially, where the pair's own gate capacitance is only a
few hundred fF. Spreading the plates to 5 um and the buses to 8 um cut
vgp-vgn to 26 fF and outp-outn to 27 fF for 5% more area. We kept the
compact array because OTA1's GBW has a wide margin.

Benches on the extracted integ1_rc
----------------------------------

``signoff sim signoff/dialoop.toml ota1_ac noise --corner C`` at each corner,
before (schematic integ1_rc with its wire loads) and after (extracted). Each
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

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
The Rin and Rdac units have a dummy at each end, and each pull-down a dummy
at the end of the row. Both heads of every dummy go to the substrate ring,
so LVS drops them. LVS also merges the series units, so the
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
body capacitance itself, so those nodes only float. The other 718 fF lie
between real nets, and the ports carry most of it:

=============  ==========
Nets           C (fF)
=============  ==========
outp, vss      226
outn, vss      228
vgp, vss       41
vgn, vss       40
vgp, vgn       50
outp, outn     31
outp, vgp      26
outn, vgn      25
=============  ==========

The output loads are mostly the bottom plates over the substrate, close to
the schematic's estimate of 220 fF. The schematic put 20 fF on each virtual
ground and nothing between the two sides. OTA1's loop gain crosses unity
near 35 MHz, where C1 ties each output to its virtual ground, so every
capacitance on these four nets loads the OTA, and the couplings across the
sides count twice for the differential signal. That is where the GBW below
goes. A variant with the plates 5 um and the TopMetal1 buses 8 um apart cut
vgp-vgn to 26 fF and outp-outn to 27 fF and gave 33.7 MHz at tt instead of
32.4 MHz, for 5% more area. We kept the compact array because OTA1's GBW has
a wide margin.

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

Transistors
-----------

ota1 and cmfb1 will use the FET generators in the same way. A trial cell
outside the project passed the kit's DRC and LVS through signoff: one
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

rppd units that LVS could not see
=================================

The first GDS of integ1_rc passed the kit's KLayout DRC, but signoff's LVS
found no resistor at all ("rppd: 0 in the layout, 6 in the schematic") and
every port short of its rppd ends. Magic's generator draws the rppd body, its
pSD and SalBlock, but the GDS that Magic writes has no EXTBlock (111/0).
Both the kit's rule deck and Magic's own GDS reader recognise an rppd only
under EXTBlock, so the poly was read as plain wiring. DRC had nothing to
check on a device it did not see. An rhigh is written without its nSD (7/0)
in the same way.

``layout/lib/gds.tcl`` now rewrites the stream after Magic writes it: every
pSD shape of a generated ``rppd_*`` cell is copied onto EXTBlock, and every
pSD shape of an ``rhigh_*`` cell onto EXTBlock and nSD. The copy encloses the
poly by 0.18 um, which is what Rppd.d asks for. Resistors must be drawn
without the generator's guard ring (``guard 0``), because the ring's pSD
would be copied too. ``tests/gds.test`` covers the rewrite and refuses a cut
or garbled stream.

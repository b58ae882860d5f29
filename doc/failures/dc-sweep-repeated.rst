Second DC sweep repeated the first
==================================

The first swing deck swept OTA1's output offset and then OTA2's, with two
``dc`` commands whose limits came from vectors made before the sweeps.
OTA2's file came back with y2 flat and the OTA's input following the sweep
one for one. After the first sweep its plot is the current one, so the
vectors were no longer found, and the second ``dc`` line lacked its values.
ngspice printed "Bad syntax" on stderr and ran the previous sweep again,
which moved OTA1 a second time. The deck now keeps the limits in string
variables, and scripts/blocks.tcl voids a run whose stderr holds any error
other than a failed measure.

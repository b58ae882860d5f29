Icarus traps in the decimator testbench
=======================================

The first testbench chose its stimulus with a ``case`` on a ``string``
argument. Icarus 13 compiled it, but vvp printed "VVP ERROR: %cmp/u operand
width mismatch" at every comparison, drove no pattern and still exited with
status 0 after printing ``failures`` and ``unknown_outputs``. The patterns
are now an enum, and ``scripts/decim_tb.tcl`` voids any run whose output
has a line starting with VVP ERROR, ERROR, FATAL or Error, whatever figures
it printed.

A task that took a queue argument crashed vvp with a segmentation fault when
it was called with an assignment pattern (``'{5984, 27808, 32768}``). The
known answers are now set in a queue of the testbench before the call.

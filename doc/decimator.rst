Sinc3 decimator
===============

The decimator turns the modulator's bitstream at fs = 2.56 MHz into 17-bit
two's-complement samples at fs/32 = 80 kHz. Each bit counts as +1 or -1.
Three integrators at fs accumulate it, every 32nd clock a decimation register
takes the third sum, and on the next clock three combs difference that value
into ``data`` with a one-clock ``valid`` strobe. The filter is
((1 - z^-32) / (1 - z^-1))^3, so a full-scale input gives exactly 32^3 =
32768: all ones give +32768 and all zeros -32768. The RTL is
``rtl/decimator.sv`` (module ``decimator``) on sg13g2_stdcell.

Clocking
--------

The comparator decides on the rising edge of the modulator clock, and the
decimator must take the bit half a period later. We clock the module on the
rising edge of its own ``clk`` and invert the modulator clock at the top
level, so ``clk`` rises on the modulator clock's falling edge. The module
then has one clock, one edge and one tree, and the half-period offset lives
in the top level's inverter and in the input delay of the constraints (see
below), rather than in mixed edges inside the logic.

The modulator's output net is called ``bit`` at the top level. ``bit`` is a
keyword in SystemVerilog, so the port is named ``bitstream``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - modulator clock, inverted at the top level (2.56 MHz)
   * - ``rst_n``
     - in
     - 1
     - reset, asynchronous, active low
   * - ``bitstream``
     - in
     - 1
     - the modulator's bit, 1 for +1 and 0 for -1
   * - ``data``
     - out
     - 17
     - output sample, two's complement, -32768 to +32768
   * - ``valid``
     - out
     - 1
     - high for one clock when ``data`` holds a new sample

Registers
---------

All datapath registers are 17 bits wide and wrap in two's complement. The
integrators overflow during normal operation, which is harmless because the
result (at most 65537 values) fits in 17 bits and the combs undo the wrap.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Clocked
     - Contents
   * - ``reset_stages``
     - 2
     - every clock
     - reset synchroniser; its second stage is the internal reset
   * - ``integrator1`` to ``integrator3``
     - 17 each
     - every clock
     - running sums of the bit, of ``integrator1`` and of ``integrator2``
   * - ``phase``
     - 5
     - every clock
     - position in the block of 32; 31 is the block's last bit
   * - ``decimated``
     - 17
     - when ``phase`` is 31
     - third integrator sum, including the block's last bit
   * - ``comb_enable``
     - 1
     - every clock
     - high on the clock after the decimation
   * - ``delay1`` to ``delay3``
     - 17 each
     - when ``comb_enable``
     - the combs' previous inputs
   * - ``data``, ``valid``
     - 17, 1
     - ``data`` when ``comb_enable``, ``valid`` every clock
     - outputs

Each integrator adds the new sum of the one before it (``sum2 = integrator2
+ sum1`` and so on), so the three adders form one chain of 17-bit ripple
adders. At 390.625 ns per clock that costs nothing, and it means the value
taken at phase 31 already contains the block's 32nd bit.

Gain and latency
----------------

The DC gain is 32^3, so ``data`` = 32768 (2 d - 1) for a ones density d.
Like every sinc3 by 32, the response has nulls at multiples of 80 kHz and
droops by 2.7 dB at 20 kHz. It has linear phase with a group delay of 46.5
input clocks (18.2 us).

Reset asserts at once, through the synchroniser's asynchronous clear, and
clears every register. When ``rst_n`` rises, the synchroniser releases the
internal reset at the second rising edge of ``clk``, and the first bit is
taken at the third. Counting that bit as sample 0, output n covers samples
32 n to 32 n + 31. It is loaded into ``data`` with ``valid`` high at the
edge after sample 32 n + 31, so the first ``valid`` comes at the 35th rising
edge after ``rst_n`` rises.

For all ones after reset the first outputs are 5984, 27808, then 32768
from the third on, which are the figures of the design review (section
Confirmed). Samples before the reset count as zero, so output 0 is the sum
of the first 32 taps of the 94-tap response (34 choose 3 = 5984). The more
usual integrator chain, in which each integrator adds the previous register
of the one before, would reach the decimation register two clocks later. The
same phase would then give 4960, 26784 and 32768, which is the same filter
with its blocks shifted by two bits. We chose the chained adders so that the
design matches the reviewed figures with a plain counter from 0.

Verification
------------

``benches/decim/decimator_tb.sv`` runs the RTL beside
``benches/decim/decimator_model.sv``, a behavioural model that keeps every
bit since the reset and computes each output as the direct convolution with
the 94 taps of three boxcars of 32. The model shares no structure with the
RTL beyond the reset's latency above. The testbench drives the bit 10 ns
after each falling edge of ``clk`` (the modulator's rising edge) and
compares the two at every falling edge: ``valid`` always, and ``data``
whenever the model's ``valid`` is high. It drives, in turn:

- reset with the bit unknown, released off the clock edge;
- 256 ones, then 256 zeros, then 256 alternating bits;
- 2048 bits from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xace1),
  then 525 bits of density 3/4 from the same LFSR;
- a reset asserted in the middle of a block, off the clock edge, for three
  clocks, followed by 256 ones and 1287 random bits;
- a reset pulse of 100 ns between two edges, followed by 1284 random bits.

Besides the model, it checks known answers: 5984, 27808 and then 32768
after both the first and the mid-run reset, -32768 at the end of the zeros
and 0 at the end of the alternating bits. Every mismatch is printed and
counted in ``failures``. ``unknown_outputs`` counts the bits of ``data`` and
``valid`` that are X or Z at each falling edge after the first release of
the reset. ``scripts/decim_tb.tcl`` compiles with ``iverilog -g2012``, runs
``vvp`` and exits non-zero when either fails, when the simulator prints an
error, or when either figure is missing.

``tests/faults/decim_count.patch`` is the planted logic fault: the
decimation fires at phase 30, so each block ends one bit early. The row
decim_bench must catch it.

Flow
----

``scripts/decim_flow.tcl`` runs OpenROAD-flow-scripts from ``$FLOW_HOME``
on platform ihp-sg13g2 (target ``finish``, so synthesis, floorplan,
placement, clock tree, routing and the final report) with
``flow/decimator/config.mk``, in the run folder that it is given
(signoff's ``$SIGNOFF_DIR``). It refuses a folder inside ``$FLOW_HOME``, or
inside the project anywhere but under ``build/``. It then times the routed
layout at each corner alone with ``flow/decimator/sta.tcl``, in one
OpenROAD session per corner that reads that corner's Liberty, the final ODB,
the flow's OpenRCX SPEF and ``flow/decimator/decimator.sdc`` with the tree
built. The figures are the worst slacks of ``report_checks`` for max and min
paths, which include recovery and removal, and the detailed router's last
violation count in its log. Any failed step, missing report or unread line
makes it exit non-zero.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Front end
     - ``SYNTH_HDL_FRONTEND = slang`` (read_slang is built into Yosys)
   * - Corners
     - ``CORNERS = slow fast``, the platform's SLOW_LIB_FILES (1.08 V,
       125 C) and FAST_LIB_FILES (1.32 V, -40 C)
   * - Hold repair
     - ``HOLD_SLACK_MARGIN = 0.2`` ns
   * - Floorplan
     - ``CORE_UTILIZATION = 40``, ``CORE_MARGIN = 20``,
       ``PLACE_DENSITY = 0.60``
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``MAKE_TRACKS``),
       global routing adjustment 0.3 (``FASTROUTE_TCL``)
   * - Clock tree
     - ``CTS_CLUSTER_SIZE = 8`` (Liberty's fanout limit), ``CTS_BUF_DISTANCE
       = 100``
   * - Repair after the tree
     - ``SKIP_CTS_REPAIR_TIMING = 1``, and ``flow/decimator/post_cts.tcl``
       sets ``::clock_tree_built``, reads the SDC again and runs
       repair_timing_helper and detailed_placement
   * - Fillers
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decap cells
   * - Run
     - ``NUM_CORES=2``, ``TMPDIR=/tmp``

Constraints
-----------

The clock is 390.625 ns with 0.2 ns of setup and 0.05 ns of hold
uncertainty. The derate is on-chip variation of 5% on cell and net delays,
clock and data alike: every late delay (the data and launch clock of a setup
check, the capture clock of a hold check) is multiplied by 1.05 and every
early delay by 0.95. Port delays count from the mean clock arrival at the
registers (signoff's ``at_mean_arrival``), so they follow the built tree.

``bitstream`` changes on the modulator clock's rising edge, which is half a
period after ``clk`` rises, plus the comparator's clock to bit. Its input
delay is therefore 195.3 ns plus 20 ns allowed for the comparator at most,
and 195.3 ns at least. The hold check on the input thus has half a period of
room and the setup check the other half, less the allowance. ``data`` and
``valid`` get an output delay of half a period at most and 0 at least.
``rst_n`` reaches only the synchroniser. Its path is bounded at 20 ns with
``set_max_delay -ignore_clock_latency`` and has no removal check, because
its release is synchronised.

Results
-------

From ``make decim`` (``signoff sim signoff/dialoop.toml decim_tb
decim_flow -j 1``) on commit b6b5324. The flow's steps took 118 s
(``flow_seconds``) and the whole command 2.0 minutes on 2 cores. The margin
is to the limit of the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Margin
   * - decim_bench
     - failures = 0 (192 outputs compared)
     - at most 0
     - met
   * - decim_reset
     - unknown_outputs = 0
     - at most 0
     - met
   * - decim_setup_slow
     - 19.076 ns
     - at least 0
     - 19.1 ns
   * - decim_hold_slow
     - 0.523 ns
     - at least 0
     - 0.52 ns
   * - decim_setup_fast
     - 19.609 ns
     - at least 0
     - 19.6 ns
   * - decim_hold_fast
     - 0.192 ns
     - at least 0
     - 0.19 ns
   * - decim_route
     - 0 violations
     - at most 0
     - met

The worst setup slack at both corners is the 20 ns bound on ``rst_n``. The
worst clocked setup path runs from ``bitstream`` through the adder chain
into ``decimated[16]``, with 169.6 ns of slack at the slow corner. The worst
hold paths are the integrators' own feedback (``integrator3[16]``), held
above the 0.2 ns repair margin by 95 hold buffers that the flow inserted
after the tree. Removal from the synchroniser has 0.29 ns at the fast
corner.

.. list-table::
   :header-rows: 1

   * - Size
     - Value
   * - Cells, fillers excluded
     - 1360 (145 registers, 914 combinational, 93 inverters, 167 repair
       and hold buffers, 41 clock buffers)
   * - Cell area
     - 20,515 um2, 47% of the core
   * - Die
     - 251 x 251 um
   * - Fillers
     - 6630

The planted fault was applied with ``patch -p1`` to a clone of b6b5324,
where ``tclsh scripts/decim_tb.tcl`` printed ``failures = 388`` and
``unknown_outputs = 0``, against 0 and 0 in the same clone without it.
signoff's faults check, run on a working configuration that held this fault
alone, reported it caught by spec:decim_bench with 388.

The layout's DRC and LVS are not run. The flow's ``make lvs`` fails as
installed, and no row of the specification asks for either on the logic.

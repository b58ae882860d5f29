Decimator pin against the supply ring at the die's edge
=======================================================

The first run of the decimator through the flow, with the platform's core
margin of 17.5 um, left one Metal3 spacing violation between the ``clk`` pin
and a VDD via stack of the supply ring, about 1 um from the die's edge. The
detailed router cleared it only in its 19th iteration, so routing took
177 s of a 4.3-minute run.

The ring sits 4.5 um outside the core and is 12 um wide, so at 17.5 um it
reaches to within a micron of the pins on the edge. ``CORE_MARGIN = 20``
moves it 2.5 um further in. The router now ends with no violation after four
iterations, and the whole flow takes about 2 minutes.

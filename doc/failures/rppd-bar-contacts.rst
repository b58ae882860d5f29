Bar contacts on the rppd heads
==============================

A trial of integ1_rc with the generator's default ``bar 1`` passed LVS but
failed the kit's DRC 192 times on CntB.h1 (Metal1 enclosure of ContBar at
least 0.05 um), once at every head. The Metal1 that the generator draws at
the heads does not reach 0.05 um past the ends of the bars that Magic cuts.

Every resistor is generated with ``bar 0``, which gives square contacts
that the head's Metal1 encloses.

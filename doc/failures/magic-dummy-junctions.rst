Junction areas that Magic gives to shorted dummies
==================================================

In Magic's netlist of ota1, one dummy on each of outp, outn, crossp, crossn,
ibias, vdd and vss carries the whole diffusion of its net, taps included,
as its source area: as = 32 um2 and ps = 250 um on the outn dummy, whose own
strip is 2.7 um2, and 252 um2 with 986 um on a vdd dummy. The other fingers
keep their own areas, so that diffusion is counted twice. The vdd dummy sits
in the controlled well, so its share becomes a p+ to well junction of 252 um2
between vdd and nwell that the layout does not have.

We measured the effect rather than work around it. With the seven inflated
areas set back to one strip, OTA1's GBW at ss, 70 C, 1.08 V moved from
16.226 to 16.222 MHz, and the CM loop's phase margin at ff, 0 C, 1.32 V
from 59.2 to 63.2 deg, most of it from the vdd dummy. The extracted figures
in doc/layout.rst keep Magic's areas, which errs on the safe side.

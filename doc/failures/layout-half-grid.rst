Contacts lost on a half-grid track
==================================

The first compact layout of cmfb1 passed the kit's DRC but failed LVS with
one resistor, six nMOS and two pMOS short ("rhigh: 5 in the layout, 6 in the
schematic", 44 nets in the layout against 16). Magic's own check found 67
Via1 areas narrower than 0.2 um. The resistor tracks started 1.4 um past the
rhigh heads, and a head of the 84.575 um unit sits at 42.5675 um, off the
5 nm grid. Every track, and the transistor rows stacked on them, then lay
2.5 nm off the grid. ``draw::snap`` rounds each edge of a 0.2 um via area on
its own, so some areas came out 0.195 um wide, too small for Magic to cut a
Via1, and those contacts were simply missing.

The first track level is now rounded to 0.1 um, so every coordinate built
on it stays on the grid. A length whose half is not a multiple of 5 nm
needs the same care wherever positions are taken from it.

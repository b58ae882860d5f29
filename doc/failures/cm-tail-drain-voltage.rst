Second-stage tail of the CM error amplifier above its design current
====================================================================

The first two-stage error amplifier put an nMOS pair with a pMOS mirror in
front of the old well stage, an nMOS pair that steers its tail between VDD
and the well resistor. The deepest drop is then the tail current times R.
At ff, 1.32 V, 70 C the tails ran at 6.0 uA instead of 4 uA (cmfb1) and
3.0 uA instead of 2 uA (cmfb2), so the bound reached 0.35 V, and more at ss
with R at its high corner. The second stage's inputs sat at VDD minus the
pMOS mirror's VSG, so the tail saw 0.5 to 0.8 V of VDS against the 0.15 to
0.25 V of the bias diode. This kit's lv nMOS gains about 10% of current for
each 100 mV of VDS at 1 uA, and still about 4% at L = 8 um.

We turned the first stage around. A pMOS pair now drives a stacked nMOS
mirror whose diode side sits at two VGS, so the second stage's tail sits at
one VGS, the same VDS as the bias diode. The tails then run at 4.0 to
4.2 uA and 2.0 to 2.1 uA over the corners at the balance point.

With the pair fully steered the first stage's output still rises towards
VDD and takes the tail's drain with it, so the tail runs about 25% high at
the limit. The first cut of R (250 squares) gave a limit of 366 mV at ss,
1.32 V, 70 C. R is now 198 squares for cmfb1 and 396 for cmfb2, which puts
the limit at 228 to 291 mV over the corners and both ends. ``cm_loop``
prints it as ``well1_drop_limit_mv`` and ``well2_drop_limit_mv``.

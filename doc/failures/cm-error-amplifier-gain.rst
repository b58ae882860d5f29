CM error of the second loop near the limit
==========================================

The second CM loop left 18 mV of CM error at tt and 29 mV at ss, 1.08 V,
0 C. The error amplifier's gain into the well is only about 3, because the
deepest drop (Ie - Ic) R is held to 0.33 V at the high-resistor corner. The
loop settles where the needed drop meets the drop at zero input. OTA2
needed about 108 mV, but the zero-input drop was 82 mV. Near that point
the pMOS current source beside R is close to triode, which lowers the gain
further.

We moved cmfb2's zero-input drop up to about 100 mV (R = 100 k, Ic = 1 uA),
which keeps (Ie - Ic) R at 0.33 V with the wcs sheet resistance. The
sweep over temperature and supply then showed the same problem in both
loops at 1.08 V and 70 C, where the needed drop reaches 120 mV. There the
CM error was 29 to 37 mV, because the error pair (16/2 um at 2 to 4 uA a
side) sat in moderate inversion and gave a gain near 1.2 into R. We
widened the pair to 64/2 um, which brought tt at 1.08 V and 70 C from 29
to 21 mV. A larger loop gain needs another stage or a clamp on the well,
and neither was tried.

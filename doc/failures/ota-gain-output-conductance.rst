OTA gain limited by the pair's output conductance
=================================================

The plan expected 34 dB from a 310 uS pair into about 160 k. In this kit the
lv nMOS in weak inversion has a gds near 7 to 10 uS at 12 uA. Going from
L = 1 um to L = 4 um lowers it only from 8.9 to 5.9 uS, so the pair's own
gm/gds is about 40. With the resistive loads (R2, Rsum1 and the CM sense,
about 5 uS) the first OTA gave 27 dB in hand analysis and 29 dB in the
bench, below the 30 dB of the specification.

We added a cross-coupled nMOS pair across the outputs, fed by its own
1 uA sink from the bias diode. Its differential conductance is about
-10 uS, which cancels most of the pair's gds and leaves the net output
conductance positive at every corner. The extra sink current is counted in
the load balance. A cascode was not an option, because the pair and tail
already use the whole headroom at ss, 1.08 V.

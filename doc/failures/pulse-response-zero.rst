Pulse response bent by the zero resistor
========================================

The pulse bench opens the model's loop after the comparator, feeds one
clock of DAC pulse and samples the sum node at the following clock edges.
For NTF = (1 - z^-1)^2 with an NRZ DAC those samples must follow 2, 3, 4,
5, ... after one common scale. On the parameters that the block benches
measure, the first six taps first missed that line by 17% at ff, 29% at tt
and 46% at ss, always worst at the first tap. With OTA1's gm fitted to the
integrator's measured step (last paragraph) they miss it by 3.5% at ff, 12%
at tt and 28% at ss, so the row of 5% per tap is missed at tt and ss.

The cause is the zero resistor in series with C1. It was sized near 1/gm
of OTA1 at its lowest gm (ff, 70 C) to cancel the feedthrough of the
single-stage OTA, and at the other corners it over-compensates. The first
integrator then carries a proportional term of weight w = (Rz - 1/gm) C1 / T
besides its integral, about 0.3 at tt and 0.4 at ss. While the DAC pulse
lasts, y1 carries w on top of its ramp, and integ2 integrates it, so the
taps become 2 + 2.5 w, then n + 1 + w. Rescaling the sum's two resistors
can take up the constant w of the later taps but not the extra 1.5 w of
the first, which leaves about 20% at tt.

With the first fit the model put the SNDR at 69.3 dB at tt (69.7 dB for the
ideal loop) and at 66.4 dB at ss, where its HD3 rose to -70 dBc. With the
measured step it gives 70.3 dB at tt and 68.4 dB at ss (HD3 -80.7 dBc),
``make sndr``. A direct path from
the DAC to the sum node could take out the first tap's excess at one
corner, but w follows 1/gm, which no rppd resistor tracks, so the row
would still be missed at the other corners until the zero tracks OTA1's gm
(for instance a resistor set by a replica of OTA1's bias). Nothing in the
design was changed for this note.

The weights of 0.3 and 0.4 came from gm1 as the model then fitted it. The
transistors' integrator measures 0.14 at tt and 0.22 at ss, and with gm1
fitted to that the pulse figure reads 12% at tt and 28% at ss
(``doc/failures/integrator-step-gm.rst``).

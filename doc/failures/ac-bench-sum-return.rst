AC bench read the sum path instead of the OTA's loads
=====================================================

The first ota1_ac run gave 20.6 dB of OTA gain, flat from 10 Hz to 1 kHz.
With the sum block removed it was 33 dB. The second integrator, biased by
1 GH across C2, has a large gain at 100 Hz to 1 kHz, so y2 moved by many
times y1 and returned through Rsum2 and Rsum1 into the first OTA's outputs.
That is a loop interaction and not the resistive load that the
specification's gain row describes.

In ota1_ac and in the noise bench, integ2 is biased by 1 H instead. This
keeps y2 quiet below 100 kHz, and integ2 still integrates above 1 MHz,
where the loop gain crosses unity. The model has to carry the y2 return
through the sum node on its own.

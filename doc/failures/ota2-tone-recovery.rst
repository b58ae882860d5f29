Tone rows missed after the OTA2 gain change
===========================================

With the new OTA2 the tone bench at ff read 96.5 mV of drain room for the
OTA1 pair and 94.5 mV for the OTA2 pair, against 122 and 113 mV before and
the 100 mV of the rows ota1_pair_tone and ota2_pair_tone. The minima fall
at clock 33.5 (OTA2) and 38.5 (OTA1), at the start of the window, while
the loop still recovers from its start state. The bench pins y1 and y2
with .ic but not the virtual grounds, as the design review of the first
cut points out.

At OTA2's minimum the output CM (653 mV) and the tail (355 mV) are the
same as before. Only y2 is larger (406 mV against 371 mV), because the
second integrator now leaks far less and does not pull y2 back during the
recovery. From clock 40 on, a copy of the tone deck that writes its
waveforms shows at least 118 mV for the OTA1 pair and 143 mV for the OTA2
pair. From clock 64 on, y2 peaks at 272 mV differential (222 mV before).

This is not fixed in OTA2. A narrower pair would buy about 20 mV at the
cost of gain and of tail margin at ss, and OTA1's row would still miss.
The fix belongs in the tone bench: a start state that pins the virtual
grounds, and a check that no minimum falls in the first clocks.

The tone bench now starts from a reset state that also pins the virtual
grounds, reads its window 64 clocks in, and fails when a minimum falls in
the first 4 clocks of that window. With the zero resistors beside C1
(``integrator-feedthrough.rst``) the pairs keep 202 and 216 mV at ff with
the comparator centred and 20 mV off either way.

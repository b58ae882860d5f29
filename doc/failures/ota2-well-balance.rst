OTA2's loads balanced outside the CM loop's range
=================================================

The cross pair's sinks draw 0.6 to 1.2 uA more from each output, so the
loads of OTA2 had to be counted again against a smaller 0.5 uA reference.
We read the balancing well drop, the drop at which the output CM sits
exactly at mid-supply, with the well driven by an ideal high-gain loop in
a diagnostic deck.

The first count, seven fingers of the reference, with the cross sinks as
plain mirrors, balanced below 45 mV at ff, 1.32 V, 70 C, and today's cmfb2
stopped 34 mV above mid-supply there, so ota2_ac failed its
operating-point check. Seven fingers with the degenerated sinks balanced
at 122 to 217 mV, and cmfb2 stopped 33 to 38 mV low at ss, 1.08 V and at
tt, 70 C, 1.08 V. Eight 2 um fingers balanced at 47 to 143 mV, below the
50 mV that the next CM loop is built for.

Eight fingers of 1.875 um balance at 82 to 176 mV over the corners and
both ends (92 to 153 mV with the resistors at the opposite corner), which
leaves room on both sides of the 50 to 220 mV that the next CM loop
covers. With today's cmfb2 the CM error in ota2_ac is then at most 23.6 mV
(ss, 70 C, 1.08 V).

Load currents above the tail at mid-supply
==========================================

With the loads mirrored at 45% of the nominal tail, both OTA outputs rose
far above mid-supply (OTA1 by 95 mV, OTA2 by 270 mV) and the wells sat at
VDD. Two effects were missing from the plan. The nMOS mirrors in this kit
have a strong channel-length modulation, so the tail (VDS near 0.3 V) and
the load reference sink (VDS near 0.5 V) run about 15% above the diode
that sets them. The pMOS loads then copy the high reference. Also, the sum
block's pull-ups feed about 0.55 uA into each y1 node and 0.6 uA into each
y2 node through the sum resistors.

We cut OTA1's loads to 9 units of the reference finger and OTA2's to 4
units of a half-density reference (about 3.3 uA against a 4.5 uA side
current). The wells now drop by 60 to 110 mV at tt, which is inside the
range that the error amplifiers can hold with a small CM error.

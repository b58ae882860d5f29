OTA1's cross pair sinks as one wide finger
==========================================

OTA1's schematic gave each cross pair sink one 24 um finger and called it
three diode units (3 uA). Drawn as three 8 um unit fingers, the sinks fell to
about 3.5 uA, the loads were then too strong even with the well at VDD, and
ota1_ac failed its operating point at 3 of the 4 ends at tt with a CM error
of 49 mV. In this kit's nMOS model the current per um of width grows with
the finger width in weak inversion. At the diode's VGS and 0.3 V of VDS, a
4, 8, 16, 24 and 48 um finger carry 0.095, 0.136, 0.206, 0.26 and 0.37 uA
per um. The single 24 um finger carried 5.8 uA, 5.3 diode units, and the CM
balance had been set with it.

The sinks are now six unit fingers each (48 um), so that the ratio to the
diode is a count of equal fingers. Five units left the well drop at 20 mV at
the cold, 1.32 V ends, and six keep it at 63 to 142 mV against 60 to 123 mV
before. Every mirror from the bias diode is now built from its 8 um finger.

OTA2 tone row after the CM loop's gain rose
===========================================

With the two-stage error amplifiers the row ota2_pair_tone gave 94.6 mV at
ff against its 100 mV (113 mV before). The smallest VDS of OTA2's pair falls
at 12.7 us, the first clock of the window, which is the start-up recovery
of design-review finding 22 and not the steady tone. From 50 us on the
smallest VDS is 192 mV for OTA2 and 126 mV for OTA1. The first cut's CM loop
left OTA2's output CM about 21 mV high at ff, which gave the recovery dip
that much more drain room, and the CM now sits within 0.1 mV of mid-supply.

We kept the CM at mid-supply. The row stands in ``signoff/pending`` until
the tone bench starts from a reset state that pins the virtual grounds.

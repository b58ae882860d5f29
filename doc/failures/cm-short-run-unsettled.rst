Short transient too short for the CM over the mismatch run
==========================================================

The CM error over the mismatch run at ss and ff, 70 C, was first read from
a 12-clock modulator run from a reset state, averaged over its last six
clocks. On the same mismatch samples (the same netlist and seed) a 100-clock
run gave different figures: 2.29 against 4.18 mV for OTA1 in sample 13, and
2.46 against 0.37 mV for OTA2 in sample 6. The modulator's own states take
about 25 clocks to settle from reset, and OTA2's well drop follows them, from
76 to 139 mV in sample 13, with a tracking error of about 2 mV on the way.

The rows now read ``cm_op``, the operating point of both integrators in the
fixture of the AC benches, which is the settled state. Over 20 samples its
spread (1.8 and 1.6 mV rms for OTA1 and OTA2 at tt, 70 C) matches that of
the 100-clock start-up bench at tt (1.9 and 2.1 mV rms).

The start-up bench has since been cut to 64 clocks, with its CM figures
over clocks 44 to 64, which agree with those of the 100-clock run within
0.05 mV over the same 20 samples (``doc/failures/ci-time.rst``).

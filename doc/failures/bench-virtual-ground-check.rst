Virtual-ground check tied to the output CM
==========================================

The bench inductor with its series source ties each virtual ground to its
output at DC. A CM error of 7 mV at the output then moved the virtual
grounds by 7 mV, and the 5 mV check failed, although the virtual grounds in
the modulator are set by the resistors alone. The series source was also
carrying DC current into the OTA outputs.

The benches now solve the operating point once, set each series source to
the resistor-set level minus the output CM that was found, and solve twice
more. The virtual grounds then sit within 1.6 mV of their level at tt, and
the check still fails a bench whose lift is missing or wrong.

Tone peak on the window's first clocks
======================================

Once the tone bench at ff with the comparator centred ran to its end, it
refused its own result: OTA1's pair had its least drain room at clock 67.5,
inside the first 4 clocks of the window, which the bench takes for the
start-up recovery. It was the tone and not the recovery. The 10 kHz tone
has a period of 256 clocks and started at zero, so its first peak fell on
clock 64, exactly where the window opens.

The tone now starts at its peak (a phase of 90 degrees), so the window
opens on a zero crossing and both peaks lie well inside it. The same case
then gives 202.7 mV for OTA1's pair at clock 284.5 and 240.9 mV for OTA2's
(``signoff sim signoff/dialoop.toml tone --corner ff --at cmp_offset=0``).

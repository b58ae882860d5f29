Waveform time column stopped increasing
=======================================

The first floor run wrote its waveform with ngspice's default precision.
Past 1 ms, nine digits no longer separate the few-picosecond steps that
ngspice takes at the clock edges, so two rows carried the same time and the
waveform reader rejected the file. The spectrum decks now set numdgt=12
before wrdata, which resolves 1e-15 s at the end of the run.

Spectrum run stopped at reltol=1e-3
===================================

The ideal loop of the spectrum floor loses nothing at reltol=1e-3 with a
10 ns largest step, and 200 clocks of the transistor deck ran 2.6 times
faster there than at reltol=1e-4 with a 2 ns step, so the first spectrum
run at tt used it. It stopped with "timestep too small" at the bench node
ibias after 0.495 ms (clock 1266 of 4160), with the step down to
1.25e-20 s. The ideal loop has no device that can tell how loose a
tolerance the PSP models take, and a short run does not reach the stop.

The spectrum decks now run at reltol=1e-4, as the other transient benches
do, and take the time saved from the largest step instead (10 ns, within
0.3 dB of the discrete-time loop over 64 tone phases).

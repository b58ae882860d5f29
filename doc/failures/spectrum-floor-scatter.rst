Spectrum floor read from single records
=======================================

The first floor runs compared the ideal loop in ngspice with the
discrete-time loop one record each, as the earlier floor figures had been
taken. The figures jumped about with the settings, and a tighter tolerance
was often worse (gear, 2 ns largest step: 69.6 dB at reltol=1e-4, 67.8 dB at
1e-5, 68.5 dB at 1e-6, against 71.9 dB for the discrete-time loop). The
cause is the analysis, not the simulator. A 4096-point record of a one-bit
second-order loop leaves about 22 noise bins in band, weighted towards the
band edge, and the discrete-time loop alone spreads from 64.9 to 75.6 dB
over 64 tone phases, with a deviation of 1.8 dB. Any change of settings
moves the bits and so draws another record.

The floor is now a power mean over an ensemble of tone phases (the phase
parameter of the spectrum decks), compared with the discrete-time loop over
the same number of phases. Over 64 phases every setting up to a 20 ns step
lies within 0.7 dB of the discrete-time loop. A single transistor record still carries
the same scatter, which the figures in doc/spectrum.rst state.

The first floor fixture also clocked its flop through an adc_bridge on the
analog clock, which fires at the first time point past the crossing and so
moves each DAC edge by up to a time step. That error is not shaped. Over 64
phases it cost 0.3 dB at a 2 ns step (69.2 against 69.5 dB), within the
ensemble's resolution, but the flop now runs from a d_pwm clock that crosses
with clk, and the DAC edges repeat to within 1e-16 s.

Start-up settling read the CM ripple of OTA2
============================================

The first start-up bench took the settling time as the last instant at which
the instantaneous CM of each OTA was more than 30 mV from mid-supply. OTA2
never settled by that reading at ss, 70 C and at ff (36.9 us against the
10 us row), although its averaged CM error was 13 to 24 mV. The y2 nodes
carry a CM ripple at fs of up to 60 mV peak to peak at ff, 70 C. The
comparator's kickback reaches them through Rsum2, and OTA2's CM loop, with
its crossover near 1 MHz, cannot follow it.

The bench now reads the CM error through a one-clock RC filter, which
removes the ripple and adds about one clock of lag. The ripple itself is
real and stays in the design for now. Less kickback, or a CM capacitor on
y2, would cut it, and the model must carry it once it is built.

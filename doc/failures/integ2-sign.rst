Second integrator wired with the wrong sign
===========================================

The first top level crossed both the inputs and the outputs of integ2, on the
reasoning that both integrators invert. The two crossings cancel, so y2 came
out as -y1/(s tau2) and the CIFF sum subtracted the second state instead of
adding it. The stability benches copied the same wiring, where it also moved
the OTA gain readings by about 0.2 dB.

Only integ2's inputs are crossed now (inp = y1n, inn = y1p, outp = y2p,
outn = y2n), which gives y2 = +y1/(s tau2). The benches build their
integrators from the same wiring, and the header of the top level states
the sign of each state.

* Tone, supplies, run length and options shared by the spectrum decks
* A -6.02 dBFS tone at bin 7 of 4096 clocks (fs 7/4096, 4.375 kHz), so HD2 and
* HD3 fall at bins 14 and 21, in band. 64 settling clocks come first.
* The fixture supplies the clock on clk and the bitstream on bit. phase (in
* degrees) starts the tone elsewhere for an ensemble of runs.

.param vdd=1.2
.param tclk=390.625n
.param full_scale={0.75*vdd}
.param amplitude={0.5*full_scale/2}
.param ftone={7/(4096*tclk)}
.param run_clocks={64+4096}
.param tstop={run_clocks*tclk+tclk/4}
.param phase=0

* supplies: the IP alone on vdd, bench drivers on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input pins in antiphase
Vinp inp_src 0 sin({vdd/2} {amplitude} {ftone} 0 0 {phase})
Vinn inn_src 0 sin({vdd/2} {-amplitude} {ftone} 0 0 {phase})

* bias current sunk from the ibias pin
Ibias ibias 0 2u

* integrators start at mid-supply, as after a reset
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}

* Integration settings, parameters so that a sweep can set them. Over 64 tone
* phases the ideal loop of spectrum_floor.sp stays within 0.3 dB of the
* discrete-time loop at reltol=1e-4 up to a 10 ns step (doc/spectrum.rst).
* reltol=1e-3 would run the transistors faster still, but a long run stopped
* there with "timestep too small".
.param rel_tol=1e-4 abs_tol=1e-12 volt_tol=1e-6 charge_tol=1e-14 max_step=10n
* Newton may take up to 100 iterations at a time point before the step is cut
* (ngspice's default is 10). It changes no tolerance.
.options method=gear reltol={rel_tol} abstol={abs_tol} vntol={volt_tol} chgtol={charge_tol} itl4=100
.save v(clk) v(bit)
.tran 1n {tstop} 0 {max_step}

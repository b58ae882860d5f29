DIALOOP spectrum floor, the ideal loop under the spectrum deck's tone and options
* The bitstream's spectrum is taken by scripts/spectrum.tcl from spectrum.txt.

.include benches/spectrum_run.spice
.include benches/ideal_modulator.spice

.control
set num_threads=1
run
* Twelve digits, or times past 1 ms merge the few-ps steps at the clock edges
* and the time column stops increasing.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt v(clk) v(bit)
* stop here, or batch mode runs the .tran a second time
quit
.endc
.end

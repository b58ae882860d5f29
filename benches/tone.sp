DIALOOP modulator with a -6.02 dBFS tone, drain room of the input pairs
* A 10 kHz tone (fs/256) at half of full scale. The window is the last 256
* of 320 clocks. Figures over it: the smallest VDS of each input pair, the
* tail margins and the peak differential swing of y1 and y2.

.param tclk=390.625n
.param full_scale={0.75*vdd}
.param amplitude={0.5*full_scale/2}
.param ftone={1/(256*tclk)}
.param tstart={64*tclk}
.param tstop={320*tclk}
.param cmp_offset=0
.param vg1={vdd*0.5*(1/135+1/180)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tearly={tstart+4*tclk}
.csparam cmp_offset={cmp_offset}

.include benches/modulator.spice

* supplies: the IP alone on vdd, bench drivers on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input pins in antiphase
* The tone starts at its peak, so the window opens on a zero crossing and both
* peaks fall well inside it. A peak on the window's first clocks would look
* like the start-up recovery that the check below refuses.
Vinp inp_src 0 sin({vdd/2} {amplitude} {ftone} 0 0 90)
Vinn inn_src 0 sin({vdd/2} {-amplitude} {ftone} 0 0 90)

* bias current sunk from the ibias pin
Ibias ibias 0 2u

.options method=gear reltol=1e-4

* Reset state: integrators at mid-supply and the virtual grounds at the level
* their resistors set. Left free, the virtual grounds start up to 0.5 V apart
* and the recovery, not the tone, sets the smallest drain room.
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
+ v(xdut.xinteg1.vgp)={vg1} v(xdut.xinteg1.vgn)={vg1}
+ v(xdut.xinteg2.vgp)={vg2} v(xdut.xinteg2.vgn)={vg2}
.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ v(xdut.xinteg1.xota.tail) v(xdut.xinteg2.xota.tail)
+ @n.xtail1.nsg13_lv_nmos[vdss] @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
.tran 1n {tstop} 0 2n

.control
set num_threads=1

* comparator offset, as a threshold shift of its positive input device
alter @n.xdut.xcomp.xmip.nsg13_lv_nmos[delvto] = $&cmp_offset
run

* pair drain room, tail margin and state swing over the window
let pair1 = (v(xdut.y1p) + v(xdut.y1n) - abs(v(xdut.y1p) - v(xdut.y1n)))/2 - v(xdut.xinteg1.xota.tail)
let pair2 = (v(xdut.y2p) + v(xdut.y2n) - abs(v(xdut.y2p) - v(xdut.y2n)))/2 - v(xdut.xinteg2.xota.tail)
let margin1 = v(xdut.xinteg1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss]
let margin2 = v(xdut.xinteg2.xota.tail) - @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
let y1 = abs(v(xdut.y1p) - v(xdut.y1n))
let y2 = abs(v(xdut.y2p) - v(xdut.y2n))
meas tran pair1_min min pair1 from=$&tstart to=$&tstop
meas tran pair2_min min pair2 from=$&tstart to=$&tstop
meas tran pair1_at min_at pair1 from=$&tstart to=$&tstop
meas tran pair2_at min_at pair2 from=$&tstart to=$&tstop
meas tran margin1_min min margin1 from=$&tstart to=$&tstop
meas tran margin2_min min margin2 from=$&tstart to=$&tstop
meas tran y1_max max y1 from=$&tstart to=$&tstop
meas tran y2_max max y2 from=$&tstart to=$&tstop
let pair1_vds_min_mv = pair1_min*1e3
let pair2_vds_min_mv = pair2_min*1e3
let tail1_margin_mv = margin1_min*1e3
let tail2_margin_mv = margin2_min*1e3
let y1_peak_mv = y1_max*1e3
let y2_peak_mv = y2_max*1e3

* A minimum in the first clocks of the window is start-up recovery, not the
* tone, so the run fails rather than report it.
if (pair1_at lt tearly) or (pair2_at lt tearly)
  echo "tone: a pair VDS minimum falls in the first 4 clocks of the window"
  quit 1
end
print pair1_vds_min_mv pair2_vds_min_mv tail1_margin_mv tail2_margin_mv y1_peak_mv y2_peak_mv
* stop here, or batch mode runs the .tran a second time
quit
.endc
.end

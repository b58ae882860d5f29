DIALOOP overload, the input beyond full scale for a few clocks
* From a reset state at half scale, the input steps to +1.25 FS for 8 clocks,
* then to -1.25 FS for 8 clocks, then back to half scale for 16 clocks.
* Figures: the deepest well drop of each OTA from the overload on, and the
* time after the overload at which each output CM is last more than 30 mV
* from mid-supply.

.param tclk=390.625n
.param tedge=10n
.param full_scale={0.75*vdd}
.param tpos={8*tclk}
.param tneg={16*tclk}
.param trelease={24*tclk}
.param tstop={40*tclk}
.param vhalf={0.5*full_scale/2}
.param vover={1.25*full_scale/2}
.csparam tpos={tpos}
.csparam trelease={trelease}
.csparam tstop={tstop}

.include benches/modulator.spice

* supplies: the IP alone on vdd, bench drivers on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input pins, half scale, +1.25 FS, -1.25 FS, half scale
Vinp inp_src 0 pwl(0 {vdd/2+vhalf} {tpos} {vdd/2+vhalf} {tpos+tedge} {vdd/2+vover}
+ {tneg} {vdd/2+vover} {tneg+tedge} {vdd/2-vover} {trelease} {vdd/2-vover}
+ {trelease+tedge} {vdd/2+vhalf})
Vinn inn_src 0 pwl(0 {vdd/2-vhalf} {tpos} {vdd/2-vhalf} {tpos+tedge} {vdd/2-vover}
+ {tneg} {vdd/2-vover} {tneg+tedge} {vdd/2+vover} {trelease} {vdd/2+vover}
+ {trelease+tedge} {vdd/2-vhalf})

* bias current sunk from the ibias pin
Ibias ibias 0 2u

* CM error through a one-clock RC filter, as in the start-up bench
Rfilt1 cm1 cm1f 1k
Cfilt1 cm1f 0 {tclk/1k}
Rfilt2 cm2 cm2f 1k
Cfilt2 cm2f 0 {tclk/1k}
Berr1 err1 0 v=abs(v(cm1f)-{vdd/2})
Berr2 err2 0 v=abs(v(cm2f)-{vdd/2})

.options method=gear reltol=1e-4

* integrators start at mid-supply, as after a reset
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.save v(vdd) v(err1) v(err2) v(xdut.xinteg1.well) v(xdut.xinteg2.well)
.tran 1n {tstop} 0 2n

.control
set num_threads=1
run

* deepest well drop from the overload on
let drop1 = v(vdd) - v(xdut.xinteg1.well)
let drop2 = v(vdd) - v(xdut.xinteg2.well)
meas tran drop1_max max drop1 from=$&tpos to=$&tstop
meas tran drop2_max max drop2 from=$&tpos to=$&tstop
let well1_drop_peak_mv = drop1_max*1e3
let well2_drop_peak_mv = drop2_max*1e3
print well1_drop_peak_mv well2_drop_peak_mv

* recovery after the overload
let late1 = vecmax(time*(v(err1) gt 0.03)) - trelease
let late2 = vecmax(time*(v(err2) gt 0.03)) - trelease
let cm1_recover_us = 1e6*(late1 + abs(late1))/2
let cm2_recover_us = 1e6*(late2 + abs(late2))/2
print cm1_recover_us cm2_recover_us
* stop here, or batch mode runs the .tran a second time
quit
.endc
.end

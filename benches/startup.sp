DIALOOP start-up, supply and bias ramp then 64 clocks
* The supply, the bench drivers, the input and the bias current all ramp from
* zero over 2 us. Figures: the time after the ramp at which each OTA's output
* CM is last more than 30 mV from mid-supply, and the CM figures over the
* last 20 clocks. The modulator's states settle in about 25 clocks from reset
* and OTA2's well follows them; over the 20 mismatch samples at tt the
* figures of clocks 44 to 64 lie within 0.05 mV (CM) and 0.5 mV (wells, tail
* margins) of those of clocks 80 to 100.

.param vin_fs=0.5
.param tclk=390.625n
.param tramp=2u
.param full_scale={0.75*vdd}
.param vinp={vdd/2+vin_fs*full_scale/2}
.param vinn={vdd/2-vin_fs*full_scale/2}
.param tsettle={44*tclk}
.param tstop={64*tclk}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.csparam tramp={tramp}

.include benches/modulator.spice

* supplies ramp together
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 pwl(0 0 {tramp} {vdd})

* input pins, ramping with the supply
Vinp inp_src 0 pwl(0 0 {tramp} {vinp})
Vinn inn_src 0 pwl(0 0 {tramp} {vinn})

* bias current ramps with the supply
Ibias ibias 0 pwl(0 0 {tramp} 2u)

* CM error against the final mid-supply for the settling time, through a
* one-clock RC filter. The comparator's kickback leaves a CM ripple at fs on
* y2 of up to 60 mV peak to peak at ff, which is no CM level. The filter
* adds about one clock of lag, which only lengthens the figure.
Rfilt1 cm1 cm1f 1k
Cfilt1 cm1f 0 {tclk/1k}
Rfilt2 cm2 cm2f 1k
Cfilt2 cm2f 0 {tclk/1k}
Berr1 err1 0 v=abs(v(cm1f)-{vdd/2})
Berr2 err2 0 v=abs(v(cm2f)-{vdd/2})

.options method=gear reltol=1e-4
.save v(vdd) v(cm1) v(cm2) v(err1) v(err2) v(xdut.xinteg1.well) v(xdut.xinteg2.well)
+ v(xdut.xinteg1.xota.tail) v(xdut.xinteg2.xota.tail)
+ @n.xtail1.nsg13_lv_nmos[vdss] @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
.tran 1n {tstop} 0 2n

* CM figures over the last 20 clocks
.meas tran cm1_avg avg v(cm1) from={tsettle} to={tstop}
.meas tran cm2_avg avg v(cm2) from={tsettle} to={tstop}
.meas tran cm1_error_mv param='abs(cm1_avg-vdd/2)*1e3'
.meas tran cm2_error_mv param='abs(cm2_avg-vdd/2)*1e3'
.meas tran well1_avg avg v(xdut.xinteg1.well) from={tsettle} to={tstop}
.meas tran well2_avg avg v(xdut.xinteg2.well) from={tsettle} to={tstop}
.meas tran well1_drop_mv param='(vdd-well1_avg)*1e3'
.meas tran well2_drop_mv param='(vdd-well2_avg)*1e3'

.control
set num_threads=1
run
let margin1 = v(xdut.xinteg1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss]
let margin2 = v(xdut.xinteg2.xota.tail) - @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
meas tran margin1_min min margin1 from=$&tsettle to=$&tstop
meas tran margin2_min min margin2 from=$&tsettle to=$&tstop
let tail1_margin_mv = margin1_min*1e3
let tail2_margin_mv = margin2_min*1e3
print tail1_margin_mv tail2_margin_mv

* settling: the last instant with more than 30 mV of error, counted from the
* end of the ramp; a loop that never settles gives the whole run
let late1 = vecmax(time*(v(err1) gt 0.03)) - tramp
let late2 = vecmax(time*(v(err2) gt 0.03)) - tramp
let cm1_settle_us = 1e6*(late1 + abs(late1))/2
let cm2_settle_us = 1e6*(late2 + abs(late2))/2
print cm1_settle_us cm2_settle_us

* deepest well drop after the ramp, start-up and overload included
let drop1 = v(vdd) - v(xdut.xinteg1.well)
let drop2 = v(vdd) - v(xdut.xinteg2.well)
meas tran drop1_max max drop1 from=$&tramp to=$&tstop
meas tran drop2_max max drop2 from=$&tramp to=$&tstop
let well1_drop_peak_mv = drop1_max*1e3
let well2_drop_peak_mv = drop2_max*1e3
print well1_drop_peak_mv well2_drop_peak_mv
* stop here, or batch mode runs the .tran a second time
quit
.endc
.end

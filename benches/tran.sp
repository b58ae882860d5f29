DIALOOP modulator, 288 clocks at a DC input
* Input per pin: inp = VDD/2 + vin_fs FS/2, inn = VDD/2 - vin_fs FS/2, FS = 0.75 VDD.
* Figures over the last 256 clocks: the density and the clock-to-DAC delay (by
* scripts/tran_post.tcl), power, CM error, well drop and tail margin of both
* OTAs, smallest pair VDS.

.param vin_fs=0.5
.param tclk=390.625n
.param full_scale={0.75*vdd}
.param vinp={vdd/2+vin_fs*full_scale/2}
.param vinn={vdd/2-vin_fs*full_scale/2}
.param tstart={32*tclk}
.param tstop={288*tclk+tclk/4}
.csparam tstart={tstart}
.csparam tstop={tstop}

.include benches/modulator.spice

* supplies: the IP alone on vdd, bench drivers on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* input pins
Vinp inp_src 0 {vinp}
Vinn inn_src 0 {vinn}

* bias current sunk from the ibias pin
Ibias ibias 0 2u

.options method=gear reltol=1e-4

* Start both integrators at mid-supply, as after a reset. Without it the
* operating point, which has no DC feedback around the integrators, leaves
* them railed, and recovery eats most of the 32 settling clocks.
.ic v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.save v(clk) v(bit) v(inp_src) v(inn_src) i(vdd) v(cm1) v(cm2) v(xdut.dacp) v(xdut.dacn)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ v(xdut.xinteg1.well) v(xdut.xinteg2.well)
+ v(xdut.xinteg1.xota.tail) v(xdut.xinteg2.xota.tail)
+ @n.xtail1.nsg13_lv_nmos[vdss] @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
.tran 1n {tstop} 0 2n

* supply power, bias current included
.meas tran supply_avg avg i(vdd) from={tstart} to={tstop}
.meas tran power_uw param='-supply_avg*vdd*1e6'

* output common mode of each OTA
.meas tran cm1_avg avg v(cm1) from={tstart} to={tstop}
.meas tran cm2_avg avg v(cm2) from={tstart} to={tstop}
.meas tran cm1_error_mv param='abs(cm1_avg-vdd/2)*1e3'
.meas tran cm2_error_mv param='abs(cm2_avg-vdd/2)*1e3'

* load n-wells below VDD
.meas tran well1_avg avg v(xdut.xinteg1.well) from={tstart} to={tstop}
.meas tran well2_avg avg v(xdut.xinteg2.well) from={tstart} to={tstop}
.meas tran well1_drop_mv param='(vdd-well1_avg)*1e3'
.meas tran well2_drop_mv param='(vdd-well2_avg)*1e3'

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(clk) v(bit) v(inp_src) v(inn_src) v(xdut.dacp) v(xdut.dacn)

* tail VDS - VDSAT and the smallest pair VDS over the window
let margin1 = v(xdut.xinteg1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss]
let margin2 = v(xdut.xinteg2.xota.tail) - @n.xdut.xinteg2.xota.xtail.nsg13_lv_nmos[vdss]
let pair1 = (v(xdut.y1p) + v(xdut.y1n) - abs(v(xdut.y1p) - v(xdut.y1n)))/2 - v(xdut.xinteg1.xota.tail)
let pair2 = (v(xdut.y2p) + v(xdut.y2n) - abs(v(xdut.y2p) - v(xdut.y2n)))/2 - v(xdut.xinteg2.xota.tail)
meas tran margin1_min min margin1 from=$&tstart to=$&tstop
meas tran margin2_min min margin2 from=$&tstart to=$&tstop
meas tran pair1_min min pair1 from=$&tstart to=$&tstop
meas tran pair2_min min pair2 from=$&tstart to=$&tstop
let tail1_margin_mv = margin1_min*1e3
let tail2_margin_mv = margin2_min*1e3
let pair1_vds_min_mv = pair1_min*1e3
let pair2_vds_min_mv = pair2_min*1e3
print tail1_margin_mv tail2_margin_mv pair1_vds_min_mv pair2_vds_min_mv
* stop here, or batch mode runs the .tran a second time
quit
.endc
.end

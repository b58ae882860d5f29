OTA1 and OTA2 in their integrators: own DC gain against the differential output

.include cells/integ1.spice
.include cells/integ2.spice

* full scale and the virtual-ground levels set by the pull-downs, as in
* the integrator fixture
.param fs={0.75*vdd}
.param vg1={vdd*(0.875/135)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
.param span={0.7*vdd}
.param step={0.01*vdd}
.csparam supply={vdd}
.csparam level1={vg1}
.csparam level2={vg2}
.csparam span={span}
.csparam step={step}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* input, 100 ohm a side, at +FS against the DAC held with q high
vinn sn vss {vdd/2-fs/2}
vdiff sp sn {fs}
rsp sp inp 100
rsn sn inn 100
vq q vss {vdd}
vqb qb vss 0
xdac q qb dacp dacn vdd vss dac

* integrators wired as in the modulator
xint1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1
xint2 y1n y1p y2p y2n iota2 icm2 vdd vss integ2

* sum into the comparator, clock low as before a decision
xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcomp vss sump sumn q1 qb1 vdd vss comparator
xwy1p y1p vss cparasitic c=30f
xwy1n y1n vss cparasitic c=30f
xwy2p y2p vss cparasitic c=20f
xwy2n y2n vss cparasitic c=20f

* DC paths in place of C1 and C2
* Each virtual ground sits at its output plus the lift and half the swept
* offset, so the OTA holds the offset itself: y1 follows sweep1 and y2
* follows sweep2.
vlift1 lift1 0 {vg1-vdd/2}
vlift2 lift2 0 {vg2-vdd/2}
vsweep1 sweep1 0 0
vsweep2 sweep2 0 0
bhold1p xint1.vgp y1n v=v(lift1)+v(sweep1)/2
bhold1n xint1.vgn y1p v=v(lift1)-v(sweep1)/2
bhold2p xint2.vgp y2p v=v(lift2)-v(sweep2)/2
bhold2n xint2.vgn y2n v=v(lift2)+v(sweep2)/2

* The gain comes from differences between neighbouring points, a fraction
* of a millivolt at the OTA inputs, so each point is solved tightly.
.options reltol=1e-6 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames

* operating point checks
* The lifts come from the levels alone. The CM loops hold the outputs within
* 0.1 mV of mid-supply, and so the virtual grounds within 0.1 mV of their levels.
op
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg1_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let vg2_error_mv = 1000*max(abs(v(xint2.vgp) - level2), abs(v(xint2.vgn) - level2))
let well1_drop_mv = 1000*(supply - v(xint1.well))
let well2_drop_mv = 1000*(supply - v(xint2.well))
let op_ok = (cm1_error_mv lt 30) and (cm2_error_mv lt 30) and (vg1_error_mv lt 5) and (vg2_error_mv lt 5)
let op_ok = op_ok and (well1_drop_mv gt 0) and (well2_drop_mv gt 0)
print cm1_error_mv cm2_error_mv vg1_error_mv vg2_error_mv well1_drop_mv well2_drop_mv op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* each OTA's own output and input against its integrator's output
* The limits go into string variables, because a vector made here is not
* seen from the first sweep's plot, and a dc command that lacks a value
* runs the previous sweep again.
let low = -span
set low = $&low
set high = $&span
set step = $&step
dc vsweep1 $low $high $step
let y = v(y1p) - v(y1n)
let output = v(y1n) - v(y1p)
let input = v(xint1.vgn) - v(xint1.vgp)
wrdata swing1.txt y output input
dc vsweep2 $low $high $step
let y = v(y2p) - v(y2n)
let output = v(y2p) - v(y2n)
let input = v(xint2.vgn) - v(xint2.vgp)
wrdata swing2.txt y output input
quit
.endc
.end

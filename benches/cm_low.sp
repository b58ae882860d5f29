OTA2's tail with OTA1's output CM forced low
* OTA2's virtual grounds follow OTA1's output CM through R2 against the
* pull-downs, so an OTA1 CM error comes straight off OTA2's tail margin.

* bench inductors, resonance near 1 Hz across C1 and 4 Hz across C2
.param inductor1=1G
.param inductor2=1G
* KLU factors the extracted integrators about three times faster than the
* default solver; noopiter skips the plain Newton attempt, which failed at
* the integrators' operating points where it was looked at.
.options klu noopiter
.include benches/integrators.spice

* A bench current out of cmfb1's reference node pulls OTA1's output CM low.
* It is scaled from a first solution to a 34 mV shift, and the run fails if
* the shift ends up under 30 mV. The node keeps its name once cmfb1 is drawn.
iforce xint1.xcm.ref 0 dc 0
.csparam target=-0.034

.control

* Unlike the other benches, integ2's virtual ground follows OTA1's real
* output CM here, as R2 and the pull-downs set it in the modulator.
op
repeat 2
  let lift1 = level1 - (v(y1p) + v(y1n))/2
  let lift2 = ((v(y1p) + v(y1n))/2)*(1/500)/(1/500 + 1/5900) - (v(y2p) + v(y2n))/2
  alter vint1p dc = $&lift1
  alter vint1n dc = $&lift1
  alter vint2p dc = $&lift2
  alter vint2n dc = $&lift2
  op
end

* scale the current to the target shift, then solve again
let cm_rest = (v(y1p) + v(y1n))/2
set cm_rest = $&cm_rest
alter iforce dc = 10n
op
let per_amp = ((v(y1p) + v(y1n))/2 - $cm_rest)/10n
let force = target/per_amp
alter iforce dc = $&force
op
repeat 2
  let lift1 = level1 - (v(y1p) + v(y1n))/2
  let lift2 = ((v(y1p) + v(y1n))/2)*(1/500)/(1/500 + 1/5900) - (v(y2p) + v(y2n))/2
  alter vint1p dc = $&lift1
  alter vint1n dc = $&lift1
  alter vint2p dc = $&lift2
  alter vint2n dc = $&lift2
  op
end

let cm1_shift_mv = 1000*((v(y1p) + v(y1n))/2 - supply/2)
let tail1_margin_mv = 1000*(v(xint1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss])
let tail2_margin_mv = 1000*(v(xint2.xota.tail) - @n.xint2.xota.xtail.nsg13_lv_nmos[vdss])
print cm1_shift_mv tail1_margin_mv tail2_margin_mv
if cm1_shift_mv gt -30
  echo "cm_low: OTA1's output CM moved less than 30 mV low"
  quit 1
end
quit
.endc
.end

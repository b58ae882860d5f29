Output CM of both integrators at their operating point

* bench inductors, resonance near 1 Hz across C1 and 4 Hz across C2
.param inductor1=1G
.param inductor2=1G
* KLU factors the extracted integrators about three times faster than the
* default solver; noopiter skips the plain Newton attempt, which failed at
* the integrators' operating points where it was looked at.
.options klu noopiter
.include benches/integrators.spice

.control
* set each inductor's source to the lift the circuit really has, then solve again
op
repeat 2
  let lift1 = level1 - (v(y1p) + v(y1n))/2
  let lift2 = level2 - (v(y2p) + v(y2n))/2
  alter vint1p dc = $&lift1
  alter vint1n dc = $&lift1
  alter vint2p dc = $&lift2
  alter vint2n dc = $&lift2
  op
end

* The CM errors are printed whatever their size. Only an operating point with
* the virtual grounds away from their levels or a well above VDD stops the run.
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let well1_drop_mv = 1000*(supply - v(xint1.well))
let well2_drop_mv = 1000*(supply - v(xint2.well))
print cm1_error_mv cm2_error_mv vg_error_mv well1_drop_mv well2_drop_mv
if (vg_error_mv gt 5) or (well1_drop_mv lt 0) or (well2_drop_mv lt 0)
  echo "operating point off"
  quit 1
end
quit
.endc
.end

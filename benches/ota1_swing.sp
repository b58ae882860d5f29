OTA1 in its integrator: own gain at rest and at the steady y1 peak of a -6.02 dBFS tone

* bench inductors as in ota1_ac
.param inductor1=1G
.param inductor2=1
* KLU factors the extracted integrators about three times faster than the
* default solver; noopiter skips the plain Newton attempt, which failed at
* the integrators' operating points where it was looked at.
.options klu noopiter
.include benches/integrators.spice

* y1 held at its steady peak, which scales with VDD: 150 mV differential at
* 1.32 V. The tone bench reads up to 123 mV at ff, 1.32 V, and 20% more covers
* the spread of the corners' R and C.
.param y1_peak={0.114*vdd}
.csparam y1_peak={y1_peak}

.control
set wr_singlescale
set wr_vecnames

* operating point with the lift the circuit really has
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
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let op_ok = (cm1_error_mv lt 30) and (v(xint1.well) lt supply)
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end
let lift = @vint1p[dc]
set lift = $&lift
alter vdiff ac = 1

* own gain at a given y1, by the series sources of the bench inductors
* They move each output against its virtual ground, so the OTA holds the
* swing itself and the inductors carry no DC.
let step = y1_peak/2
set step = $&step
foreach sense 0 1 -1
  let shifted = $lift + $sense*$step
  alter vint1p dc = $&shifted
  let shifted = $lift - $sense*$step
  alter vint1n dc = $&shifted
  op
  let output = 1000*(v(y1p) - v(y1n))
  set output = $&output
  ac dec 20 100 1k
  let adb = db((v(xint1.drivep) - v(xint1.driven))/(v(xint1.vgn) - v(xint1.vgp)))
  meas ac gain avg adb from=100 to=1000
  set gain{$sense} = $&gain
  set output{$sense} = $output
end

* largest change of the gain over the swing, either way
let gain0_db = $gain0
let gain_up_db = $gain1
let gain_down_db = $gain-1
let output_up_mv = $output1
let output_down_mv = $output-1
let change_up = abs(gain0_db - gain_up_db)
let change_down = abs(gain0_db - gain_down_db)
let compression_db = (change_up + change_down + abs(change_up - change_down))/2
print gain0_db gain_up_db gain_down_db output_up_mv output_down_mv compression_db
quit
.endc
.end

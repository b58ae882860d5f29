OTA2 in its integrator: own gain, loop gain by Tian's method

* bench inductors, resonance near 1 Hz across C1 and 4 Hz across C2
.param inductor1=1G
.param inductor2=1G
* KLU factors the extracted integrators about three times faster than the
* default solver; noopiter skips the plain Newton attempt, which failed at
* the integrators' operating points where it was looked at.
.options klu noopiter
.include benches/integrators.spice

.control
set wr_singlescale
set wr_vecnames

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

* operating point
let vmid = supply/2
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint2.vgp) - level2), abs(v(xint2.vgn) - level2))
let well_drop_mv = 1000*(supply - v(xint2.well))
let tail_margin_mv = 1000*(v(xint2.xota.tail) - @n.xint2.xota.xtail.nsg13_lv_nmos[vdss])
let op_ok = (cm2_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0)
print cm2_error_mv vg_error_mv well_drop_mv tail_margin_mv op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* OTA gain, driven through the first integrator
alter vdiff ac = 1
ac dec 20 10 1G
let a = (v(xint2.drivep) - v(xint2.driven))/(v(xint2.vgn) - v(xint2.vgp))
wrdata otagain.txt a

* The cross pair cancels most of the output conductance. Were the net conductance
* negative, the bench would still settle and read a large gain, only of the wrong sign.
let again = real(a)
meas ac gain_real_100hz find again at=100
if gain_real_100hz le 0
  echo "gain_real_100hz <= 0"
  quit 1
end
alter vdiff ac = 0

* loop gain, voltage injection then current injection, both paths in opposite sense
* gbw_mhz, pm_deg and gain_db are read from the two files after the run.
alter @v.xint2.vprobep[acmag] = 1
alter @v.xint2.vproben[acmag] = -1
ac dec 20 10 1G
set vplot = $curplot
let v1 = v(xint2.drivep)
let i1 = i(v.xint2.vprobep)
alter @v.xint2.vprobep[acmag] = 0
alter @v.xint2.vproben[acmag] = 0
alter @i.xint2.iprobep[acmag] = 1
alter @i.xint2.iproben[acmag] = -1
ac dec 20 10 1G
let v2 = v(xint2.drivep)
let i2 = i(v.xint2.vprobep)
let t = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
wrdata loopgain.txt t

* own gain again with y2 held at +60 mV, then at -60 mV
* The series sources move each output against its virtual ground, so the OTA holds
* the offset itself and the inductors still carry no DC.
alter @i.xint2.iprobep[acmag] = 0
alter @i.xint2.iproben[acmag] = 0
alter vdiff ac = 1
let lift = @vint2p[dc]
set lift = $&lift

let shifted = $lift - 0.03
alter vint2p dc = $&shifted
let shifted = $lift + 0.03
alter vint2n dc = $&shifted
op
let output_up_mv = 1000*(v(y2p) - v(y2n))
print output_up_mv
ac dec 20 10 1G
let adb = db((v(xint2.drivep) - v(xint2.driven))/(v(xint2.vgn) - v(xint2.vgp)))
meas ac gain_up_db avg adb from=100 to=1000

let shifted = $lift + 0.03
alter vint2p dc = $&shifted
let shifted = $lift - 0.03
alter vint2n dc = $&shifted
op
let output_down_mv = 1000*(v(y2p) - v(y2n))
print output_down_mv
ac dec 20 10 1G
let adb = db((v(xint2.drivep) - v(xint2.driven))/(v(xint2.vgn) - v(xint2.vgp)))
meas ac gain_down_db avg adb from=100 to=1000
quit
.endc
.end

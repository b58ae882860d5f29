Common-mode loops of both integrators by Tian's method at the wells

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
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let well_drop_mv = 1000*(supply - v(xint1.well))
let tail_margin_mv = 1000*(v(xint1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss])
let op_ok = (cm1_error_mv lt 30) and (cm2_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0)
print cm1_error_mv cm2_error_mv vg_error_mv well_drop_mv tail_margin_mv op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* loop 1, injected at the well: a plain break would change the well's load
alter @v.xint1.vprobewell[acmag] = 1
ac dec 20 100 1G
set vplot = $curplot
let v1 = v(xint1.cmwell)
let i1 = i(v.xint1.vprobewell)
alter @v.xint1.vprobewell[acmag] = 0
alter @i.xint1.iprobewell[acmag] = 1
ac dec 20 100 1G
let v2 = v(xint1.cmwell)
let i2 = i(v.xint1.vprobewell)
let t = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
wrdata cmloop1.txt t
let tmag = mag(t)
meas ac gain1 find tmag at=100
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc1 when tdb=0 fall=last
meas ac phase1 find tph at=fc1
let fc1_khz = fc1/1e3
let pm1_deg = 180 + phase1
print fc1_khz pm1_deg
alter @i.xint1.iprobewell[acmag] = 0

* loop 2, the same at the second well
alter @v.xint2.vprobewell[acmag] = 1
ac dec 20 100 1G
set vplot = $curplot
let v1 = v(xint2.cmwell)
let i1 = i(v.xint2.vprobewell)
alter @v.xint2.vprobewell[acmag] = 0
alter @i.xint2.iprobewell[acmag] = 1
ac dec 20 100 1G
let v2 = v(xint2.cmwell)
let i2 = i(v.xint2.vprobewell)
let t = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
wrdata cmloop2.txt t
let tmag = mag(t)
meas ac gain2 find tmag at=100
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc2 when tdb=0 fall=last
meas ac phase2 find tph at=fc2
let fc2_khz = fc2/1e3
let pm2_deg = 180 + phase2
print fc2_khz pm2_deg
alter @i.xint2.iprobewell[acmag] = 0

* deepest drop: each OTA's well held 0.5 V above its error amplifier's output,
* so the CM falls until the amplifier's second stage gives all of its tail to R
alter @v.xint1.vprobewell[dc] = -0.5
alter @v.xint2.vprobewell[dc] = -0.5
op
let well1_drop_limit_mv = 1000*(supply - v(xint1.cmwell))
let well2_drop_limit_mv = 1000*(supply - v(xint2.cmwell))
print well1_drop_limit_mv well2_drop_limit_mv
quit
.endc
.end

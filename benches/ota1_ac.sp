OTA1 in its integrator: own gain, loop gain by Tian's method

* bench inductors, resonance near 1 Hz across C1
* C2 gets only 1 H so that y2 stays quiet below 100 kHz. Otherwise y2 returns through the
* sum node and swamps the resistive load that the gain is read on. Above 1 MHz, where the
* crossing is read, integ2 still integrates.
.param inductor1=1G
.param inductor2=1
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
let op_ok = (cm1_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0)
print cm1_error_mv cm2_error_mv vg_error_mv well_drop_mv tail_margin_mv op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* OTA gain from the differential input
alter vdiff ac = 1
ac dec 20 10 1G
let a = (v(xint1.drivep) - v(xint1.driven))/(v(xint1.vgn) - v(xint1.vgp))
wrdata otagain.txt a

* The cross pair cancels about half the output conductance. Were the net conductance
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
alter @v.xint1.vprobep[acmag] = 1
alter @v.xint1.vproben[acmag] = -1
ac dec 20 10 1G
set vplot = $curplot
let v1 = v(xint1.drivep)
let i1 = i(v.xint1.vprobep)
alter @v.xint1.vprobep[acmag] = 0
alter @v.xint1.vproben[acmag] = 0
alter @i.xint1.iprobep[acmag] = 1
alter @i.xint1.iproben[acmag] = -1
ac dec 20 10 1G
let v2 = v(xint1.drivep)
let i2 = i(v.xint1.vprobep)
let t = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
wrdata loopgain.txt t
quit
.endc
.end

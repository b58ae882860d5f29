Common-mode loops of both integrators by Tian's method at the wells
.include cells/integ1.spice
.include cells/integ2.spice

* full scale and the virtual-ground levels set by the pull-downs
* vg1 holds with the input at +FS against the DAC at +VDD, vg2 with integ1 at mid-supply.
.param fs = {0.75*vdd}
.param vg1 = {vdd*(0.875/135)/(1/135 + 1/180 + 1/900)}
.param vg2 = {vdd*0.5*(1/500)/(1/500 + 1/5900)}
.csparam supply = {vdd}
.csparam level1 = {vg1}
.csparam level2 = {vg2}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* input, 100 ohm a side, +FS to cancel the static DAC current
vinn sn vss {vdd/2 - fs/2}
vdiff sp sn dc {fs}
rsp sp inp 100
rsn sn inn 100

* DAC held with q high
vq q vss {vdd}
vqb qb vss 0
xdac q qb dacp dacn vdd vss dac

* integrators wired as in the modulator, sum and comparator inputs as loads
xint1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1
xint2 y1n y1p y2n y2p iota2 icm2 vdd vss integ2
xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcmpp vss sump vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xcmpn vss sumn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xwy1p y1p vss cparasitic c=15f
xwy1n y1n vss cparasitic c=15f
xwy2p y2p vss cparasitic c=15f
xwy2n y2n vss cparasitic c=15f

* DC paths across the integrating capacitors, resonance near 1 Hz
* The series source holds each virtual ground at its own level, so no DC flows here.
lint1p xint1.vgp lint1p 1G
vint1p lint1p y1n dc {vg1 - vdd/2}
lint1n xint1.vgn lint1n 1G
vint1n lint1n y1p dc {vg1 - vdd/2}
lint2p xint2.vgp lint2p 1G
vint2p lint2p y2n dc {vg2 - vdd/2}
lint2n xint2.vgn lint2n 1G
vint2n lint2n y2p dc {vg2 - vdd/2}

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
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let well_drop_mv = 1000*(supply - v(xint1.well))
let tail_margin_mv = 1000*(v(xint1.xota.tail) - @n.xint1.xota.xtail.nsg13_lv_nmos[vdss])
let op_ok = (cm1_error_mv lt 30) and (cm2_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0)
print cm1_error_mv cm2_error_mv vg_error_mv well_drop_mv tail_margin_mv op_ok
*print v(y1p) v(y1n) v(y2p) v(y2n) v(xint1.vgp) v(xint1.vgn) v(xint1.well) v(xint2.well) v(xint1.xota.tail) @n.xint1.xota.xinp.nsg13_lv_nmos[ids] @n.xint1.xota.xinn.nsg13_lv_nmos[ids] @n.xint1.xota.xtail.nsg13_lv_nmos[ids] @n.xint1.xota.xloadp.nsg13_lv_pmos[ids] @n.xint1.xota.xinp.nsg13_lv_nmos[gm] @n.xint1.xota.xinp.nsg13_lv_nmos[gds] @n.xint1.xota.xloadp.nsg13_lv_pmos[gds] @n.xint1.xota.xcrossp.nsg13_lv_nmos[gm]
*print v(xint2.vgp) v(xint2.xota.tail) @n.xint2.xota.xinp.nsg13_lv_nmos[ids] @n.xint2.xota.xtail.nsg13_lv_nmos[ids] @n.xint2.xota.xloadp.nsg13_lv_pmos[ids] @n.xint2.xota.xref.nsg13_lv_pmos[ids] @n.xint2.xota.xcrossp.nsg13_lv_nmos[ids] @n.xint1.xota.xref.nsg13_lv_pmos[ids] @n.xint2.xota.xdiode.nsg13_lv_nmos[ids]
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
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc1 when tdb=0 fall=last
meas ac phase1 find tph at=fc1
let fc1_khz = fc1/1e3
let pm1_deg = 180 + phase1
print fc1_khz pm1_deg
alter @i.xint1.iprobewell[acmag] = 0

* loop 2, injected at the well: a plain break would change the well's load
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
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc2 when tdb=0 fall=last
meas ac phase2 find tph at=fc2
let fc2_khz = fc2/1e3
let pm2_deg = 180 + phase2
print fc2_khz pm2_deg
alter @i.xint2.iprobewell[acmag] = 0

.endc
.end

OTA2 in its integrator: own gain, loop gain by Tian's method
.include cells/integ2.spice

* virtual-ground level set by the pull-downs with the inputs at mid-supply
.param vg2 = {vdd*0.5*(1/500)/(1/500 + 1/5900)}
.csparam supply = {vdd}
.csparam level2 = {vg2}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias
* unused bias outputs end in diodes like the blocks they feed
xdiode1 iota1 iota1 vss vss sg13_lv_nmos w=8u l=2u ng=1
xdiodecm1 icm1 icm1 vss vss sg13_lv_nmos w=8u l=2u ng=1

* input in place of the first integrator, 100 ohm a side
vinn sn vss {vdd/2}
vdiff sp sn dc 0 ac 0
rsp sp y1p 100
rsn sn y1n 100

* second integrator wired as in the modulator, sum and comparator inputs as loads
xint2 y1n y1p y2n y2p iota2 icm2 vdd vss integ2
xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcmpp vss sump vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xcmpn vss sumn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xwy2p y2p vss cparasitic c=15f
xwy2n y2n vss cparasitic c=15f

* DC paths across the integrating capacitors, resonance near 4 Hz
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
  let lift2 = level2 - (v(y2p) + v(y2n))/2
  alter vint2p dc = $&lift2
  alter vint2n dc = $&lift2
  op
end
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

* OTA gain from the differential input
alter vdiff ac = 1
ac dec 20 10 1G
let a = (v(xint2.drivep) - v(xint2.driven))/(v(xint2.vgn) - v(xint2.vgp))
wrdata otagain.txt a
meas ac gain_db min vdb(a) from=100 to=1k
alter vdiff ac = 0

* loop gain, voltage injection then current injection, both paths in opposite sense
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
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gbw when tdb=0 fall=last
meas ac phase find tph at=gbw
let gbw_mhz = gbw/1e6
let pm_deg = 180 + phase
print gbw_mhz pm_deg
.endc
.end

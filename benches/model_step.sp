First integrator's response to one clock of DAC pulse

.param per=390.625n
.param start=100n
.include cells/integ1.spice
.include cells/integ2.spice

.csparam tclk={per}
.csparam tstart={start}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* input at +FS through 100 ohm a side, which cancels the DAC current with q high
.param fs={0.75*vdd}
vinn sn vss {vdd/2-fs/2}
vinp sp vss {vdd/2+fs/2}
rsp sp inp 100
rsn sn inn 100

* q low for one clock from start, driven as the hold chain drives it
vsrc src 0 pulse(0 {vdd} {start} 100p 100p {per-100p} 1)
vsrcb srcb 0 pulse({vdd} 0 {start} 100p 100p {per-100p} 1)
xpa q src vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xna q src vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb qb srcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnb qb srcb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwq q vss cparasitic c=20f
xwqb qb vss cparasitic c=20f
xdac q qb dacp dacn vdd vss dac

* integrators, sum and comparator inputs as in the modulator
xint1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1
xint2 y1n y1p y2p y2n iota2 icm2 vdd vss integ2
xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcmpp vss sump vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xcmpn vss sumn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xwy1p y1p vss cparasitic c=15f
xwy1n y1n vss cparasitic c=15f
xwy2p y2p vss cparasitic c=15f
xwy2n y2n vss cparasitic c=15f

* DC paths across C1 and C2, open over the microseconds of the run
.param vg1={vdd*(0.875/135)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
lint1p xint1.vgp lint1p 1G
vint1p lint1p y1n dc {vg1-vdd/2}
lint1n xint1.vgn lint1n 1G
vint1n lint1n y1p dc {vg1-vdd/2}
lint2p xint2.vgp lint2p 1G
vint2p lint2p y2p dc {vg2-vdd/2}
lint2n xint2.vgn lint2n 1G
vint2n lint2n y2n dc {vg2-vdd/2}
.csparam level1={vg1}
.csparam level2={vg2}

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* lift each DC path's source to the level the circuit really has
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
let y1_rest_mv = 1000*(v(y1p) - v(y1n))
let op_ok = abs(y1_rest_mv) lt 20
print y1_rest_mv op_ok

let stop = tstart + tclk + 200n
tran 0.5n $&stop
let y1 = v(y1p) - v(y1n)
let dac = v(dacp) - v(dacn)
let q = v(q)
wrdata step.txt q y1
quit
.endc
.end

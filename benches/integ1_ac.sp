integ1 alone, drawn and extracted: OTA1's own gain with its resistive loads

.include cells/integ1.spice
.include cells/bias.spice

* full scale and the virtual-ground levels, as in the integrator fixture
* vg1 holds with the input at +FS against the DAC at +VDD, vg2 with integ1 at mid-supply.
.param fs={0.75*vdd}
.param vg1={vdd*(0.875/135)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
.csparam supply={vdd}
.csparam level1={vg1}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* input at +FS, 100 ohm a side
vinn sn vss {vdd/2-fs/2}
vdiff sp sn dc {fs} ac 0
rsp sp inp 100
rsn sn inn 100

* DAC held with q high through the drivers' on-resistance, so the input at +FS
* leaves the pair balanced
vdachigh dachigh vss {vdd}
rdacp dachigh dacp 500
rdacn dacn vss 500

* Both integrators invert, so integ1's outputs are crossed: y1p is outn.
xint1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1

* R2, 500 k of rppd a side as in integ2, into integ2's virtual grounds
vvg2 vg2 vss {vg2}
xr2p1 y1n r2p1 vss rppd w=1u l=484u b=0
xr2p2 r2p1 r2p2 vss rppd w=1u l=484u b=0
xr2p3 r2p2 r2p3 vss rppd w=1u l=484u b=0
xr2p4 r2p3 vg2 vss rppd w=1u l=484u b=0
xr2n1 y1p r2n1 vss rppd w=1u l=484u b=0
xr2n2 r2n1 r2n2 vss rppd w=1u l=484u b=0
xr2n3 r2n2 r2n3 vss rppd w=1u l=484u b=0
xr2n4 r2n3 vg2 vss rppd w=1u l=484u b=0

* sum path: Rsum1 (400 k) into the sum node, which Rsum2 (233 k) holds to y2
* at mid-supply and Rpus (233 k) pulls up, and the comparator's input gate
vy2 y2 vss {vdd/2}
xrsum1p y1p sump vss rhigh w=0.5u l=122.4u b=0
xrsum1n y1n sumn vss rhigh w=0.5u l=122.4u b=0
xrsum2p y2 sump vss rhigh w=0.5u l=71.4u b=0
xrsum2n y2 sumn vss rhigh w=0.5u l=71.4u b=0
xrpusp vdd sump vss rhigh w=0.5u l=71.4u b=0
xrpusn vdd sumn vss rhigh w=0.5u l=71.4u b=0
xcmpp vss sump vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xcmpn vss sumn vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* wires to integ2 and the sum, estimated
xwy1p y1p vss cparasitic c=30f
xwy1n y1n vss cparasitic c=30f

* DC paths across C1, resonance near 1 Hz. The series source holds each
* virtual ground at its own level, so no DC flows here.
lint1p xint1.vgp lint1p 1G
vint1p lint1p y1n dc {vg1-vdd/2}
lint1n xint1.vgn lint1n 1G
vint1n lint1n y1p dc {vg1-vdd/2}

.control
set wr_singlescale
set wr_vecnames

* set each inductor's source to the lift the circuit really has, then solve again
op
repeat 2
  let lift1 = level1 - (v(y1p) + v(y1n))/2
  alter vint1p dc = $&lift1
  alter vint1n dc = $&lift1
  op
end

* operating point
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let well_drop_mv = 1000*(supply - v(xint1.well))
let op_ok = (cm1_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0)
print cm1_error_mv vg_error_mv well_drop_mv op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* OTA gain from its own differential input: ota1's inp is vgn, its outp is y1n
* gain_db is read from the file between 100 Hz and 1 kHz after the run.
alter vdiff ac = 1
ac dec 20 10 1G
let a = (v(y1n) - v(y1p))/(v(xint1.vgn) - v(xint1.vgp))
wrdata otagain.txt a

* A cross pair that cancels more than the output conductance turns the gain
* negative, and the magnitude alone would still pass.
let again = real(a)
meas ac gain_real_100hz find again at=100
if gain_real_100hz le 0
  echo "gain_real_100hz <= 0"
  quit 1
end
quit
.endc
.end

Resistors and capacitors of both integrators, and the first virtual ground's capacitance

.include cells/integ2.spice

* Every port sits at its level in the modulator: the inputs at mid-supply,
* the DAC legs at the rails with q high, the virtual grounds at their
* pull-down levels and the outputs at mid-supply. The swept ends are driven
* through 100 ohm and the resistors are read between their end nodes. The
* virtual grounds are clamped by sources, which carry the resistors' currents.
.param fs={0.75*vdd}
.param vg1={vdd*(0.875/135)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
.param fprobe=100k
.csparam supply={vdd}
.csparam fs={fs}
.csparam level1={vg1}
.csparam level2={vg2}
.csparam fprobe={fprobe}

vsupply vdd 0 {vdd}
vground vss 0 0

* first integrator's network, its own ground as the pull-downs' probe
vsinp sinp 0 {vdd/2}
vsinn sinn 0 {vdd/2}
vsdacp sdacp 0 {vdd}
vsdacn sdacn 0 0
vsoutp soutp 0 {vdd/2} ac 1
vsoutn soutn 0 {vdd/2} ac 1
rsinp sinp inp 100
rsinn sinn inn 100
rsdacp sdacp dacp 100
rsdacn sdacn dacn 100
rsoutp soutp outp 100
rsoutn soutn outn 100
vvgp vgp 0 {vg1}
vvgn vgn 0 {vg1}
vground1 ground1 0 0
xrc1 inp inn dacp dacn outp outn vgp vgn ground1 integ1_rc

* second integrator's network
vs2inp s2inp 0 {vdd/2}
vs2inn s2inn 0 {vdd/2}
vs2outp s2outp 0 {vdd/2} ac 1
vs2outn s2outn 0 {vdd/2} ac 1
rs2inp s2inp in2p 100
rs2inn s2inn in2n 100
rs2outp s2outp out2p 100
rs2outn s2outn out2n 100
vvg2p vg2p 0 {vg2}
vvg2n vg2n 0 {vg2}
vground2 ground2 0 0
xrc2 in2p in2n out2p out2n vg2p vg2n ground2 integ2_rc

* A second copy of integ1_rc with OTA1 on its virtual grounds, for their
* capacitance in differential mode. The virtual grounds and the outputs
* move together, so C1 and its zero resistor carry nothing, and both sides
* move against each other, so the pair's tail stays put. The well is held
* near where the CM loop puts it, which only sets the loads' current.
vc3inp c3inp 0 {vdd/2}
vc3inn c3inn 0 {vdd/2}
vc3dacp c3dacp 0 {vdd}
vc3dacn c3dacn 0 0
vc3vgp c3vgp 0 {vg1} ac 0.5
vc3vgn c3vgn 0 {vg1} ac -0.5
vc3outp c3outp 0 {vdd/2} ac 0.5
vc3outn c3outn 0 {vdd/2} ac -0.5
vc3well c3well 0 {vdd-0.1}
xrc3 c3inp c3inn c3dacp c3dacn c3outp c3outn c3vgp c3vgn vss integ1_rc
xota3 c3vgn c3vgp c3outp c3outn c3well iota1 vdd vss ota1
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias
vspare2 iota2 0 0
vsparec1 icm1 0 0
vsparec2 icm2 0 0

.control
* resistors from chords over each end's range in the modulator: the
* inputs over full scale, the DAC legs rail to rail and y1 over +/-0.1 VDD
let low = supply/2 - fs/2
let high = supply/2 + fs/2
let step = fs
set low = $&low
set high = $&high
set step = $&step
set rail = $&supply

dc vsinp $low $high $step
let r = (v(inp)[1] - v(vgp)[1] - v(inp)[0] + v(vgp)[0])/(i(vvgp)[1] - i(vvgp)[0])
set rinp = $&r
dc vsinn $low $high $step
let r = (v(inn)[1] - v(vgn)[1] - v(inn)[0] + v(vgn)[0])/(i(vvgn)[1] - i(vvgn)[0])
set rinn = $&r

* Rdac is crossed: dacn reaches vgp and dacp reaches vgn
dc vsdacn 0 $rail $rail
let r = (v(dacn)[1] - v(vgp)[1] - v(dacn)[0] + v(vgp)[0])/(i(vvgp)[1] - i(vvgp)[0])
set rdacp = $&r
dc vsdacp 0 $rail $rail
let r = (v(dacp)[1] - v(vgn)[1] - v(dacp)[0] + v(vgn)[0])/(i(vvgn)[1] - i(vvgn)[0])
set rdacn = $&r

let low = 0.4*supply
let high = 0.6*supply
let step = 0.2*supply
set low = $&low
set high = $&high
set step = $&step
dc vs2inp $low $high $step
let r = (v(in2p)[1] - v(vg2p)[1] - v(in2p)[0] + v(vg2p)[0])/(i(vvg2p)[1] - i(vvg2p)[0])
set r2p = $&r
dc vs2inn $low $high $step
let r = (v(in2n)[1] - v(vg2n)[1] - v(in2n)[0] + v(vg2n)[0])/(i(vvg2n)[1] - i(vvg2n)[0])
set r2n = $&r

* pull-downs at the operating point, half the current into each ground
op
let rpd1 = (v(vgp) + v(vgn))/i(vground1)
let rpd2 = (v(vg2p) + v(vg2n))/i(vground2)
set rpd1 = $&rpd1
set rpd2 = $&rpd2

* C1 and its zero resistor, C2, and the virtual grounds' capacitance
ac lin 1 $&fprobe $&fprobe
let omega = 2*pi*fprobe
let z = (v(outp) - v(vgp))/i(vvgp)
let c = -1/(omega*imag(z))
let rz = real(z)
set c1p = $&c
set rzp = $&rz
let z = (v(outn) - v(vgn))/i(vvgn)
let c = -1/(omega*imag(z))
let rz = real(z)
set c1n = $&c
set rzn = $&rz
let c = imag(i(vvg2p)/(v(out2p) - v(vg2p)))/omega
set c2p = $&c
let c = imag(i(vvg2n)/(v(out2n) - v(vg2n)))/omega
set c2n = $&c
let c = imag(-i(vc3vgp)/v(c3vgp))/omega
set cvgp = $&c
let c = imag(-i(vc3vgn)/v(c3vgn))/omega
set cvgn = $&c

echo "rin_p_ohm = $rinp"
echo "rin_n_ohm = $rinn"
echo "rdac_p_ohm = $rdacp"
echo "rdac_n_ohm = $rdacn"
echo "rpd1_ohm = $rpd1"
echo "rzero1_p_ohm = $rzp"
echo "rzero1_n_ohm = $rzn"
echo "c1_p_f = $c1p"
echo "c1_n_f = $c1n"
echo "cvg1_p_f = $cvgp"
echo "cvg1_n_f = $cvgn"
echo "r2_p_ohm = $r2p"
echo "r2_n_ohm = $r2n"
echo "rpd2_ohm = $rpd2"
echo "c2_p_f = $c2p"
echo "c2_n_f = $c2n"
quit
.endc
.end

* Both integrators with loop-gain probes, wired and loaded as in the modulator

.include cells/integ1.spice
.include cells/integ2.spice

* first integrator, opened at the OTA outputs and at the well
.subckt integ1_probed vinp vinn dacp dacn outp outn ibota ibcm vdd vss
xota vgn vgp drivep driven well ibota vdd vss ota1
xcm outp outn cmwell ibcm vdd vss cmfb1
xrc vinp vinn dacp dacn outp outn vgp vgn vss integ1_rc
xwwell well vss cparasitic c=10f

* probes, 0 V and 0 A until the deck alters them
vprobep drivep outp dc 0
vproben driven outn dc 0
iprobep vss drivep dc 0
iproben vss driven dc 0
vprobewell cmwell well dc 0
iprobewell vss cmwell dc 0
.ends integ1_probed

* second integrator, opened the same way
.subckt integ2_probed inp inn outp outn ibota ibcm vdd vss
xota vgn vgp drivep driven well ibota vdd vss ota2
xcm outp outn cmwell ibcm vdd vss cmfb2
xrc inp inn outp outn vgp vgn vss integ2_rc
xwwell well vss cparasitic c=10f

* probes, 0 V and 0 A until the deck alters them
vprobep drivep outp dc 0
vproben driven outn dc 0
iprobep vss drivep dc 0
iproben vss driven dc 0
vprobewell cmwell well dc 0
iprobewell vss cmwell dc 0
.ends integ2_probed

* full scale and the virtual-ground levels set by the pull-downs
* vg1 holds with the input at +FS against the DAC at +VDD, vg2 with integ1 at mid-supply.
.param fs={0.75*vdd}
.param vg1={vdd*(0.875/135)/(1/135+1/180+1/900)}
.param vg2={vdd*0.5*(1/500)/(1/500+1/5900)}
.csparam supply={vdd}
.csparam level1={vg1}
.csparam level2={vg2}

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench ibias vss 2u
xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* input, 100 ohm a side, +FS to cancel the static DAC current
vinn sn vss {vdd/2-fs/2}
vdiff sp sn dc {fs} ac 0
rsp sp inp 100
rsn sn inn 100

* DAC held with q high, so the input at +FS leaves the pair balanced
vq q vss {vdd}
vqb qb vss 0
xdac q qb dacp dacn vdd vss dac

* integrators wired as in the modulator
* Both invert, so integ1's outputs and integ2's inputs are crossed and y2 integrates +y1.
xint1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1_probed
xint2 y1n y1p y2p y2n iota2 icm2 vdd vss integ2_probed

* sum, comparator inputs and wires as loads
xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcmpp vss sump vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xcmpn vss sumn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xwy1p y1p vss cparasitic c=15f
xwy1n y1n vss cparasitic c=15f
xwy2p y2p vss cparasitic c=15f
xwy2n y2n vss cparasitic c=15f

* Copy of OTA1's tail at the tail's own gate and drain voltages, measurement only.
* The extracted OTA1 names its devices afresh, so the benches read VDSAT here.
btail1g tail1g 0 v=v(iota1)
btail1d tail1d 0 v=v(xint1.xota.tail)
xtail1 tail1d tail1g 0 0 sg13_lv_nmos w=192u l=2u ng=24

* DC paths across C1 and C2
* The deck sets inductor1 and inductor2 before its include. The series source holds each
* virtual ground at its own level, so no DC flows here.
lint1p xint1.vgp lint1p {inductor1}
vint1p lint1p y1n dc {vg1-vdd/2}
lint1n xint1.vgn lint1n {inductor1}
vint1n lint1n y1p dc {vg1-vdd/2}
lint2p xint2.vgp lint2p {inductor2}
vint2p lint2p y2p dc {vg2-vdd/2}
lint2n xint2.vgn lint2n {inductor2}
vint2n lint2n y2n dc {vg2-vdd/2}

* Second integrator
* outp - outn = -(1/(s R2 C2)) (inp - inn)
.subckt integ2 inp inn outp outn ibota ibcm vdd vss

xota vgn vgp outp outn well ibota vdd vss ota2
xcm outp outn well ibcm vdd vss cmfb2
xrc inp inn outp outn vgp vgn vss integ2_rc
xwwell well vss cparasitic c=10f
.ends integ2

* resistors, capacitors and wire loads around the OTA
.subckt integ2_rc inp inn outp outn vgp vgn vss

* R2, 500 k in four pieces so that its spread capacitance is modelled
xr2p1 inp r2p1 vss rppd w=1u l=484u b=0
xr2p2 r2p1 r2p2 vss rppd w=1u l=484u b=0
xr2p3 r2p2 r2p3 vss rppd w=1u l=484u b=0
xr2p4 r2p3 vgp vss rppd w=1u l=484u b=0
xr2n1 inn r2n1 vss rppd w=1u l=484u b=0
xr2n2 r2n1 r2n2 vss rppd w=1u l=484u b=0
xr2n3 r2n2 r2n3 vss rppd w=1u l=484u b=0
xr2n4 r2n3 vgn vss rppd w=1u l=484u b=0

* pull-downs, 5.9 M, the same 0.46 VDD as the first integrator
xpulldownp vgp vss vss rhigh w=0.5u l=1996u b=0
xpulldownn vgn vss vss rhigh w=0.5u l=1996u b=0

* C2, 2 pF a side (tau2 = 1 us)
xc2p vgp outp cap_cmim w=36.5u l=36.5u
xc2n vgn outn cap_cmim w=36.5u l=36.5u

* wire loads
xwoutp outp vss cparasitic c=30f
xwoutn outn vss cparasitic c=30f
xwvgp vgp vss cparasitic c=15f
xwvgn vgn vss cparasitic c=15f
.ends integ2_rc

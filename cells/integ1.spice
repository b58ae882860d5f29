* First integrator
* outp - outn = -(1/(s C1)) ((vinp - vinn)/Rin - (dacp - dacn)/Rdac)
.subckt integ1 vinp vinn dacp dacn outp outn ibota ibcm vdd vss

xota vgn vgp outp outn well ibota vdd vss ota1
xcm outp outn well ibcm vdd vss cmfb1
xrc vinp vinn dacp dacn outp outn vgp vgn vss integ1_rc
.ends integ1

* Rin, Rdac, the pull-downs and C1 around OTA1, drawn in layout/integ1_rc.tcl
.subckt integ1_rc vinp vinn dacp dacn outp outn vgp vgn vss

* Rin, 3 units of 45 k
xrinp1 vinp rinp1 vss rppd w=1u l=174u b=0
xrinp2 rinp1 rinp2 vss rppd w=1u l=174u b=0
xrinp3 rinp2 vgp vss rppd w=1u l=174u b=0
xrinn1 vinn rinn1 vss rppd w=1u l=174u b=0
xrinn2 rinn1 rinn2 vss rppd w=1u l=174u b=0
xrinn3 rinn2 vgn vss rppd w=1u l=174u b=0

* Rdac, 4 units of 45 k, crossed so that the DAC subtracts
xrdacp1 dacn rdacp1 vss rppd w=1u l=174u b=0
xrdacp2 rdacp1 rdacp2 vss rppd w=1u l=174u b=0
xrdacp3 rdacp2 rdacp3 vss rppd w=1u l=174u b=0
xrdacp4 rdacp3 vgp vss rppd w=1u l=174u b=0
xrdacn1 dacp rdacn1 vss rppd w=1u l=174u b=0
xrdacn2 rdacn1 rdacn2 vss rppd w=1u l=174u b=0
xrdacn3 rdacn2 rdacn3 vss rppd w=1u l=174u b=0
xrdacn4 rdacn3 vgn vss rppd w=1u l=174u b=0

* pull-downs, 900 k
* They set the virtual grounds to 0.46 VDD instead of lifting them. The pair needs
* only 0.18 V of VGS at ff 70 C, so a lift would put its source above the lowest output.
xpulldownp vgp vss vss rppd w=0.5u l=1751u b=0
xpulldownn vgn vss vss rppd w=0.5u l=1751u b=0

* C1, 33 pF a side as four 8.2 pF plates, bottom plate on the output
* Raised from 20 pF so that y1 at -6 dBFS keeps the pair in saturation at ff 1.32 V 70 C.
* The loop coefficients do not depend on tau1 with a one-bit quantiser.
xc1p1 vgp outp cap_cmim w=74.1u l=74.1u
xc1p2 vgp outp cap_cmim w=74.1u l=74.1u
xc1p3 vgp outp cap_cmim w=74.1u l=74.1u
xc1p4 vgp outp cap_cmim w=74.1u l=74.1u
xc1n1 vgn outn cap_cmim w=74.1u l=74.1u
xc1n2 vgn outn cap_cmim w=74.1u l=74.1u
xc1n3 vgn outn cap_cmim w=74.1u l=74.1u
xc1n4 vgn outn cap_cmim w=74.1u l=74.1u

.ends integ1_rc

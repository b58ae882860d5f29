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

* zero resistors, about 5 k, in series with C1
* A single-stage OTA passes the integrator's input current straight to its output
* through C1, a zero at gm/C1 near 1.3 MHz. The bit then feeds back on itself at the
* comparator, and the loop toggled on 31% of the clocks instead of 59%. About 1/gm
* in series with C1 moves the zero out of the loop's band.
xrzp vgp ztopp vss rppd w=1u l=20u b=0
xrzn vgn ztopn vss rppd w=1u l=20u b=0

* C1, 49 pF a side as six 8.2 pF plates, bottom plate on the output
* The loop coefficients do not depend on tau1 with a one-bit quantiser, so C1 is set
* by the y1 swing: about 120 mV at the peaks of a -6.02 dBFS tone at ff, where OTA1's
* gain still holds within 0.25 dB.
xc1p1 ztopp outp cap_cmim w=74.1u l=74.1u
xc1p2 ztopp outp cap_cmim w=74.1u l=74.1u
xc1p3 ztopp outp cap_cmim w=74.1u l=74.1u
xc1p4 ztopp outp cap_cmim w=74.1u l=74.1u
xc1p5 ztopp outp cap_cmim w=74.1u l=74.1u
xc1p6 ztopp outp cap_cmim w=74.1u l=74.1u
xc1n1 ztopn outn cap_cmim w=74.1u l=74.1u
xc1n2 ztopn outn cap_cmim w=74.1u l=74.1u
xc1n3 ztopn outn cap_cmim w=74.1u l=74.1u
xc1n4 ztopn outn cap_cmim w=74.1u l=74.1u
xc1n5 ztopn outn cap_cmim w=74.1u l=74.1u
xc1n6 ztopn outn cap_cmim w=74.1u l=74.1u

.ends integ1_rc

* DIALOOP modulator, top level
* Differential signals follow the loop equations: y1 = v(y1p) - v(y1n) rises
* with u - v, y2 = v(y2p) - v(y2n) integrates y1, and q is high when the sum
* y1/Rsum1 + y2/Rsum2 is positive. Both integrators invert, so integ1's outputs
* and integ2's inputs are crossed here. Decks include integ1 and integ2
* beside this file.

.subckt dialoop vdd vss inp inn clk ibias bit

* bias currents, 1 uA into each block
Xbias ibias iota1 iota2 icm1 icm2 vdd vss bias

* first integrator, input and DAC
Xinteg1 inp inn dacp dacn y1n y1p iota1 icm1 vdd vss integ1

* second integrator
Xinteg2 y1n y1p y2p y2n iota2 icm2 vdd vss integ2

* sum, comparator, DAC
Xsum y1p y1n y2p y2n sump sumn vdd vss sum
Xcomp clk sump sumn q qb vdd vss comparator
Xdac q qb dacp dacn vdd vss dac

* bit buffer towards the decimator
Xbufp1 bitb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xbufn1 bitb q vss vss sg13_lv_nmos w=0.3u l=0.13u
Xbufp2 bit bitb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xbufn2 bit bitb vss vss sg13_lv_nmos w=0.6u l=0.13u

* wire loads between blocks, estimated; q, qb, dacp and dacn carry
* their own inside the comparator and the DAC
Xwy1p y1p vss cparasitic c=30f
Xwy1n y1n vss cparasitic c=30f
Xwy2p y2p vss cparasitic c=20f
Xwy2n y2n vss cparasitic c=20f
Xwbitb bitb vss cparasitic c=2f
Xwbit bit vss cparasitic c=20f
Xwclk clk vss cparasitic c=20f
Xwio1 iota1 vss cparasitic c=10f
Xwio2 iota2 vss cparasitic c=10f
Xwic1 icm1 vss cparasitic c=10f
Xwic2 icm2 vss cparasitic c=10f
Xwinp inp vss cparasitic c=20f
Xwinn inn vss cparasitic c=20f
.ends dialoop

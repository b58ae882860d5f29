* DIALOOP comparator, StrongARM latch with NOR SR latch
.subckt comparator clk inp inn q qb vdd vss

* clock buffer
XMc1p clkb clk  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMc1n clkb clk  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMc2p clki clkb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMc2n clki clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail and input pair
* The pair's area is set by the offset, 4 um2 for about 3 mV of its own.
XMt   tail clki vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMip  xp   inp  tail vss sg13_lv_nmos w=4u   l=1u    ng=2
XMin  xn   inn  tail vss sg13_lv_nmos w=4u   l=1u    ng=2

* cross-coupled latch, a falls when inp is above inn
* Long devices for the offset, but no longer. At 2 um2 the regeneration at ss
* came so late that the SR latch load reached back and the comparator
* favoured the opposite of its last decision by about 1 mV.
XMln  a    b    xp   vss sg13_lv_nmos w=1u   l=0.5u  ng=1
XMrn  b    a    xn   vss sg13_lv_nmos w=1u   l=0.5u  ng=1
XMlp  a    b    vdd  vdd sg13_lv_pmos w=1u   l=0.5u  ng=1
XMrp  b    a    vdd  vdd sg13_lv_pmos w=1u   l=0.5u  ng=1

* reset to vdd while the clock is low
XMra  a    clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrb  b    clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrxp xp   clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrxn xn   clki vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* hold, the clock delayed by about 8 ns at tt
* The SR latch may only change once the StrongARM has resolved, so the DAC
* edges follow this fixed delay and not the input overdrive. Long, narrow
* inverters track the latch's own speed over the corners.
XMh1p hold1 clkb  vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMh1n hold1 clkb  vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XMh2p hold2 hold1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMh2n hold2 hold1 vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XMh3p hold3 hold2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMh3n hold3 hold2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XMh4p hold  hold3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMh4n hold  hold3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch outputs gated by hold before the SR latch
* setp = nor(a, hold). The two gates are identical and sit in the same state at
* every decision, so a and b see equal loads and the latch keeps no memory.
* hold arrives last, so its pMOS sits next to the output and the stack node is
* already at vdd on the side that resolved low. With the order reversed, that
* node hung near |VTP| behind a subthreshold pMOS until hold fell, and long
* runs stopped with "timestep too small" just as hold fell.
XMsap1 sap  a    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsap2 setp hold sap  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsan1 setp a    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsan2 setp hold vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsbp1 sbp  b    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsbp2 setn hold sbp  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsbn1 setn b    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsbn2 setn hold vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* NOR SR latch, q = nor(setn, qb) and qb = nor(setp, q)
XMqp1 sq   qb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMqp2 q    setn sq   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMqn1 q    setn vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMqn2 q    qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbp1 sqb  q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMbp2 qb   setp sqb  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMbn1 qb   setp vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbn2 qb   q    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
* q and qb carry their own 20 fF route to the DAC and the bit buffer. The
* local nets are estimated at about 0.1 fF per um of minimum metal1 with its
* fringe: 10 um for the hold chain, the gating NORs and clkb, which span the
* long hold devices, 5 um inside the StrongARM and 3 um for a stack node.
Xwck  clki vss cparasitic c=2f
Xwa   a    vss cparasitic c=1f
Xwb   b    vss cparasitic c=1f
Xwq   q    vss cparasitic c=20f
Xwqb  qb   vss cparasitic c=20f
Xwcb  clkb  vss cparasitic c=1f
Xwh1  hold1 vss cparasitic c=1f
Xwh2  hold2 vss cparasitic c=1f
Xwh3  hold3 vss cparasitic c=1f
Xwh   hold  vss cparasitic c=1f
Xwsp  setp  vss cparasitic c=1f
Xwsn  setn  vss cparasitic c=1f
Xwxp  xp    vss cparasitic c=0.5f
Xwxn  xn    vss cparasitic c=0.5f
Xwt   tail  vss cparasitic c=0.5f
Xwsap sap   vss cparasitic c=0.3f
Xwsbp sbp   vss cparasitic c=0.3f
Xwsq  sq    vss cparasitic c=0.3f
Xwsqb sqb   vss cparasitic c=0.3f
.ends comparator
